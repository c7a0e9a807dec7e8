#!/usr/bin/env python3
# Wiring load of extracted nets

import argparse
import re
import sys

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([afpnum]?)f?$")


class WiringError(Exception):
    pass


def farads(text):
    """Value of a SPICE capacitance such as 8.2451e-16 or 0.82f, in farads."""
    match = VALUE.match(text.lower())
    if not match:
        raise WiringError(f"unreadable capacitance {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def capacitors(text):
    """Every capacitor of a flat netlist as (node, node, farads)."""
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0][0] not in "cC":
            continue
        if len(fields) < 4:
            raise WiringError(f"line {number}: capacitor without two nodes and a value: {line.strip()!r}")
        try:
            value = farads(fields[3])
        except WiringError as error:
            raise WiringError(f"line {number}: {error}") from None
        if value < 0:
            raise WiringError(f"line {number}: negative capacitance {fields[3]}")
        found.append((fields[1], fields[2], value))
    if not found:
        raise WiringError("no capacitor in the netlist")
    return found


def wiring_ff(found, net):
    """Total capacitance in fF of every capacitor on the net, to ground and to other nets."""
    name = net.lower()
    touching = [value for first, second, value in found if name in (first.lower(), second.lower())]
    if not touching:
        raise WiringError(f"no capacitor on net {net}")
    return sum(touching) * 1e15


def main(argv=None):
    parser = argparse.ArgumentParser(description="wiring capacitance of nets in an extracted netlist")
    parser.add_argument("netlist")
    parser.add_argument("nets", nargs="+")
    args = parser.parse_args(argv)

    try:
        with open(args.netlist) as handle:
            found = capacitors(handle.read())
        print(f"read {len(found)} capacitors from {args.netlist}")
        for net in args.nets:
            print(f"{net} = {wiring_ff(found, net):.2f} fF")
    except (OSError, WiringError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
