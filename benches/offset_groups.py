#!/usr/bin/env python3
# kiezo offset groups: A1's offset with the mismatch of one device group at a time
#
# For one sample, offset_dc runs once on the cells as signoff hands them
# (vos1_mv_all) and once for each group on a copy in which every kit device
# outside the group has mm_ok=0 (vos1_mv_GROUP). ngspice draws no number for a
# device with mm_ok=0, so a group's devices take other draws of the same seed
# than in the run with everything mismatched: the figures of one sample do not
# add up, and only their spreads over many samples compare.

import concurrent.futures
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(HERE, "..", "model"))
from model_bench import ModelError, read_echoes  # noqa: E402
from trip_static import SearchError, render, run_deck, signoff_environment  # noqa: E402

# Device groups of A1 (kiezo_input_amp) and A2 (kiezo_aux_amp), by function.
# Each group maps a cell to instance-name patterns, written as in the
# schematic, without the X that the netlist puts ahead of a kit device: a
# name (M7), a range of one prefix (M9-M20) or * for every instance. Cell *
# stands for every cell that the table does not name. Every instance of a
# named cell must be claimed by exactly one group, and every pattern must
# claim at least one instance, so that a redesign that renames, adds or drops
# devices stops the bench until the table follows.
GROUPS = {
    "input_pair": {"kiezo_input_amp": ["M7", "M8"]},
    "tail": {"kiezo_input_amp": ["M1-M6"]},
    "sinks": {"kiezo_input_amp": ["M9-M20", "M46", "M47", "M69", "M70"]},
    "cmfb_share": {"kiezo_input_amp": ["M21", "M22", "M58", "M59", "M73", "M74"]},
    "cmfb_sense": {"kiezo_input_amp": ["M33-M39"]},
    "ncascodes": {"kiezo_input_amp": ["M23", "M24"]},
    "boosters": {"kiezo_input_amp": ["M40-M45", "M60-M65"]},
    "booster_reference": {"kiezo_input_amp": ["M66-M68", "R1", "R2"]},
    "loads": {"kiezo_input_amp": ["M25-M32"]},
    "a2_pair": {"kiezo_aux_amp": ["M5", "M6"]},
    "a2_sources": {"kiezo_aux_amp": ["M1-M4"]},
    "a2_resistor": {"kiezo_aux_amp": ["R1-R4"]},
    # the rest of the circuit: bias, switches, comparator, hold capacitors,
    # the kit's logic cells, and A1's output and booster capacitors, whose
    # mismatch only scales a capacitance and so moves nothing at DC
    "rest": {"kiezo_input_amp": ["C6-C9"], "*": ["*"]},
}
EVERY_OTHER_CELL = "*"

# kit devices whose subcircuit has the mismatch switch mm_ok (1 draws, 0 is
# nominal): the MOS transistors, the resistors and the MIM capacitors
MISMATCH_DEVICES = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos",
                    "rsil", "rhigh", "rppd", "cap_cmim", "cap_rfcmim"}
# kit devices without a mismatch draw
PLAIN_DEVICES = {"cparasitic"}

DECK = "benches/offset_dc.sp"
# ngspice's last resort for an operating point, which can stop before the
# servo settles and still report success
TRANSIENT_FALLBACK = "Transient op started"
FIGURE = "vos1_mv"
MOST_JOBS = 2


class GroupError(Exception):
    pass


def parse_pattern(pattern):
    """A matcher for one instance-name pattern: NAME, PREFIXa-PREFIXb or *."""
    if pattern == "*":
        return lambda name: True
    span = re.fullmatch(r"([A-Za-z_]+)(\d+)-([A-Za-z_]+)(\d+)", pattern)
    if span:
        prefix, other = span.group(1).upper(), span.group(3).upper()
        first, last = int(span.group(2)), int(span.group(4))
        if other != prefix or first > last:
            raise GroupError(f"pattern {pattern}: a range runs from one prefix upwards, as M9-M20")

        def in_span(name):
            found = re.fullmatch(r"([A-Za-z_]+)(\d+)", name)
            return bool(found) and found.group(1).upper() == prefix and first <= int(found.group(2)) <= last
        return in_span
    if re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", pattern):
        return lambda name: name.upper() == pattern.upper()
    raise GroupError(f"pattern {pattern}: not a name, a range or *")


def schematic_name(instance):
    """An instance's name as in the schematic: the netlist's X ahead of a kit device dropped."""
    return instance[1:] if instance[:1].upper() == "X" else instance


def logical_lines(text):
    """The netlist's lines, each with its + continuations joined, as (first index, last index, text)."""
    lines = text.split("\n")
    joined = []
    for index, line in enumerate(lines):
        if line.startswith("+") and joined and not joined[-1][2].lstrip().startswith("*"):
            first, _, previous = joined[-1]
            joined[-1] = (first, index, previous + " " + line[1:].strip())
        else:
            joined.append((index, index, line))
    return lines, joined


def instance_model(words):
    """The subcircuit that an X instance calls: its last word ahead of the parameters."""
    positional = []
    for word in words[1:]:
        if "=" in word:
            break
        positional.append(word)
    if not positional:
        raise GroupError(f"instance {words[0]} names no subcircuit")
    return positional[-1]


def cells_of(text):
    """Every subcircuit definition in a netlist: (cell, [(instance, model or None, logical line index)])."""
    _, joined = logical_lines(text)
    cells, current = [], None
    for number, (_, _, line) in enumerate(joined):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise GroupError(f"subcircuit {words[1]} opens inside {current[0]}")
            current = (words[1], [])
        elif keyword == ".ends":
            if current is None:
                raise GroupError(".ends outside a subcircuit")
            cells.append(current)
            current = None
        elif keyword.startswith("."):
            continue
        elif current is not None:
            model = instance_model(words) if keyword.startswith("x") else None
            current[1].append((words[0], model, number))
    if current is not None:
        raise GroupError(f"subcircuit {current[0]} has no .ends")
    return cells


