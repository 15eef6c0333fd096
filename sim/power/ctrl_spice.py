#!/usr/bin/env python3
# ----------------------------------------------------------------------
# ctrl_spice.py    Yosys JSON netlist to a SPICE subcircuit
# ----------------------------------------------------------------------

import json
import re
import sys

SUPPLY = {"VDD": "vddd", "VSS": "vssd"}
CONSTANT = {"0": "vssd", "1": "vddd"}


def kit_ports(path):
    ports = {}
    with open(path) as handle:
        for line in handle:
            if line.lower().startswith(".subckt"):
                words = line.split()
                ports[words[1]] = words[2:]
    return ports


def flat_name(name, index, width):
    if width == 1:
        return name
    return f"{name}{index}"


def main():
    json_path, kit_path = sys.argv[1], sys.argv[2]
    design = json.load(open(json_path))
    ports = kit_ports(kit_path)

    (top_name, module), = [(name, body) for name, body in design["modules"].items()
                           if "top" in body.get("attributes", {})]

    # Port bits keep their port names; other bits take a net name or a number.
    nets = {}
    order = []
    for name, port in module["ports"].items():
        width = len(port["bits"])
        for index, bit in enumerate(port["bits"]):
            node = flat_name(re.sub(r"\W", "_", name), index, width)
            if not isinstance(bit, int):
                sys.exit(f"ctrl_spice: port bit {node} is the constant '{bit}'")
            nets.setdefault(bit, node)
            order.append(node)
    for name, net in module["netnames"].items():
        if net.get("hide_name"):
            continue
        width = len(net["bits"])
        for index, bit in enumerate(net["bits"]):
            nets.setdefault(bit, flat_name(re.sub(r"\W", "_", name), index, width))

    def node(bit):
        if isinstance(bit, str):
            if bit not in CONSTANT:
                sys.exit(f"ctrl_spice: constant '{bit}' has no supply")
            return CONSTANT[bit]
        return nets.setdefault(bit, f"n{bit}")

    lines = [f"* {top_name} synthesised to sg13g2_stdcell",
             f".subckt {top_name} " + " ".join(order) + " vddd vssd"]
    used = {}
    for count, (name, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in ports:
            sys.exit(f"ctrl_spice: {kind} is not a kit cell")
        used[kind] = used.get(kind, 0) + 1
        connections = cell["connections"]
        signals = [pin for pin in ports[kind] if pin not in SUPPLY]
        if sorted(connections) != sorted(signals):
            sys.exit(f"ctrl_spice: {name} ({kind}) connects {sorted(connections)}, "
                     f"the kit cell has {signals}")
        pins = []
        for pin in ports[kind]:
            if pin in SUPPLY:
                pins.append(SUPPLY[pin])
            elif len(connections[pin]) != 1:
                sys.exit(f"ctrl_spice: {name} pin {pin} has {len(connections[pin])} bits")
            else:
                pins.append(node(connections[pin][0]))
        lines.append(f"X{count} " + " ".join(pins) + f" {kind}")
    lines.append(f".ends {top_name}")

    # An output that no cell drives would float in the deck.
    reached = {bit for cell in module["cells"].values()
               for bits in cell["connections"].values() for bit in bits}
    for name, port in module["ports"].items():
        if port["direction"] != "input" and not set(port["bits"]) <= reached:
            sys.exit(f"ctrl_spice: output {name} reaches no cell")

    print("\n".join(lines))
    for kind in sorted(used):
        print(f"{kind:20s} {used[kind]}", file=sys.stderr)


if __name__ == "__main__":
    main()
