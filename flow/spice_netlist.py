#!/usr/bin/env python3
"""Write a Yosys JSON gate netlist as a SPICE subcircuit of the kit's standard cells."""

import argparse
import json
import os
import re
import sys
from pathlib import Path

POWER = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}


def kit_cells(path):
    cells = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            cells[words[1]] = words[2:]
    return cells


def top_module(modules, name):
    if name:
        if name not in modules:
            sys.exit(f"spice_netlist: no module {name} in the netlist")
        return name, modules[name]
    tops = [key for key, module in modules.items() if int(str(module.get("attributes", {}).get("top", "0")), 2)]
    if len(tops) != 1:
        sys.exit(f"spice_netlist: expected one top module, found {tops or 'none'}")
    return tops[0], modules[tops[0]]


def net_names(module):
    """Bit number to net name; ports first, then public names, then a made-up name."""
    names = {}
    for port, info in module["ports"].items():
        for index, bit in enumerate(info["bits"]):
            if isinstance(bit, str):
                sys.exit(f"spice_netlist: port {port} is tied to constant {bit}")
            if bit in names:
                sys.exit(f"spice_netlist: ports {names[bit]} and {port} are the same net; a buffer is needed")
            names[bit] = port if len(info["bits"]) == 1 else f"{port}_{index}"
    netnames = sorted(module.get("netnames", {}).items(), key=lambda item: (item[1].get("hide_name", 0), item[0]))
    for name, info in netnames:
        for index, bit in enumerate(info["bits"]):
            if isinstance(bit, int) and bit not in names:
                clean = re.sub(r"\W", "_", name.lstrip("\\$"))
                names[bit] = (clean if len(info["bits"]) == 1 else f"{clean}_{index}") if not info.get("hide_name") else f"n{bit}"
    return names


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("json", type=Path)
    parser.add_argument("spice", type=Path)
    parser.add_argument("--top")
    parser.add_argument("--cells", type=Path, default=Path(os.environ.get("PDK_ROOT", "/opt/pdk"),
                        "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"))
    args = parser.parse_args()

    kit = kit_cells(args.cells)
    modules = json.loads(args.json.read_text())["modules"]
    name, module = top_module(modules, args.top)
    names = net_names(module)
    ports = []
    for port, info in module["ports"].items():
        ports += [names[bit] for bit in info["bits"]]
    if {"vdd", "vss"} & set(ports) or {"vdd", "vss"} & set(names.values()):
        sys.exit("spice_netlist: the design already has a net called vdd or vss")

    lines = [f".include {args.cells}", "", f".subckt {name} {' '.join(ports)} vdd vss"]
    used = set()
    for instance, cell in sorted(module["cells"].items()):
        kind = cell["type"]
        if kind not in kit:
            sys.exit(f"spice_netlist: {instance} is a {kind}, which the kit does not have")
        pins = kit[kind]
        connections = cell["connections"]
        unknown = set(connections) - set(pins)
        directions = {pin: info["direction"] for pin, info in modules.get(kind, {}).get("ports", {}).items()}
        open_outputs = [pin for pin in pins if pin not in POWER and pin not in connections and directions.get(pin) == "output"]
        missing = [pin for pin in pins if pin not in POWER and pin not in connections and pin not in open_outputs]
        if unknown or missing:
            sys.exit(f"spice_netlist: {instance} ({kind}) pins do not match the kit: extra {sorted(unknown)}, missing {missing}")
        nodes = []
        for pin in pins:
            if pin in POWER:
                nodes.append(POWER[pin])
                continue
            if pin in open_outputs:
                nodes.append(f"open_{len(used) + 1}_{pin.lower()}")
                continue
            bits = connections[pin]
            if len(bits) != 1:
                sys.exit(f"spice_netlist: {instance} pin {pin} has {len(bits)} bits")
            if isinstance(bits[0], str):
                sys.exit(f"spice_netlist: {instance} pin {pin} is tied to constant {bits[0]}; map constants to the tie cell first")
            nodes.append(names[bits[0]])
        used.add(instance)
        lines.append(f"x{len(used)} {' '.join(nodes)} {kind}")
    lines += [".ends", ""]
    args.spice.write_text("\n".join(lines))


if __name__ == "__main__":
    main()
