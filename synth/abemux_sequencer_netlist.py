#!/usr/bin/env python3
"""Synthesise abemux_sequencer with Yosys and write it as a SPICE subcircuit of sg13g2_stdcell cells."""

import argparse
import json
import os
import re
import subprocess
import sys

PORTS = ["clk", "rst", "sel", "zero", "src_en_a", "sink_en_a", "shunt_a",
         "src_en_b", "sink_en_b", "shunt_b", "zero_en", "ready"]
SUPPLIES = {"VDD": "vdd", "VSS": "vss"}
STDCELL = "ihp-sg13g2/libs.ref/sg13g2_stdcell"
LIBERTY = "lib/sg13g2_stdcell_typ_1p20V_25C.lib"


def kit_ports(spice_path):
    """Port order of every .subckt in the kit's cell netlist."""
    ports = {}
    lines = []
    with open(spice_path) as handle:
        for line in handle:
            line = line.rstrip("\n")
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
    for line in lines:
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            ports[fields[1]] = [field for field in fields[2:] if "=" not in field]
    if not ports:
        raise ValueError(f"no .subckt found in {spice_path}")
    return ports


def node_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name).strip("_")


def to_spice(netlist, cell_ports, top="abemux_sequencer"):
    """SPICE text of the top module of a Yosys JSON netlist, cells in the kit's port order."""
    try:
        module = netlist["modules"][top]
    except (KeyError, TypeError):
        raise ValueError(f"module {top} not in the Yosys netlist")

    names = {}
    for port in PORTS:
        if port not in module["ports"]:
            raise ValueError(f"port {port} missing from {top}")
        bits = module["ports"][port]["bits"]
        if len(bits) != 1:
            raise ValueError(f"port {port} is {len(bits)} bits wide")
        names[bits[0]] = port
    extra = set(module["ports"]) - set(PORTS)
    if extra:
        raise ValueError(f"unexpected ports {sorted(extra)}")

    # Public net names where Yosys kept them, numbered nodes elsewhere
    for netname, net in sorted(module["netnames"].items()):
        if net.get("hide_name") or len(net["bits"]) == 0:
            continue
        for index, bit in enumerate(net["bits"]):
            if isinstance(bit, int) and bit not in names:
                suffix = f"_{index}" if len(net["bits"]) > 1 else ""
                names[bit] = node_name(netname) + suffix

    def net(bit, instance, pin):
        if isinstance(bit, str):
            raise ValueError(f"{instance}.{pin} is tied to constant {bit}; map constants to tie cells")
        return names.setdefault(bit, f"n{bit}")

    lines = [f"* {top}: sg13g2_stdcell netlist from Yosys",
             f".subckt {top} {' '.join(PORTS)} vdd vss"]
    # Each instance is named after the net on its first kit pin, which is its output.
    instances = {}
    for instance, cell in module["cells"].items():
        kind = cell["type"]
        if kind not in cell_ports:
            raise ValueError(f"cell {instance} is {kind}, which is not a kit cell")
        order = cell_ports[kind]
        unknown = set(cell["connections"]) - set(order)
        if unknown:
            raise ValueError(f"cell {instance} ({kind}) has pins {sorted(unknown)} that the kit lacks")
        nodes = []
        for pin in order:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
            elif pin in cell["connections"]:
                bits = cell["connections"][pin]
                if len(bits) != 1:
                    raise ValueError(f"{instance}.{pin} is {len(bits)} bits wide")
                nodes.append(net(bits[0], instance, pin))
            else:
                nodes.append(None)
        label = "X" + (nodes[0] or node_name(instance))
        if label in instances:
            label += "_" + node_name(instance)
        nodes = [node or f"{label}_{pin}_open" for node, pin in zip(nodes, order)]
        instances[label] = f"{label} {' '.join(nodes)} {kind}"
    if not instances:
        raise ValueError(f"{top} has no cells")
    lines += [instances[label] for label in sorted(instances)]
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/rtl/abemux_sequencer.spice")
    parser.add_argument("--json", help="convert this Yosys JSON netlist instead of running Yosys")
    args = parser.parse_args()

    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        sys.exit("PDK_ROOT is not set")
    kit_spice = os.path.join(pdk_root, STDCELL, "spice/sg13g2_stdcell.spice")

    json_path = args.json
    if json_path is None:
        os.makedirs("build/rtl", exist_ok=True)
        link = "build/rtl/stdcell_typ.lib"
        if os.path.lexists(link):
            os.remove(link)
        os.symlink(os.path.join(pdk_root, STDCELL, LIBERTY), link)
        environment = dict(os.environ, TMPDIR="/tmp")
        subprocess.run(["yosys", "-q", "-l", "build/rtl/abemux_sequencer.yosys.log",
                        "-s", "synth/abemux_sequencer.ys"], check=True, env=environment)
        json_path = "build/rtl/abemux_sequencer.json"

    try:
        with open(json_path) as handle:
            netlist = json.load(handle)
        text = to_spice(netlist, kit_ports(kit_spice))
    except (OSError, ValueError) as error:
        sys.exit(f"abemux_sequencer_netlist: {error}")

    os.makedirs(os.path.dirname(args.out) or ".", exist_ok=True)
    with open(args.out, "w") as handle:
        handle.write(text)
    print(f"{args.out}: {text.count(chr(10)) - 3} cells")


if __name__ == "__main__":
    main()
