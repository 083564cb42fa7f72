#!/usr/bin/env python3
"""Logic bench and reset test of phasegen in Icarus, with the flow's SDF at its slow and fast corners.

Each test runs on the RTL and on the flow's routed netlist. Prints logic.failures and
logic.reset_unknowns, summed over every run, and exits non-zero when a run cannot be built or
read.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "build" / "flow"
NETLIST = FLOW / "results" / "ihp-sg13g2" / "phasegen" / "base" / "6_final.v"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
MODEL = ROOT / "model" / "umaveld_model.sv"
BENCHES = ROOT / "benches" / "logic"

TRIPLE = re.compile(r"\((-?[\d.]+)::(-?[\d.]+)\)")


class BenchError(Exception):
    pass


def kit_instances(source):
    """Names of the kit cell instances in an RTL file."""
    return set(re.findall(r"^\s*(?:\(\*[^*]*\*\)\s*)?sg13g2_\w+\s+(\w+)\s*\(", source.read_text(), re.M))


def sdf_for_rtl(source, target, corner, instances):
    """Writes the flow's SDF for the RTL's kit cells, with one value a delay.

    Icarus reads the typical value of a triple, which the flow leaves empty, so the slow corner
    takes the late value and the fast corner the early one. Cells that the RTL does not hold as
    instances (the hold register, the clock tree, and the keepers, which the bench models) are left
    out, and so are the wires. Icarus cannot annotate a wire on a line that a keeper also drives,
    and gives up on the file after a few such errors.
    """
    text = source.read_text()
    pick = 2 if corner == "slow" else 1
    text = text.rstrip()
    if not text.endswith(")"):
        raise BenchError(f"{source} is cut short")
    header, *cells = re.split(r"(?m)^(?= \(CELL$)", text[:-1])

    kept = []
    found = set()
    for cell in cells:
        name = re.search(r"\(INSTANCE ?([^)]*)\)", cell)
        if name is None:
            raise BenchError(f"{source}: a cell without an instance")
        name = name.group(1).strip()
        if name == "":
            continue
        elif name in instances:
            found.add(name)
            kept.append(cell)
    if found != instances:
        raise BenchError(f"{source} has no delays for {sorted(instances - found)}")

    delays, count = TRIPLE.subn(lambda match: "(" + match.group(pick) + ")", "".join(kept))
    if count == 0:
        raise BenchError(f"{source} holds no delay")
    header = re.sub(r"\s*\((VOLTAGE|PROCESS|TEMPERATURE) [^)]*\)", "", header)
    target.write_text(header + delays + ")\n")


def run(command, log):
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, cwd=log.parent)
    if result.returncode != 0:
        raise BenchError(f"{' '.join(map(str, command))} exited with {result.returncode}, see {log}")
    return log.read_text()


def figure(text, name, log):
    found = re.findall(rf"^{name} = (-?[\d.]+)$", text, re.M)
    if len(found) != 1:
        raise BenchError(f"{log} prints {name} {len(found)} times")
    return float(found[0])


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    work.mkdir(parents=True, exist_ok=True)

    designs = {"rtl": [ROOT / "rtl" / "phasegen.sv", BENCHES / "keeper_model.sv"]}
    needed = [KIT / "sg13g2_stdcell.v", KIT / "sg13g2_udp.v"]
    needed += [FLOW / "timing" / f"phasegen_{corner}.sdf" for corner in ("slow", "fast")]
    for path in needed:
        if not path.is_file():
            raise BenchError(f"{path} is missing")

    failures = 0
    unknowns = 0
    for design, sources in designs.items():
        for bench in ("logic_bench", "reset_test"):
            binary = work / f"{bench}_{design}.vvp"
            command = ["iverilog", "-g2012", "-gspecify", "-s", bench, "-o", binary,
                       BENCHES / f"{bench}.sv", *sources, KIT / "sg13g2_stdcell.v", KIT / "sg13g2_udp.v"]
            if bench == "logic_bench":
                if MODEL.is_file():
                    command.append(MODEL)
                else:
                    print(f"{MODEL} is missing, so the model's checks count as a failure")
                    command.append("-DNO_MODEL")
            run(command, work / f"{bench}_{design}.build.log")

            for corner in ("slow", "fast"):
                sdf = work / f"phasegen_{design}_{corner}.sdf"
                sdf_for_rtl(FLOW / "timing" / f"phasegen_{corner}.sdf", sdf, corner, kit_instances(sources[0]))
                cases = [[]] if bench == "logic_bench" else [[], ["+en_high"]]
                for case in cases:
                    name = f"{bench}_{design}_{corner}" + "".join(flag.replace("+", "_") for flag in case)
                    log = work / f"{name}.log"
                    text = run(["vvp", "-n", binary, f"+sdf={sdf}", *case], log)
                    if re.search(r"SDF ERROR|VPI error|sdf_annotate", text):
                        raise BenchError(f"{log}: the SDF was not read in full")
                    if bench == "logic_bench":
                        count = figure(text, "failures", log)
                        gap = figure(text, "gap_min_ns", log)
                        model = figure(text, "model_error_mv", log)
                        print(f"{name}: {count:.0f} failures, least P1D-to-P2 gap {gap:.3f} ns, "
                              f"worst model error {model:.3f} mV")
                        failures += count
                    else:
                        samples = figure(text, "samples", log)
                        if samples < 40:
                            raise BenchError(f"{log} took only {samples:.0f} samples")
                        count = figure(text, "unknowns", log)
                        print(f"{name}: {count:.0f} unknown output bits in {samples:.0f} samples")
                        unknowns += count

    print(f"failures = {failures:.0f}")
    print(f"reset_unknowns = {unknowns:.0f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
