#!/usr/bin/env python3
# kiezo supply current by block

import concurrent.futures
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
from supply import (DECKS, ECHOES, SupplyError, check_refresh, check_same_refresh, check_working,  # noqa: E402
                    figures, read_echoes, run_deck, unit_window)
from trip_static import SearchError, render, signoff_environment  # noqa: E402

ANALOG_NETLIST = "netlist/kiezo_analog.spice"
CORE_NETLIST = "netlist/kiezo_core.spice"
SUPPLIES = ("VDDA", "VDDD")

# block of each instance that touches a supply, by instance name
ANALOG_BLOCKS = (
    (r"XBIAS", "bias"),
    (r"XD\w+|XTRIP", "drivers"),
    (r"XS2\w|XS3\w|XCC\w", "switches"),
    (r"XCMP", "comparator"),
)
CORE_BLOCKS = (
    (r"XA1", "a1"),
    (r"XA2", "a2"),
    (r"XS1\w+|XCH\w", "switches"),
)
BLOCKS = ("a1", "a2", "comparator", "bias", "switches", "drivers")

# decks run at a time
CORES = 2

# largest gap between the blocks' sum and the deck's own supplies
SUM_TOLERANCE_UA = 0.01


def subckt_text(text, name):
    """The lines of one .subckt block, from .subckt to .ends."""
    match = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*$", text, re.M | re.S | re.I)
    if not match:
        raise SupplyError(f"no subcircuit {name}")
    return match.group(0)


def remove_subckt(body, name):
    """The body without the inlined .subckt block of one cell."""
    return body.replace(subckt_text(body, name), f"* {name} split below", 1)


def block_of(instance, table):
    """The block that an instance belongs to, or None."""
    for pattern, block in table:
        if re.fullmatch(pattern, instance):
            return block
    return None


def split_subckt(text, name, table, children=None):
    """A copy of a subcircuit whose supply pins go to one net per block and supply.

    The copy is named NAME_split and takes the nets it adds as extra ports, in
    the order returned. children maps an instance's subcircuit, already split,
    to its extra ports, which the instance passes on unchanged."""
    children = children or {}
    lines = subckt_text(text, name).splitlines()
    if len(lines) > 1 and lines[1].startswith("+"):
        raise SupplyError(f"{name}: the .subckt line goes on, which the split does not read")
    header = lines[0].split()
    added = []
    body = []
    for line in lines[1:-1]:
        words = line.split()
        if not words or words[0].startswith("*") or words[0].startswith("+"):
            body.append(line)
            continue
        instance = words[0]
        model = next((word for word in reversed(words) if "=" not in word), "")
        if model in children:
            extra = children[model]
            body.append(" ".join(words[:-1] + extra + [f"{model}_split"]))
            added.extend(net for net in extra if net not in added)
            continue
        if not any(word in SUPPLIES for word in words[1:]):
            body.append(line)
            continue
        block = block_of(instance, table)
        if block is None:
            raise SupplyError(f"{name}: {instance} is on a supply but in no block")
        renamed = []
        for word in words:
            if word in SUPPLIES:
                word = f"{word}_{block}"
                if word not in added:
                    added.append(word)
            renamed.append(word)
        body.append(" ".join(renamed))
    header[1] = f"{name}_split"
    return "\n".join([" ".join(header + added)] + body + [f".ends {name}_split"]), added


def split_netlist(analog_text, core_text):
    """kiezo_analog_split and kiezo_core_split, and the extra ports of kiezo_analog_split."""
    core, core_ports = split_subckt(core_text, "kiezo_core", CORE_BLOCKS)
    analog, analog_ports = split_subckt(analog_text, "kiezo_analog", ANALOG_BLOCKS, {"kiezo_core": core_ports})
    return analog + "\n\n" + core, analog_ports


def split_deck(body, analog_text, core_text):
    """The analog deck's body with kiezo_analog split into blocks, each fed through a 0 V source."""
    netlist, ports = split_netlist(analog_text, core_text)
    pattern = re.compile(r"^(XANA\s.*?)\s+kiezo_analog\s*$", re.M)
    if len(pattern.findall(body)) != 1:
        raise SupplyError("the analog deck has no single XANA instance of kiezo_analog")
    sources = []
    probes = []
    for port in ports:
        supply, block = port.split("_", 1)
        source = f"V{supply}_{block}".upper()
        sources.append(f"{source} {supply.lower()} {port.lower()} 0")
        probes.append((source, block, supply))
    body = pattern.sub(lambda match: f"{match.group(1)} {' '.join(port.lower() for port in ports)} "
                                     f"kiezo_analog_split\n" + "\n".join(sources), body)

    # measure each source over the same refresh as the supplies
    measures = [f"save {' '.join(f'i({source})' for source, _, _ in probes)}"]
    control, _, _ = body.partition(".endc")
    if "let period_end" not in control:
        raise SupplyError("the analog deck sets no period_end")
    readings = []
    for source, block, supply in probes:
        name = f"{block}_{supply.lower()}"
        readings += [f"meas tran {name}_mean avg i({source}) from=$&period_start to=$&period_end",
                     f"let {name}_ua = {name}_mean * 1e6",
                     f'echo "{name}_ua = $&{name}_ua"']
    body = re.sub(r"^(tran\s)", "\n".join(measures) + r"\n\1", body, count=1, flags=re.M)
    body = body.replace(".endc", "\n".join(readings) + "\n.endc", 1)
    return netlist + "\n\n" + body, probes


