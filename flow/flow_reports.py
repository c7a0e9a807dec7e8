#!/usr/bin/env python3
"""Sequencer flow reports"""

import math
import re
import sys

PORTS = ["VDD", "VSS", "clk", "rst_n", "refresh_0", "refresh_1",
         "s1", "s2", "s3", "blank", "ready", "comp_rst"]


class FlowError(Exception):
    pass


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}")


def route_violations(report_path, log_path):
    # The report lists each violation left by the last iteration, and the log
    # counts every iteration, so the two must agree.
    listed = len(re.findall(r"^\s*violation type:", read(report_path), re.M))
    counts = re.findall(r"Number of violations = (\d+)\.", read(log_path))
    if not counts:
        raise FlowError(f"no violation count in {log_path}")
    if int(counts[-1]) != listed:
        raise FlowError(f"{report_path} lists {listed} violations, {log_path} counts {counts[-1]}")
    return listed


def worst_slack(report_path, kind):
    match = re.search(rf"^worst slack {kind} (\S+)\s*$", read(report_path), re.M)
    if not match:
        raise FlowError(f"no worst {kind} slack in {report_path}")
    try:
        value = float(match.group(1))
    except ValueError:
        raise FlowError(f"worst {kind} slack in {report_path} is {match.group(1)!r}")

    # OpenSTA gives an infinite slack when no path was timed.
    if not math.isfinite(value) or abs(value) >= 1e6:
        raise FlowError(f"worst {kind} slack in {report_path} is {value}, so no path was timed")
    return value


SPEF_UNITS = {"FF": 1e-15, "PF": 1e-12, "NF": 1e-9, "UF": 1e-6}


def net_name(name):
    # Bus bits, escaped or not, become NAME_INDEX as in the cells netlist
    return re.sub(r"\\?\[(\d+)\\?\]", r"_\1", name)


def net_caps(spef_text):
    # Total capacitance of each routed net in farads, from the *D_NET lines.
    # The total holds the net's ground and coupling capacitance, which the
    # cells netlist lumps to VSS as a wire load.
    unit = re.search(r"^\*C_UNIT\s+(\S+)\s+(\S+)\s*$", spef_text, re.M)
    if not unit or unit.group(2).upper() not in SPEF_UNITS:
        raise FlowError("no capacitance unit in the SPEF")
    try:
        scale = float(unit.group(1)) * SPEF_UNITS[unit.group(2).upper()]
    except ValueError:
        raise FlowError(f"capacitance unit {unit.group(1)!r} in the SPEF")
    names = {}
    for key, name in re.findall(r"^\*(\d+)\s+(\S+)\s*$", spef_text, re.M):
        names["*" + key] = name
    caps = {}
    for line in re.findall(r"^\*D_NET\b.*$", spef_text, re.M):
        words = line.split()
        if len(words) != 3:
            raise FlowError(f"unexpected net line in the SPEF: {line}")
        name = names.get(words[1], words[1])
        if name.startswith("*"):
            raise FlowError(f"net {name} is not in the SPEF name map")
        try:
            value = float(words[2]) * scale
        except ValueError:
            raise FlowError(f"capacitance {words[2]!r} of net {name} in the SPEF")
        if not value >= 0 or value > 1e-9:
            raise FlowError(f"capacitance {value} F of net {name} in the SPEF")
        name = net_name(name)
        if name in caps:
            raise FlowError(f"net {name} twice in the SPEF")
        caps[name] = value
    if not caps:
        raise FlowError("no nets in the SPEF")
    return caps


def routed_cells(cdl_text, ports=PORTS, top="kiezo_sequencer", caps=None):
    # Join continuation lines
    statements = []
    for line in cdl_text.splitlines():
        if not line.strip() or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not statements:
                raise FlowError("continuation line before any statement")
            statements[-1] += " " + line[1:]
        else:
            statements.append(line)

    # Rename bus bits, which ngspice cannot read, as NAME_INDEX
    lines = ["* kiezo_sequencer routed by the OpenROAD flow, written by flow/flow_reports.py"]
    subcircuits = instances = ends = 0
    pins = {}
    for statement in statements:
        words = net_name(statement).split()
        keyword = words[0].upper()
        if keyword == ".SUBCKT":
            if words[1] != top:
                raise FlowError(f"unexpected subcircuit {words[1]}")
            if sorted(words[2:]) != sorted(ports):
                raise FlowError(f"routed ports {' '.join(words[2:])} differ from {' '.join(ports)}")
            lines.append(f".subckt {top}_cells " + " ".join(ports))
            subcircuits += 1
        elif keyword == ".ENDS":
            if caps is not None:
                lines += wire_loads(caps, pins, ports)
            lines.append(f".ends {top}_cells")
            ends += 1
        elif keyword.startswith("X") and len(words) > 2:
            lines.append(" ".join(words))
            instances += 1
            for net in words[1:-1]:
                pins[net] = pins.get(net, 0) + 1
        else:
            raise FlowError(f"unexpected line in the routed netlist: {statement}")
    if subcircuits != 1 or ends != 1 or not instances:
        raise FlowError(f"expected one subcircuit with cells, found {subcircuits} with {instances} cells")
    return "\n".join(lines) + "\n"


def wire_loads(caps, pins, ports, ground="VSS", supplies=("VDD", "VSS")):
    # One capacitor to ground for each routed net. Every net that joins two
    # pins or more, or leaves through a port, must have one.
    for net in caps:
        if net not in pins and net not in ports:
            raise FlowError(f"SPEF net {net} is not in the routed netlist")
    for net, count in pins.items():
        wired = count > 1 or net in ports
        if net not in supplies and wired and net not in caps:
            raise FlowError(f"net {net} has no capacitance in the SPEF")
    total = sum(caps.values())
    lines = [f"* wire load of each routed net, from the flow's SPEF: {len(caps)} nets, {total * 1e15:.1f} fF in all"]
    for index, net in enumerate(sorted(caps)):
        lines.append(f"Cwire{index} {net} {ground} {caps[net]:.4e}")
    return lines


def main(arguments):
    command = arguments[0] if arguments else ""
    if command == "violations" and len(arguments) == 3:
        print(route_violations(arguments[1], arguments[2]))
    elif command == "slack" and len(arguments) == 3 and arguments[2] in ("max", "min"):
        print(f"{worst_slack(arguments[1], arguments[2]):.4f}")
    elif command == "cells" and len(arguments) == 4:
        text = routed_cells(read(arguments[1]), caps=net_caps(read(arguments[2])))
        with open(arguments[3], "w") as handle:
            handle.write(text)
    else:
        raise FlowError("usage: flow_reports.py violations REPORT LOG | slack REPORT max|min | cells CDL SPEF OUT")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except FlowError as error:
        sys.exit(f"flow_reports: {error}")
