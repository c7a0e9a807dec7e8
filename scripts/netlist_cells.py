#!/usr/bin/env python3
"""Sequencer cells netlist"""

import json
import re
import sys

# Ports of the transistor-level subcircuit, in order, against the RTL bits
PORTS = [
    ("VDD", None), ("VSS", None),
    ("CLK", ("clk", 0)), ("RST_N", ("rst_n", 0)),
    ("REFRESH0", ("refresh", 0)), ("REFRESH1", ("refresh", 1)),
    ("S1", ("s1", 0)), ("S2", ("s2", 0)), ("S3", ("s3", 0)),
    ("BLANK", ("blank", 0)), ("READY", ("ready", 0)), ("COMP_RST", ("comp_rst", 0)),
]


def read_pin_orders(path):
    orders = {}
    with open(path) as spice:
        for line in spice:
            words = line.split()
            if len(words) > 2 and words[0].lower() == ".subckt":
                orders[words[1]] = words[2:]
    return orders


def main():
    json_path, kit_spice, top, out_path = sys.argv[1:5]
    module = json.load(open(json_path))["modules"][top]
    orders = read_pin_orders(kit_spice)

    # Name every net bit, ports first
    names = {}
    for port, source in PORTS:
        if source:
            name, index = source
            bit = module["ports"][name]["bits"][index]
            if bit in names:
                sys.exit(f"ports {names[bit]} and {port} share one net; add a buffer")
            names[bit] = port
    for net, info in sorted(module["netnames"].items()):
        if info.get("hide_name"):
            continue
        for index, bit in enumerate(info["bits"]):
            if bit not in names and isinstance(bit, int):
                suffix = f"_{index}" if len(info["bits"]) > 1 else ""
                names[bit] = re.sub(r"[^A-Za-z0-9_]", "_", net) + suffix

    def node(bit):
        if not isinstance(bit, int):
            sys.exit(f"constant {bit} left in the netlist; map it to a tie cell")
        return names.setdefault(bit, f"n{bit}")

    # Write each cell in the kit's pin order
    lines = [f"* {top} mapped on sg13g2_stdcell",
             f".subckt {top}_cells " + " ".join(port for port, _ in PORTS)]
    counts = {}
    for index, (cell, info) in enumerate(sorted(module["cells"].items())):
        kind = info["type"]
        if kind not in orders:
            sys.exit(f"cell {kind} has no subcircuit in {kit_spice}")
        connections = info["connections"]
        pins = []
        for pin in orders[kind]:
            if pin == "VDD":
                pins.append("VDD")
            elif pin == "VSS":
                pins.append("VSS")
            elif pin in connections:
                pins.append(node(connections[pin][0]))
            else:
                sys.exit(f"pin {pin} of {cell} ({kind}) is not connected")
        lines.append(f"X{index} " + " ".join(pins) + f" {kind}")
        counts[kind] = counts.get(kind, 0) + 1
    lines.append(f".ends {top}_cells")

    with open(out_path, "w") as out:
        out.write("\n".join(lines) + "\n")
    flops = sum(n for kind, n in counts.items() if kind.startswith(("sg13g2_df", "sg13g2_sdf")))
    print(f"wrote {out_path}: {sum(counts.values())} cells, {flops} flops")


if __name__ == "__main__":
    main()
