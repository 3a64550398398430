#!/usr/bin/env python3
"""Writes the synthesised sequencer as a SPICE subcircuit with the standard cells' power pins."""

import argparse
import re
import sys
from pathlib import Path

POWER = {"VPWR": "VDDD", "VPB": "VDDD", "VGND": "VSS", "VNB": "VSS"}


def cell_ports(library):
    ports = {}
    for line in Path(library).read_text().splitlines():
        match = re.match(r"\.subckt\s+(\S+)\s+(.*)", line, re.IGNORECASE)
        if match:
            ports[match.group(1)] = match.group(2).split()
    return ports


def cell_text(library, names):
    """The kit's own subcircuits of the cells used, for a run-time netlist in build/."""
    text = Path(library).read_text()
    blocks = []
    for name in sorted(names):
        match = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.S | re.M | re.I)
        if not match:
            raise ValueError(f"cell {name} has no subcircuit in {library}")
        blocks.append(match.group(0))
    return "\n".join(blocks) + "\n"


def flat(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name.strip().lstrip("\\"))


def convert(verilog, library, top):
    text = re.sub(r"//.*", "", Path(verilog).read_text())
    module = re.search(rf"module\s+{top}\s*\((.*?)\);(.*?)endmodule", text, re.S)
    if not module:
        raise ValueError(f"module {top} not found in {verilog}")
    body = module.group(2)
    ports = [p.strip() for p in module.group(1).split(",")]
    ports = [flat(p) for p in ports]
    aliases = {}
    for lhs, rhs in re.findall(r"assign\s+(\S+)\s*=\s*([^;]+);", body):
        aliases[flat(lhs)] = flat(rhs)
    library_ports = cell_ports(library)
    lines = [f".subckt {top} {' '.join(ports)} VDDD VSS"]
    count = 0
    used = set()
    for cell, name, pins in re.findall(r"(sky130_fd_sc_hd__\w+)\s+(\S+)\s*\((.*?)\);", body, re.S):
        if cell not in library_ports:
            raise ValueError(f"cell {cell} is not in {library}")
        connections = dict((pin, flat(net)) for pin, net in re.findall(r"\.(\w+)\s*\(([^)]*)\)", pins))
        nodes = []
        for pin in library_ports[cell]:
            if pin in POWER:
                nodes.append(POWER[pin])
            elif pin in connections and connections[pin]:
                nodes.append(connections[pin])
            else:
                nodes.append(f"unconnected_{count}_{pin}")
        lines.append(f"X{count} {' '.join(nodes)} {cell}")
        used.add(cell)
        count += 1
    if count == 0:
        raise ValueError("no standard cells in the netlist")
    # assigned ports are renamed, since SPICE has no alias
    text_out = "\n".join(lines)
    for lhs, rhs in aliases.items():
        if lhs in ports:
            text_out = re.sub(rf"(?<![\w]){re.escape(rhs)}(?![\w])", lhs, text_out)
    return text_out + f"\n.ends {top}\n" + cell_text(library, used)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("verilog")
    parser.add_argument("library")
    parser.add_argument("output")
    parser.add_argument("--top", default="cpr_wake_seq")
    args = parser.parse_args()
    try:
        spice = convert(args.verilog, args.library, args.top)
    except (OSError, ValueError) as error:
        sys.exit(f"netlist_to_spice: {error}")
    Path(args.output).write_text("* sequencer netlist, written by logic/netlist_to_spice.py from the yosys netlist\n" + spice)


if __name__ == "__main__":
    main()
