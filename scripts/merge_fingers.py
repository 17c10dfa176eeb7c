#!/usr/bin/env python3
# =============================================================================
# merge_fingers.py                 Parallel MOS fingers of an extraction merged
# =============================================================================
"""Merge the parallel fingers of a flat extracted netlist into instances with m.

Fingers merge when they share model, gate, bulk, width, length and the pair of
source and drain nets, in either order. Each merged instance takes the mean of
its fingers' junction areas and perimeters on each of its two nets, so that m
times them gives the sum that the fingers had there. Every other line is kept.

Magic writes the parasitic capacitors in an order that changes from one
extraction of the same GDS to the next, and ngspice's time steps follow the
order of the elements, so a changing order made a stall in a transient come
and go between two builds of one commit. The capacitors are written sorted by
their pair of nets and value, and numbered in that order.

Every MOS instance gets pre_layout=0: the kit's model otherwise adds its own
estimate of the fringe and overlap capacitance, which the extraction already
holds.
"""

import re
import sys

SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
JUNCTION = ("ad", "as", "pd", "ps")
MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * SCALE[match.group(2)]


def parse_mos(line):
    """(name, drain, gate, source, bulk, model, parameters) or None."""
    fields = line.split()
    if len(fields) < 6 or fields[0][:1] not in "Xx" or fields[5] not in MOS_MODELS:
        return None
    parameters = {}
    for item in fields[6:]:
        key, _, value = item.partition("=")
        if not value:
            raise ValueError(f"unparsed parameter {item!r} in: {line}")
        parameters[key.lower()] = value
    for key in ("w", "l") + JUNCTION:
        if key not in parameters:
            raise ValueError(f"no {key} in: {line}")
    return fields[0], fields[1], fields[2], fields[3], fields[4], fields[5], parameters


def merge(lines):
    """The netlist's lines with parallel fingers merged, the finger count and
    the device count."""
    groups = {}
    output = []
    fingers = 0
    for line in lines:
        mos = parse_mos(line)
        if mos is None:
            output.append(line)
            continue
        name, drain, gate, source, bulk, model, parameters = mos
        count = int(number(parameters.get("m", "1")))
        fingers += count
        first, second = sorted((drain, source))
        others = tuple(sorted((k, v) for k, v in parameters.items() if k not in JUNCTION + ("m",)))
        key = (model, gate, bulk, first, second, others)
        if key not in groups:
            groups[key] = {"name": name, "count": 0, "index": len(output),
                           "area": {first: 0.0, second: 0.0}, "perimeter": {first: 0.0, second: 0.0}}
            output.append(None)
        group = groups[key]
        group["count"] += count
        group["area"][drain] += number(parameters["ad"]) * count
        group["perimeter"][drain] += number(parameters["pd"]) * count
        group["area"][source] += number(parameters["as"]) * count
        group["perimeter"][source] += number(parameters["ps"]) * count

    for (model, gate, bulk, first, second, others), group in groups.items():
        count = group["count"]
        # on a finger with drain and source on one net, that net holds both
        split = 2 if first == second else 1
        area = {net: value / count / split for net, value in group["area"].items()}
        perimeter = {net: value / count / split for net, value in group["perimeter"].items()}
        words = [group["name"], first, gate, second, bulk, model]
        words += [f"{key}={value}" for key, value in others if key != "pre_layout"]
        words += [f"ad={area[first]:.6g}", f"as={area[second]:.6g}",
                  f"pd={perimeter[first]:.6g}", f"ps={perimeter[second]:.6g}", f"m={count}",
                  "pre_layout=0"]
        output[group["index"]] = " ".join(words)
    return output, fingers, len(groups)


def parse_capacitor(line):
    """(nets sorted, value, its text, rest) of a two-terminal capacitor line, or None."""
    fields = line.split()
    if not fields or fields[0][:1] not in "Cc":
        return None
    if len(fields) < 4:
        raise ValueError(f"unparsed capacitor: {line}")
    first, second = sorted(fields[1:3])
    return first, second, number(fields[3]), fields[3], " ".join(fields[4:])


def sort_capacitors(lines):
    """The lines with the capacitors sorted and renumbered C0, C1, ... in the
    places that the capacitors held."""
    parsed = [(k, parse_capacitor(line)) for k, line in enumerate(lines)]
    places = [k for k, capacitor in parsed if capacitor is not None]
    capacitors = sorted(capacitor for _, capacitor in parsed if capacitor is not None)
    output = list(lines)
    for index, (place, (first, second, _, text, rest)) in enumerate(zip(places, capacitors)):
        output[place] = " ".join(word for word in (f"C{index}", first, second, text, rest) if word)
    return output


def main(arguments):
    if len(arguments) != 3:
        print("usage: merge_fingers.py EXTRACTED.spice PORTS_FROM.spice OUT.spice", file=sys.stderr)
        return 2
    source, ports_from, target = arguments
    try:
        lines = open(source).read().splitlines()
        header = [line for line in open(ports_from) if line.lower().startswith(".subckt ")]
    except OSError as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    if not header:
        print(f"merge_fingers: no .subckt line in {ports_from}", file=sys.stderr)
        return 1
    cell = header[0].split()[1]
    # Magic writes the top cell's labels as nets, not ports
    tops = [k for k, line in enumerate(lines) if line.lower().split()[:1] == [".subckt"]]
    if len(tops) != 1:
        print(f"merge_fingers: expected one .subckt in {source}, found {len(tops)}", file=sys.stderr)
        return 1
    try:
        merged, fingers, devices = merge(lines)
        merged = sort_capacitors(merged)
    except ValueError as error:
        print(f"merge_fingers: {source}: {error}", file=sys.stderr)
        return 1
    if devices == 0:
        print(f"merge_fingers: no MOS device in {source}", file=sys.stderr)
        return 1
    merged[tops[0]] = header[0].rstrip("\n")
    with open(target, "w") as handle:
        handle.write(f"* {cell}, extracted by Magic, parallel fingers merged by scripts/merge_fingers.py\n")
        handle.write("\n".join(merged) + "\n")
    print(f"merge_fingers: {fingers} fingers into {devices} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
