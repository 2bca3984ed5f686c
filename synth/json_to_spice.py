#!/usr/bin/env python3
# ==============================================================================
# json_to_spice.py             Write a Yosys JSON netlist as SPICE
# ==============================================================================

import argparse
import json
import os
import re
import sys

POWER_PINS = {"VDD": "VDDD", "VSS": "VSSD"}


def read_cell_pins(path):
    pins = {}
    current = None
    with open(path) as handle:
        for line in handle:
            if line.startswith("+") and current:
                pins[current] += line[1:].split()
                continue
            current = None
            words = line.split()
            if len(words) >= 2 and words[0].lower() == ".subckt":
                current = words[1]
                pins[current] = [word for word in words[2:] if "=" not in word]
    return pins


def spice_name(name):
    name = name.lstrip("\\")
    return re.sub(r"[^A-Za-z0-9_]", "_", name.replace("[", "_").replace("]", ""))


def name_nets(module):
    names = {}
    ports = module["ports"]
    for port, info in ports.items():
        bits = info["bits"]
        for index, bit in enumerate(bits):
            if isinstance(bit, str):
                sys.exit(f"port {port} is tied to constant {bit}")
            names[bit] = port if len(bits) == 1 else f"{port}_{index}"

    # Prefer visible names, and scalar names over bits of a vector
    candidates = sorted(
        (info.get("hide_name", 0), len(info["bits"]) > 1, name)
        for name, info in module["netnames"].items()
    )
    for hidden, _, name in candidates:
        if hidden:
            continue
        bits = module["netnames"][name]["bits"]
        for index, bit in enumerate(bits):
            if isinstance(bit, int) and bit not in names:
                names[bit] = spice_name(name if len(bits) == 1 else f"{name}[{index}]")
    return names


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("json_netlist")
    parser.add_argument("output")
    parser.add_argument("--cells", default=os.path.join(
        os.environ.get("PDK_ROOT", "/opt/pdk"),
        "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"))
    parser.add_argument("--top", default="dsm_ctrl")
    parser.add_argument("--source", default="rtl/dsm_ctrl.sv")
    args = parser.parse_args()

    with open(args.json_netlist) as handle:
        module = json.load(handle)["modules"][args.top]
    cell_pins = read_cell_pins(args.cells)
    names = name_nets(module)

    # Unnamed constant nets are named after their tie cell
    for cell in module["cells"].values():
        for pin, level in (("L_HI", "logic_one"), ("L_LO", "logic_zero")):
            bits = cell["connections"].get(pin)
            if bits and bits[0] not in names:
                names[bits[0]] = level

    instances = []
    for cell in module["cells"].values():
        kind = cell["type"]
        if kind not in cell_pins:
            sys.exit(f"cell type {kind} is not in {args.cells}")
        nodes = []
        for pin in cell_pins[kind]:
            if pin in POWER_PINS:
                nodes.append(POWER_PINS[pin])
                continue
            bits = cell["connections"].get(pin)
            if bits is None:
                sys.exit(f"{kind} pin {pin} is not connected")
            bit = bits[0]
            if isinstance(bit, str):
                sys.exit(f"{kind} pin {pin} is tied to constant {bit}")
            if bit not in names:
                names[bit] = f"net{bit}"
            nodes.append(names[bit])
        outputs = [pin for pin, way in cell["port_directions"].items() if way == "output"]
        driven = names[cell["connections"][outputs[0]][0]] if outputs else "cell"
        instances.append((driven, nodes, kind))

    instances.sort()
    for name in set(names.values()):
        if name.lower().startswith("sg13g2"):
            sys.exit(f"net {name} would clash with a kit cell name")
    ports = " ".join(names[bit] for info in module["ports"].values() for bit in info["bits"])

    lines = [
        "* " + "=" * 78,
        f"* {args.top}.spice" .ljust(30) + f"Generated from {args.source}, do not edit",
        "* " + "=" * 78,
        f"* Written by synth/dsm_ctrl.ys and synth/json_to_spice.py from {args.source}.",
        "* Rebuild it from the source instead of editing this file.",
        "",
        f".subckt {args.top} {ports} VDDD VSSD",
    ]
    for driven, nodes, kind in instances:
        lines.append(f"X{driven} {' '.join(nodes)} {kind}")
    lines.append(f".ends {args.top}")
    with open(args.output, "w") as handle:
        handle.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
