#!/usr/bin/env python3
"""Writes the flow's routed phasegen as a SPICE subcircuit of kit cells for the transistor benches.

Usage: flow_netlist.py FINAL.v FINAL.spef OUT.sp

Connectivity comes from the flow's final Verilog, and every placed instance of its DEF beside it
must be there unless its kit cell holds no device (fillers). Each routed net gets its wiring
capacitance from the SPEF, lumped to VSS. The kit cells stay out of the file, as in any
schematic of kit cells, and signoff adds them. The hold register's flip-flops are named Xhold0 to
Xhold3 after the net each one drives, so that the benches can find them.
"""
import os
import re
import sys
from pathlib import Path

PORTS = ["CK1", "CK2", "EN", "P1", "P1B", "P1D", "P1DB", "P2", "P2B"]
SUPPLIES = ["VDD", "VSS"]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


class NetlistError(Exception):
    pass


def unescape(name):
    """A Verilog, DEF or SPEF name in plain text: hold[0] for \\hold[0] or hold\\[0\\]."""
    name = name.strip()
    if name.startswith("\\") and not name.startswith("\\["):
        name = name[1:]
    return name.replace("\\", "")


def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def kit_cells():
    """Pin order and device count of every kit cell."""
    cells = {}
    current = None
    for line in KIT.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            current = words[1]
            cells[current] = {"pins": words[2:], "devices": 0}
            continue
        if current is None:
            continue
        if words[0].lower() == ".ends":
            current = None
        elif words[0][0] in "XxMmDdRrCc":
            cells[current]["devices"] += 1
    if not cells:
        raise NetlistError(f"no cell in {KIT}")
    return cells


def verilog_instances(path):
    text = path.read_text()
    module = re.search(r"\bmodule\s+phasegen\s*\(([^)]*)\)", text)
    if module is None:
        raise NetlistError(f"{path} has no module phasegen")
    ports = [unescape(port) for port in module.group(1).split(",")]
    if ports != PORTS:
        raise NetlistError(f"{path}: ports {ports}, expected {PORTS}")

    instances = []
    pattern = re.compile(r"^\s*(sg13g2_\w+)\s+(\\\S+\s|\w+)\s*\((.*?)\);", re.M | re.S)
    for master, name, body in pattern.findall(text):
        pins = {}
        for pin, net in re.findall(r"\.(\w+)\s*\(\s*(\\\S+\s|[^()\s]*)\s*\)", body):
            if net == "":
                continue
            if "'" in net:
                raise NetlistError(f"{path}: constant {net} on {name.strip()}.{pin}")
            pins[pin] = unescape(net)
        instances.append((master, unescape(name), pins))
    if not instances:
        raise NetlistError(f"{path} holds no kit cell")
    return instances


def def_components(path):
    text = path.read_text()
    block = re.search(r"^COMPONENTS \d+ ;(.*?)^END COMPONENTS", text, re.M | re.S)
    if block is None:
        raise NetlistError(f"{path} has no COMPONENTS")
    return {unescape(name): master for name, master in re.findall(r"^\s*- (\S+) (\S+)", block.group(1), re.M)}


def spef_capacitance(path):
    """Total wiring capacitance of each net in farads."""
    text = path.read_text()
    unit = re.search(r"^\*C_UNIT\s+([\d.]+)\s+(\w+)", text, re.M)
    if unit is None:
        raise NetlistError(f"{path} has no *C_UNIT")
    scale = float(unit.group(1)) * {"PF": 1e-12, "FF": 1e-15, "F": 1.0}[unit.group(2).upper()]
    names = dict(re.findall(r"^(\*\d+)\s+(\S+)$", text, re.M))
    capacitance = {}
    for net, total in re.findall(r"^\*D_NET\s+(\S+)\s+([\d.eE+-]+)", text, re.M):
        capacitance[unescape(names.get(net, net))] = float(total) * scale
    if not capacitance:
        raise NetlistError(f"{path} has no *D_NET")
    return capacitance


def main(verilog, spef, output):
    cells = kit_cells()
    instances = verilog_instances(verilog)
    placed = def_components(verilog.with_suffix(".def"))
    capacitance = spef_capacitance(spef)

    # Every placed cell with a device must be in the netlist
    listed = {name for _, name, _ in instances}
    for name, master in placed.items():
        if master not in cells:
            raise NetlistError(f"{name} is a {master}, which the kit's SPICE does not hold")
        if name not in listed and cells[master]["devices"] > 0:
            raise NetlistError(f"{name} ({master}) is placed but not in {verilog}")

    lines = [f"* phasegen as routed by the OpenROAD flow, written by tools/flow_netlist.py from {verilog.name} and {spef.name}",
             f".subckt phasegen {' '.join(PORTS + SUPPLIES)}"]
    counts = {}
    nets = set()
    for master, name, pins in instances:
        if master not in cells:
            raise NetlistError(f"{name} is a {master}, which the kit's SPICE does not hold")
        kit_pins = cells[master]["pins"]
        if cells[master]["devices"] == 0:
            continue
        nodes = []
        for pin in kit_pins:
            if pin in SUPPLIES:
                nodes.append(pin)
            elif pin in pins:
                nodes.append(spice_name(pins[pin]))
                nets.add(pins[pin])
            else:
                raise NetlistError(f"{name}.{pin} is not connected")
        label = name
        if master.startswith("sg13g2_dfrbp"):
            driven = re.fullmatch(r"hold\[(\d)\]", pins.get("Q", ""))
            if driven is None:
                raise NetlistError(f"flip-flop {name} drives {pins.get('Q')}, not the hold register")
            label = f"hold{driven.group(1)}"
        lines.append(f"X{spice_name(label)} {' '.join(nodes)} {master}")
        counts[master] = counts.get(master, 0) + 1

    lines.append("")
    lines.append("* wiring capacitance of each routed net, lumped to VSS")
    total = 0.0
    for net in sorted(nets | set(PORTS)):
        if net in capacitance and capacitance[net] > 0:
            lines.append(f"Cw_{spice_name(net)} {spice_name(net)} VSS {capacitance[net]:.4e}")
            total += capacitance[net]
    lines.append(".ends phasegen")
    output.write_text("\n".join(lines) + "\n")

    cell_count = sum(counts.values())
    print(f"{output}: {cell_count} cells, {len(nets)} nets, {total * 1e15:.1f} fF of wiring")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        print(__doc__, file=sys.stderr)
        sys.exit(2)
    try:
        main(Path(sys.argv[1]), Path(sys.argv[2]), Path(sys.argv[3]))
    except (NetlistError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