def block_figures(values, probes):
    """Current of each block in uA, summed over its supplies."""
    result = {block: 0.0 for block in BLOCKS}
    for _, block, supply in probes:
        if block not in result:
            raise SupplyError(f"unknown block {block}")
        result[block] += values[f"{block}_{supply.lower()}_ua"]
    return result


def check_sum(blocks, values):
    """Refuse a split whose blocks do not add up to the deck's own supply currents."""
    total = values["vdda_ua"] + values["vddd_ua"]
    gap = sum(blocks.values()) - total
    if abs(gap) > SUM_TOLERANCE_UA:
        raise SupplyError(f"the blocks sum to {sum(blocks.values()):.4f} uA, {gap:+.4f} uA from the supplies' "
                          f"{total:.4f} uA")


def main():
    def report(text):
        print(text, flush=True)

    try:
        # read the corner and files from signoff
        folder, header, netlist, corner = signoff_environment()
        root = os.getcwd()
        report(f"supply split at {corner}")
        unit_window(corner)
        with open(ANALOG_NETLIST) as handle:
            analog_text = handle.read()
        with open(CORE_NETLIST) as handle:
            core_text = handle.read()

        # write the split deck next to the supply bench's two decks
        decks = {}
        for name, path in DECKS.items():
            with open(path) as handle:
                decks[name] = render(handle.read(), header, netlist, root)
        with open(DECKS["analog"]) as handle:
            template = handle.read()
        probes = []

        def edit(body):
            text, found = split_deck(remove_subckt(body, "kiezo_analog"), analog_text, core_text)
            probes.extend(found)
            return text

        decks["split"] = render(template.replace("kiezo supply, analog part", "kiezo supply, analog part by block", 1),
                                header, netlist, root, edit)
        for name in decks:
            stale = os.path.join(folder, name, "run.log")
            if os.path.exists(stale):
                os.remove(stale)

        # run the sequencer deck on one core and the two analog decks in turn on another
        spiceinit = os.path.join(os.path.dirname(folder), ".spiceinit")
        report(f"running {len(decks)} decks, {CORES} at a time")
        with concurrent.futures.ThreadPoolExecutor(max_workers=CORES) as pool:
            futures = {}
            for name in ("logic", "split", "analog"):
                text = decks[name]
                run_folder = os.path.join(folder, name)
                os.makedirs(run_folder, exist_ok=True)
                if os.path.isfile(spiceinit):
                    with open(spiceinit) as source, open(os.path.join(run_folder, ".spiceinit"), "w") as target:
                        target.write(source.read())
                futures[name] = pool.submit(run_deck, run_folder, text)
            failures = [f"{name}: {futures[name].exception()}" for name in decks
                        if futures[name].exception() is not None]
        if failures:
            raise SupplyError("; ".join(failures))
        for name in decks:
            report(f"{name} deck done in {futures[name].result()[1]:.1f} s of one core")

        # read and check the three runs
        split_keys = ECHOES["analog"] + tuple(f"{block}_{supply.lower()}_ua" for _, block, supply in probes)
        values = {name: read_echoes(futures[name].result()[0], ECHOES[name]) for name in DECKS}
        values["split"] = read_echoes(futures["split"].result()[0], split_keys)
        for name in decks:
            check_refresh(name, values[name])
        check_same_refresh(values["split"], values["logic"])
        check_same_refresh(values["analog"], values["logic"])
        for name in ("analog", "split"):
            problems = check_working(values[name], corner)
            if problems:
                raise SupplyError(f"{name}: the circuit is not working: " + "; ".join(problems))
        blocks = block_figures(values["split"], probes)
        check_sum(blocks, values["split"])
        whole = figures(values["analog"], values["logic"])
    except (SupplyError, SearchError, OSError) as error:
        print(f"supply split failed: {error}", file=sys.stderr)
        return 1

    # print one figure per block, and the totals of both views
    for block in BLOCKS:
        print(f"{block}_ua = {blocks[block]:.4f}")
    print(f"sequencer_ua = {whole['logic_ua']:.4f}")
    print(f"sum_ua = {sum(blocks.values()) + whole['logic_ua']:.4f}")
    print(f"analog_extracted_ua = {whole['analog_ua']:.4f}")
    print(f"idd_extracted_ua = {whole['idd_ua']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
