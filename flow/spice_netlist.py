#!/usr/bin/env python3
"""Write a gate netlist of the kit's standard cells as a SPICE subcircuit."""

import argparse
import json
import os
import re
import subprocess
import sys
import tempfile
from collections import Counter
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.ref/sky130_fd_sc_hd")
POWER = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}


def kit_cells(path):
    """Each subcircuit's pins and how many devices it holds."""
    cells = {}
    name = None
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) >= 2:
            name = words[1]
            cells[name] = {"pins": words[2:], "devices": 0}
        elif keyword == ".ends":
            name = None
        elif name and keyword[0] in "xm":
            cells[name]["devices"] += 1
    return cells


def read_verilog(netlist, blackboxes):
    """Yosys's JSON of a structural netlist, with the kit's cells as black boxes."""
    with tempfile.TemporaryDirectory() as folder:
        json_path = Path(folder) / "netlist.json"
        script = (f"read_verilog -lib {blackboxes}; read_verilog {netlist}; "
                  f"hierarchy -check -auto-top; write_json {json_path}")
        done = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True)
        if done.returncode != 0:
            sys.exit(f"spice_netlist: yosys could not read {netlist}:\n{done.stdout}{done.stderr}")
        return json.loads(json_path.read_text())["modules"]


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
    clashes = [name for name, count in Counter(names.values()).items() if count > 1]
    if clashes:
        sys.exit(f"spice_netlist: two nets would both be called {clashes[0]}")
    return names


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=Path, help="structural Verilog")
    parser.add_argument("spice", type=Path)
    parser.add_argument("--top")
    parser.add_argument("--ports", help="the subcircuit's signal ports in this order, which must be all of them")
    parser.add_argument("--cells", type=Path, default=KIT / "spice/sky130_fd_sc_hd.spice")
    parser.add_argument("--blackboxes", type=Path, default=KIT / "verilog/sky130_fd_sc_hd__blackbox.v")
    args = parser.parse_args()

    kit = kit_cells(args.cells)
    modules = read_verilog(args.netlist, args.blackboxes)
    name, module = top_module(modules, args.top)
    names = net_names(module)
    ports = []
    for port, info in module["ports"].items():
        ports += [names[bit] for bit in info["bits"]]
    if args.ports:
        wanted = args.ports.split()
        if sorted(wanted) != sorted(ports):
            sys.exit(f"spice_netlist: the netlist's ports {ports} are not {wanted}")
        ports = wanted
    if {"vdd", "vss"} & set(ports) or {"vdd", "vss"} & set(names.values()):
        sys.exit("spice_netlist: the design already has a net called vdd or vss")

    lines = []
    used = set()
    empty = Counter()
    for instance, cell in sorted(module["cells"].items()):
        kind = cell["type"]
        if kind not in kit:
            sys.exit(f"spice_netlist: {instance} is a {kind}, which the kit does not have")
        pins = kit[kind]["pins"]
        connections = cell["connections"]
        unknown = set(connections) - set(pins)
        directions = {pin: info["direction"] for pin, info in modules.get(kind, {}).get("ports", {}).items()}
        open_outputs = [pin for pin in pins if pin not in POWER and pin not in connections and directions.get(pin) == "output"]
        missing = [pin for pin in pins if pin not in POWER and pin not in connections and pin not in open_outputs]
        if unknown or missing:
            sys.exit(f"spice_netlist: {instance} ({kind}) pins do not match the kit: extra {sorted(unknown)}, missing {missing}")

        # taps and fillers: the kit's subcircuit is empty and only its supplies can connect
        if kit[kind]["devices"] == 0:
            if set(pins) - set(POWER):
                sys.exit(f"spice_netlist: {instance} ({kind}) has signal pins but no devices")
            empty[kind] += 1
            continue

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

    header = [f".include {args.cells}", ""]
    if empty:
        header.append("* left out, the kit's subcircuit holds no devices: "
                      + ", ".join(f"{count} {kind}" for kind, count in sorted(empty.items())))
    header.append(f".subckt {name} {' '.join(ports)} vdd vss")
    args.spice.write_text("\n".join(header + lines + [".ends", ""]))
    print(f"spice_netlist: {len(used)} cells in {args.spice}, {sum(empty.values())} without devices left out")


if __name__ == "__main__":
    main()
