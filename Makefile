# Umaveld builds and checks

SIGNOFF ?= signoff

# The Python packages live in build/venv once .ci/run has made it
ifneq ($(wildcard build/venv/bin/python3),)
export PATH := $(CURDIR)/build/venv/bin:$(PATH)
endif
PYTHON ?= python3
CONFIG := signoff/umaveld.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
JOBS ?= $(shell nproc)

.PHONY: setup test pytest signoff settle bench sweep headroom clean

# Python packages, in a folder of the clone so that an empty HOME is enough
setup:
	python3 -m venv build/venv
	build/venv/bin/pip install --quiet --disable-pip-version-check -r requirements.txt

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# Every configuration, whole; SIGNOFF OPEN lists what is still pending
signoff:
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		$(SIGNOFF) run $$config -j $(JOBS) || exit 1; \
	done
	@echo "== signoff/pending"
	@cat signoff/pending

# The stage's main job at one corner, with a plot of both steps
settle:
	$(SIGNOFF) sim $(CONFIG) settling --corner $(CORNER)
	$(PYTHON) tools/plot_settling.py build/signoff/umaveld.sim.settling/spec/settling/$(CORNER) doc/settling_$(CORNER).png

# Any one bench while designing: make bench BENCH=openloop CORNER=ss_cold
bench:
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# One-device switch sweep at ss_cold, kept in doc/switch_sweep.rst
sweep:
	$(PYTHON) tools/switch_sweep.py

# Headroom of every current source on the schematic, kept in doc/headroom.rst
headroom:
	$(SIGNOFF) sim $(CONFIG) headroom --schematic --corner ss_cold
	$(SIGNOFF) sim $(CONFIG) headroom --schematic --corner ss_cold --at vdd=1.26

clean:
	rm -rf build
