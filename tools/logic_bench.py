#!/usr/bin/env python3
"""Logic bench and reset test of phasegen in Icarus, on the RTL and on the flow's routed netlist.

Each design runs with the flow's SDF at its slow corner (late delays) and at its fast corner
(early delays): the logic bench once at each, the reset test twice at each (EN low first, and EN
high from power-up), so twelve runs in all. The RTL runs compile rtl/phasegen.sv and
rtl/phasegen_keeper.sv as they ship, with the kit's Verilog models and nothing in place of any
module, and only phasegen's own kit cell instances are annotated. On the routed netlist (6_final.v,
with the kit's Verilog models) each keeper inverter is the bench's weak inverter, every other cell
is annotated, and so is every wire but the six phase lines. Prints logic.failures and
logic.reset_unknowns, summed over every run, and exits non-zero when a run cannot be built,
annotated or read.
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
RTL = ROOT / "rtl"

TRIPLE = re.compile(r"\((-?[\d.]+)::(-?[\d.]+)\)")
INSTANCE = re.compile(r"^[ \t]*(\w+)[ \t]+(\\\S+|\w+)[ \t]*\(", re.M)
SIMULATOR_ERROR = re.compile(r"SDF ERROR|SDF WARNING|VPI error|^Error:|sdf_annotate", re.M)
KEEPER_CELL = "phasegen_keeper_inverter"
CORNERS = ("slow", "fast")


class BenchError(Exception):
    pass


def unescape(name):
    """A Verilog or SDF name in plain text: hold[0] for \\hold[0] or hold\\[0\\]."""
    name = name.strip()
    if name.startswith("\\"):
        name = name[1:]
    return name.replace("\\", "")


def kit_instances(source):
    """Names of the kit cell instances in an RTL file."""
    return set(re.findall(r"^\s*(?:\(\*[^*]*\*\)\s*)?sg13g2_\w+\s+(\w+)\s*\(", source.read_text(), re.M))


def keeper_inverters():
    """Flat names of the keepers' inverters, as the flow's netlist holds them."""
    keepers = re.findall(r"^\s*phasegen_keeper\s+(\w+)\s*\(", (RTL / "phasegen.sv").read_text(), re.M)
    inverters = kit_instances(RTL / "phasegen_keeper.sv")
    if not keepers or not inverters:
        raise BenchError("no keeper found in the RTL")
    return {f"{keeper}/{inverter}" for keeper in keepers for inverter in inverters}


def sdf_cells(source, corner):
    """Header and cell entries of the flow's SDF, with one value a delay.

    Icarus reads the typical value of a triple, which the flow leaves empty, so the slow corner
    takes the late value and the fast corner the early one.
    """
    text = source.read_text().rstrip()
    if not text.endswith(")"):
        raise BenchError(f"{source} is cut short")
    pick = 2 if corner == "slow" else 1
    text, count = TRIPLE.subn(lambda match: "(" + match.group(pick) + ")", text[:-1])
    if count == 0:
        raise BenchError(f"{source} holds no delay")
    header, *cells = re.split(r"(?m)^(?= \(CELL$)", text)
    header = re.sub(r"\s*\((VOLTAGE|PROCESS|TEMPERATURE) [^)]*\)", "", header)

    named = []
    for cell in cells:
        name = re.search(r"\(INSTANCE ?([^)]*)\)", cell)
        if name is None:
            raise BenchError(f"{source}: a cell without an instance")
        named.append((unescape(name.group(1)), cell))
    return header, named


def sdf_for_rtl(source, target, corner, instances):
    """Writes the flow's SDF for the RTL's kit cells.

    Cells that phasegen does not hold as instances of its own (the hold register, the clock tree,
    and the keepers' inverters, which keep their models' zero delays) are left out, and so are the
    wires. Icarus cannot annotate a wire on a line that a keeper also drives, and gives up on the
    file after a few such errors.
    """
    header, cells = sdf_cells(source, corner)
    kept = [cell for name, cell in cells if name in instances]
    found = {name for name, cell in cells if name in instances}
    if found != instances:
        raise BenchError(f"{source} has no delays for {sorted(instances - found)}")
    target.write_text(header + "".join(kept) + ")\n")


def netlist_for_bench(target):
    """Writes the flow's routed netlist with each keeper inverter as the bench's weak model.

    In the kit's Verilog a keeper inverter drives its line as strongly as the line's driver,
    which holds the line at x from power-up on. Returns the cell of every instance.
    """
    text = NETLIST.read_text()
    cells = {unescape(name): cell for cell, name in INSTANCE.findall(text) if cell != "module"}
    keepers = keeper_inverters()
    missing = keepers - set(cells)
    if missing:
        raise BenchError(f"{NETLIST} has no keeper inverter {sorted(missing)}")

    def retype(match):
        if unescape(match.group(2)) in keepers:
            cells[unescape(match.group(2))] = KEEPER_CELL
            return match.group(0).replace(match.group(1), KEEPER_CELL, 1)
        return match.group(0)

    target.write_text(INSTANCE.sub(retype, text))
    return cells


def sdf_for_routed(source, target, corner, cells):
    """Writes the flow's SDF for the routed netlist.

    The keeper inverters are left out, because Icarus gives any output with a path delay full
    strength and the weak model then holds the lines at x. So are the wires of the six phase
    lines, each driven by its inverter and a keeper, since Icarus cannot annotate a wire with two
    drivers. Icarus runs no timing checks, so those are left out as well, and the flow's timing
    judges the hold register's setup and hold.
    """
    header, entries = sdf_cells(source, corner)
    keepers = {name for name, cell in cells.items() if cell == KEEPER_CELL}
    top = [cell for name, cell in entries if name == ""]
    if len(top) != 1:
        raise BenchError(f"{source} holds {len(top)} entries for the block's wires")

    wires = re.findall(r"(?m)^ *\(INTERCONNECT (\S+) (\S+) ", top[0])
    if not wires:
        raise BenchError(f"{source} holds no wire delay")
    drivers = {}
    for start, end in wires:
        drivers.setdefault(end, set()).add(unescape(start))
    shared = set()
    for starts in drivers.values():
        if len(starts) > 1:
            if not any(start.rsplit("/", 1)[0] in keepers for start in starts):
                raise BenchError(f"{source}: a wire with drivers {sorted(starts)} and no keeper")
            shared |= starts
    top = re.sub(r"(?m)^ *\(INTERCONNECT (\S+) \S+ .*\n",
                 lambda match: "" if unescape(match.group(1)) in shared else match.group(0), top[0])

    kept = [top]
    found = set()
    for name, cell in entries:
        if name == "":
            continue
        if name not in cells:
            raise BenchError(f"{source} has delays for {name}, which the netlist does not hold")
        found.add(name)
        if name not in keepers:
            kept.append(re.sub(r"\n  \(TIMINGCHECK\n(?:   .*\n)*?  \)", "", cell))
    missing = {name for name in set(cells) - found - keepers if not cells[name].startswith("sg13g2_tie")}
    if missing:
        raise BenchError(f"{source} has no delays for {sorted(missing)}")
    target.write_text(header + "".join(kept) + ")\n")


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

    needed = [KIT / "sg13g2_stdcell.v", KIT / "sg13g2_udp.v", NETLIST]
    needed += [FLOW / "timing" / f"phasegen_{corner}.sdf" for corner in CORNERS]
    for path in needed:
        if not path.is_file():
            raise BenchError(f"{path} is missing")

    # Netlists and delays of each design
    routed = work / "phasegen_routed.v"
    cells = netlist_for_bench(routed)
    designs = {
        "rtl": ([RTL / "phasegen.sv", RTL / "phasegen_keeper.sv"], []),
        "routed": ([routed, BENCHES / "keeper_model.sv"], ["-ginterconnect"]),
    }
    for corner in CORNERS:
        source = FLOW / "timing" / f"phasegen_{corner}.sdf"
        sdf_for_rtl(source, work / f"phasegen_rtl_{corner}.sdf", corner, kit_instances(RTL / "phasegen.sv"))
        sdf_for_routed(source, work / f"phasegen_routed_{corner}.sdf", corner, cells)

    failures = 0
    unknowns = 0
    for design, (sources, flags) in designs.items():
        for bench in ("logic_bench", "reset_test"):
            binary = work / f"{bench}_{design}.vvp"
            command = ["iverilog", "-g2012", "-gspecify", *flags, "-s", bench, "-o", binary,
                       BENCHES / f"{bench}.sv", *sources, KIT / "sg13g2_stdcell.v", KIT / "sg13g2_udp.v"]
            if bench == "logic_bench":
                if MODEL.is_file():
                    command.append(MODEL)
                else:
                    print(f"{MODEL} is missing, so the model's checks count as a failure")
                    command.append("-DNO_MODEL")
            run(command, work / f"{bench}_{design}.build.log")

            for corner in CORNERS:
                sdf = work / f"phasegen_{design}_{corner}.sdf"
                cases = [[]] if bench == "logic_bench" else [[], ["+en_high"]]
                for case in cases:
                    name = f"{bench}_{design}_{corner}" + "".join(flag.replace("+", "_") for flag in case)
                    log = work / f"{name}.log"
                    text = run(["vvp", "-n", binary, f"+sdf={sdf}", *case], log)
                    if SIMULATOR_ERROR.search(text):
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
