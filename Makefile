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
# signoff run gets one job a core, so that each simulation (one thread) has its core and the run
# times in its folders are each run's own. Its faults check gives each planted fault an equal share
# of -j (two cores each for three or four faults on 8 cores), and each circuit fault reruns one
# loop-gain corner (the pm_diff_ff_cold row), so a share of one core is enough.
JOBS ?= $(shell nproc)

.PHONY: setup test pytest rules signoff settle bench model sweep gatesweep headroom crossings layout layout-check layout-png flow logic datasheet fault-model clean

# Python packages, in a folder of the clone so that an empty HOME is enough
setup:
	python3 -m venv build/venv
	build/venv/bin/pip install --quiet --disable-pip-version-check -r requirements.txt

# The tests, the rule measure and the builds that signoff needs run side by side
test:
	$(MAKE) -j 4 pytest rules signoff

pytest:
	$(PYTHON) -m pytest -q tests

# Every configuration, whole; SIGNOFF OPEN lists what is still pending.
# The drawn ota's configuration reads the GDS, which is built and never committed.
# The configurations run side by side, each into its own log, which is printed once it has ended.
# The builds that signoff starts for the planted faults get no jobs of this make.
signoff: layout flow
	@mkdir -p build
	@runs=""; \
	for config in $(CONFIGS); do \
		MAKEFLAGS= $(SIGNOFF) run $$config -j $(JOBS) > build/signoff_$$(basename $$config .toml).log 2>&1 & \
		runs="$$runs $$!:$$config"; \
	done; \
	status=0; \
	for run in $$runs; do \
		config=$${run#*:}; \
		wait $${run%%:*} || status=1; \
		echo "== signoff run $$config"; \
		cat build/signoff_$$(basename $$config .toml).log; \
	done; \
	echo "== signoff/pending"; \
	cat signoff/pending; \
	exit $$status

# The stage's main job at one corner, with a plot of both steps. A missed row still gets its plot
# and figures, and the row verdicts come last. Only a bench that could not run fails.
settle: flow
	SIGNOFF=$(SIGNOFF) PYTHON=$(PYTHON) bash tools/settle.sh $(CORNER)

# Any one bench while designing: make bench BENCH=openloop CORNER=ss_cold
bench: flow
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# The real-number model against the transistors at one corner, its parameters from its own runs there
model:
	$(SIGNOFF) sim $(CONFIG) model --corner $(CORNER)

# One-device switch sweep at ss_cold, kept in doc/switch_sweep.rst
sweep:
	$(PYTHON) tools/switch_sweep.py

# The datasheet's curve of the output common mode against the ADC gate, kept in doc/gate_sweep.csv
# and doc/datasheet_gate.png. Each run takes one core for about 5 minutes, so two corners run at once.
GATE_CORNERS := tt ss_cold ff_cold
gatesweep: layout flow
	printf '%s\n' $(GATE_CORNERS) | xargs -P 2 -I {} \
		$(SIGNOFF) sim $(CONFIG) gatesweep --corner {} --out build/gatesweep_{}
	$(PYTHON) tools/gate_sweep.py $(addprefix build/gatesweep_,$(GATE_CORNERS)) --out doc

# Our own measurement of LU.b and the wide-metal spacing on the drawn ota
rules: layout
	$(PYTHON) tools/layout_rules.py build/gds/ota.gds

# The drawn ota from the kit's PCells, and its picture
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

layout: build/gds/ota.gds

build/gds/ota.gds: tools/ota_layout.py cells/opamp.sp cells/cmfb1.sp cells/cmfb2.sp cells/ota.sp
	klayout -zz -r tools/ota_layout.py -rd out=$@

# phasegen through the kit's OpenROAD flow, its timing at the slow and fast corners, and the
# subcircuit that the transistor benches simulate
flow: build/flow/phasegen.sp

build/flow/phasegen.sp: rtl/phasegen.sv rtl/phasegen_keeper.sv $(wildcard flow/*) tools/flow.sh tools/flow_netlist.py
	bash tools/flow.sh

# phasegen's logic bench and reset test in Icarus, with the flow's delays
logic: flow
	$(SIGNOFF) sim $(CONFIG) logic --corner tt

# DRC, LVS and extraction of the drawn ota, then its one row at one corner
layout-check: layout
	$(SIGNOFF) run signoff/ota.toml --only drawn
	$(SIGNOFF) sim signoff/ota.toml openloop --corner $(CORNER)

layout-png: build/gds/ota.gds
	klayout -zz -r tools/ota_picture.py -rd gds=$< -rd out=doc/ota_layout.png

# The shortest benches at the crossings that the locked corners leave out, kept in doc/crossings.rst
crossings: flow
	$(PYTHON) tools/crossings.py

# Headroom of every current source on the schematic, kept in doc/headroom.rst
headroom:
	$(SIGNOFF) sim $(CONFIG) headroom --schematic --corner ss_cold
	$(SIGNOFF) sim $(CONFIG) headroom --schematic --corner ss_cold --at vdd=1.26

# The model bench on a copy with the replica PMOS at twice its width (a planted fault), to see its slew move
fault-model: layout
	rm -rf build/fault_model && mkdir -p build/fault_model/build
	git archive HEAD | tar -x -C build/fault_model
	cp -r build/gds build/fault_model/build/
	cd build/fault_model && patch -p1 < tests/faults/replica_width.patch && $(SIGNOFF) sim signoff/umaveld.toml model --corner $(CORNER)

# The datasheet's curves, from the run folders of a whole signoff run such as make test leaves
RUN ?= build/signoff/umaveld
datasheet: layout-png
	$(PYTHON) tools/datasheet_plots.py $(RUN) doc

clean:
	rm -rf build