def check_groups(cells, groups=GROUPS):
    """Which group claims each instance of each cell: {(cell, instance): group}; fails on a gap or an overlap."""
    named = {cell for table in groups.values() for cell in table if cell != EVERY_OTHER_CELL}
    defined = {cell for cell, _ in cells}
    missing = sorted(named - defined)
    if missing:
        raise GroupError(f"the netlist defines no {', '.join(missing)}; the groups need A1 and A2 as cells, "
                         "which the schematic core has (signoff sim --schematic) and the extracted core has not")
    matchers = {group: {cell: [(pattern, parse_pattern(pattern)) for pattern in patterns]
                        for cell, patterns in table.items()} for group, table in groups.items()}
    owner, used = {}, set()
    for cell, instances in cells:
        for instance, _, _ in instances:
            name = schematic_name(instance)
            claims = []
            for group, table in matchers.items():
                patterns = table.get(cell if cell in named else EVERY_OTHER_CELL, [])
                hits = [pattern for pattern, matches in patterns if matches(name)]
                if hits:
                    claims.append(group)
                    used.update((group, cell if cell in named else EVERY_OTHER_CELL, pattern) for pattern in hits)
            if not claims:
                raise GroupError(f"{instance} in {cell} belongs to no group; add it to GROUPS in {__file__}")
            if len(claims) > 1:
                raise GroupError(f"{instance} in {cell} is claimed by {' and '.join(claims)}")
            owner[(cell, instance.upper())] = claims[0]
    for group, table in groups.items():
        for cell, patterns in table.items():
            for pattern in patterns:
                if (group, cell, pattern) not in used:
                    raise GroupError(f"pattern {pattern} of group {group} claims nothing in {cell}")
    return owner


def switch_off(line):
    """An instance line with the kit's mismatch switch set to 0."""
    words = line.split()
    kept = [word for word in words if not word.lower().startswith("mm_ok=")]
    return " ".join(kept + ["mm_ok=0"])


def used_fallback(log):
    """Whether an ngspice log shows an operating point from the transient fallback."""
    with open(log, errors="replace") as handle:
        return TRANSIENT_FALLBACK in handle.read()


def check_fallback(logs):
    """Fail on a log whose operating point came from the transient fallback."""
    for log in logs:
        if used_fallback(log):
            raise GroupError(f"{log}: an operating point needed the transient fallback")


def group_netlist(text, group, groups=GROUPS):
    """A copy of the netlist in which every kit device outside the group has mm_ok=0."""
    if group not in groups:
        raise GroupError(f"no group {group}")
    cells = cells_of(text)
    owner = check_groups(cells, groups)
    subcircuits = {cell.lower() for cell, _ in cells}
    lines, joined = logical_lines(text)
    edits = {}
    for cell, instances in cells:
        for instance, model, number in instances:
            # a plain element, another cell or a kit device without a draw keeps its line
            if model is None or model.lower() in subcircuits or model in PLAIN_DEVICES:
                continue
            if model not in MISMATCH_DEVICES:
                raise GroupError(f"{instance} in {cell} calls {model}, a device that the bench does not know; "
                                 "add it to MISMATCH_DEVICES if its subcircuit has mm_ok, else to PLAIN_DEVICES")
            if owner[(cell, instance.upper())] != group:
                edits[number] = switch_off(joined[number][2])
    out = []
    for number, (first, last, line) in enumerate(joined):
        out.append(edits[number] if number in edits else "\n".join(lines[first:last + 1]))
    return "\n".join(out)


def main(argv):
    def report(text):
        print(text, flush=True)

    try:
        # read the corner, files and deck
        folder, header, netlist, corner = signoff_environment()
        root = os.getcwd()
        with open(netlist) as handle:
            cells_text = handle.read()
        with open(DECK) as handle:
            template = handle.read()
        report(f"offset groups at {corner} vcm {os.environ.get('SIGNOFF_VCM', 'unset')} "
               f"sample {os.environ.get('SIGNOFF_SEED', 'unset')}")

        # write a netlist for each group, and the decks; render gives the
        # header's parameters again after the deck's own vcm and offset
        if "all" in GROUPS:
            raise GroupError("a group named all would stand in for the run with everything mismatched")
        decks = {"all": render(template, header, netlist, root)}
        for group in GROUPS:
            copy = os.path.join(folder, f"cells_{group}.spice")
            with open(copy, "w") as handle:
                handle.write(group_netlist(cells_text, group))
            decks[group] = render(template, header, copy, root)

        # run them, two at a time, each in its own folder
        report(f"running {len(decks)} decks, {MOST_JOBS} at a time")
        with concurrent.futures.ThreadPoolExecutor(max_workers=MOST_JOBS) as pool:
            futures = {name: pool.submit(run_deck, os.path.join(folder, name), text, report)
                       for name, text in decks.items()}
            logs = {name: future.result() for name, future in futures.items()}
        check_fallback(logs.values())
        values = {name: read_echoes(log, (FIGURE,))[FIGURE] for name, log in logs.items()}
    except (GroupError, ModelError, SearchError, OSError) as error:
        print(f"offset groups failed: {error}", file=sys.stderr)
        return 1

    # print the figures
    for group in GROUPS:
        print(f"{FIGURE}_{group} = {values[group]:.6g}")
    print(f"{FIGURE}_all = {values['all']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
