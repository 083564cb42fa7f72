#!/usr/bin/env python3
"""Runs the shortest benches at the crossings of the specification's ranges that the locked corners leave out."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/umaveld.toml"
OUT = ROOT / "build" / "crossings"

# name, base corner, settings for --at, passive corner swapped in (None keeps the corner's), what it is
CROSSINGS = [
    ("ff_1v14_hot", "ff_hot", {"vdd": "1.14"}, None, "ff, 1.14 V, 100 C, best-case passives"),
    ("ff_1v14_cold", "ff_cold", {"vdd": "1.14"}, None, "ff, 1.14 V, 0 C, best-case passives"),
    ("ss_1v26_27c", "ss_cold", {"vdd": "1.26", "temp": "27"}, None, "ss, 1.26 V, 27 C, worst-case passives"),
    ("ss_bcs_cold", "ss_cold", {}, "bcs", "ss, 1.14 V, 0 C, best-case passives"),
    ("ss_bcs_hot", "ss_hot", {}, "bcs", "ss, 1.14 V, 100 C, best-case passives"),
    ("ff_wcs_cold", "ff_cold", {}, "wcs", "ff, 1.26 V, 0 C, worst-case passives"),
    ("ff_wcs_hot", "ff_hot", {}, "wcs", "ff, 1.26 V, 100 C, worst-case passives"),
    ("icm_low_ss_cold", "ss_cold", {"vincm": "0.55"}, None, "ss_cold, input common mode 0.55 V"),
    ("icm_high_ss_cold", "ss_cold", {"vincm": "0.65"}, None, "ss_cold, input common mode 0.65 V"),
    ("icm_low_ff_hot", "ff_hot", {"vincm": "0.55"}, None, "ff_hot, input common mode 0.55 V"),
    ("icm_high_ff_hot", "ff_hot", {"vincm": "0.65"}, None, "ff_hot, input common mode 0.65 V"),
]

# The input common mode is a parameter of the transient benches only
TRANSIENT = ("settling", "function")
BENCHES = ("openloop", "loopgain", "settling", "function")

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")
PASSIVE_LIBS = re.compile(r"(?m)^(\.lib\s+\S+corner(?:RES|CAP)\.lib\s+(?:res|cap))_(?:typ|bcs|wcs)")


class CrossingError(Exception):
    pass


def figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found.setdefault(match[1], []).append(float(match[2]))
    return found


def signoff_sim(bench, corner, settings, out):
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(out), "-j", "1"]
    for name, value in settings.items():
        command += ["--at", f"{name}={value}"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (out.parent / f"{bench}.log").write_text(result.stdout + result.stderr)
    # signoff sim exits non-zero when a row misses, which a crossing reports rather than stops on;
    # a run that printed no row, or printed an error, did not run
    judged = re.findall(r"(?m)^row \w+, (?:met|missed)\b", result.stdout)
    if "SIGNOFF ERROR" in result.stdout or re.search(r"(?im)^\s*error\b", result.stdout + result.stderr) or not judged:
        raise CrossingError(f"signoff sim {bench} at {corner} failed: {result.stdout.strip().splitlines()[-1:]}")
    runs = list((out / "spec" / bench).glob("*/run.sp"))
    if len(runs) != 1:
        raise CrossingError(f"signoff sim {bench} at {corner} left {len(runs)} decks, not one")
    header = result.stdout.splitlines()[0] if result.stdout else ""
    values = {}
    for part in re.findall(r"(\w+)=([-+0-9.eE]+(?:\.\.[-+0-9.eE]+)?)", header.split(":", 1)[-1]):
        values[part[0]] = [float(number) for number in part[1].split("..")]
    return runs[0].parent, values


def rerun_with_passives(out, folder, passives, post):
    """The deck of a signoff run, again with the resistor and capacitor corner swapped."""
    deck = (folder / "run.sp").read_text()
    swapped, count = PASSIVE_LIBS.subn(rf"\1_{passives}", deck)
    if count != 2:
        raise CrossingError(f"{folder}/run.sp: found {count} passive corner lines, not 2")
    crossing = folder.parent / f"{folder.name}_{passives}"
    if crossing.exists():
        shutil.rmtree(crossing)
    shutil.copytree(folder, crossing)
    (crossing / "run.sp").write_text(swapped)
    for stale in crossing.glob("*.dat"):
        stale.unlink()
    # ngspice finds the kit's compiled models through the start-up file that signoff wrote
    startup = out / "spice"
    if not (startup / ".spiceinit").is_file():
        raise CrossingError(f"no ngspice start-up file in {startup}")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(startup), PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=crossing, capture_output=True, text=True, env=environment)
    output = result.stdout + result.stderr
    (crossing / "run.log").write_text(output)
    if result.returncode != 0 or re.search(r"(?im)^\s*(error|fatal)\b|timestep too small|aborted", output):
        raise CrossingError(f"ngspice failed in {crossing}")
    values = figures(result.stdout)
    if post:
        environment = dict(os.environ, SIGNOFF_DIR=str(crossing))
        result = subprocess.run(post.split(), cwd=ROOT, capture_output=True, text=True, env=environment)
        if result.returncode != 0:
            raise CrossingError(f"{post} failed in {crossing}: {result.stderr.strip()}")
        values |= figures(result.stdout)
    return values


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--only", help="crossings by name, with commas between them")
    parser.add_argument("--bench", help="benches, with commas between them")
    arguments = parser.parse_args()
    chosen = [crossing for crossing in CROSSINGS if not arguments.only or crossing[0] in arguments.only.split(",")]
    benches = arguments.bench.split(",") if arguments.bench else BENCHES
    posts = {entry["name"]: entry.get("post") for entry in tomllib.loads((ROOT / CONFIG).read_text())["bench"]}

    failed = False
    for name, corner, settings, passives, about in chosen:
        for bench in benches:
            if "vincm" in settings and bench not in TRANSIENT:
                continue
            out = OUT / name / bench
            try:
                folder, values = signoff_sim(bench, corner, settings, out)
                if passives:
                    values = rerun_with_passives(out, folder, passives, posts.get(bench))
            except CrossingError as error:
                print(f"{name} {bench}: FAILED to run: {error}")
                failed = True
                continue
            shown = ", ".join(f"{key}={min(value):.4g}" + (f"..{max(value):.4g}" if len(value) > 1 else "")
                              for key, value in sorted(values.items()))
            print(f"{name} ({about}) {bench}: {shown}", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
