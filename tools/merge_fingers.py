"""Merge the fingers of each extracted transistor into one device, as its schematic draws it."""

import argparse
import re
import sys

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
PARAMETER = re.compile(r"^(\w+)=(\S+)$")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def number(text):
    if text[-1] in SCALE:
        return float(text[:-1]) * SCALE[text[-1]]
    return float(text)


def device(line):
    """(name, drain, gate, source, bulk, model, parameters) of a transistor line, or None."""
    fields = line.split()
    if len(fields) < 6 or fields[5] not in MOS or not fields[0].upper().startswith("X"):
        return None
    parameters = {}
    for field in fields[6:]:
        match = PARAMETER.match(field)
        if not match:
            raise ValueError(f"unreadable parameter {field!r} in: {line.strip()}")
        parameters[match[1]] = match[2]
    for name in ("w", "l"):
        if name not in parameters:
            raise ValueError(f"no {name} in: {line.strip()}")
    return fields[0], *fields[1:5], fields[5], parameters


def merge(lines):
    """The netlist with parallel fingers merged, and the counts of transistors before and after."""
    groups, order, out = {}, [], []
    for line in lines:
        found = device(line)
        if found is None:
            out.append(line)
            continue
        name, drain, gate, source, bulk, model, parameters = found
        # drain and source are interchangeable, so a finger drawn the other way round joins the same device
        key = (model, frozenset((drain, source)), gate, bulk, number(parameters["l"]))
        if key not in groups:
            groups[key] = []
            order.append(key)
            out.append(key)
        groups[key].append((drain, source, parameters))

    merged, index = [], 0
    for item in out:
        if not isinstance(item, tuple):
            merged.append(item)
            continue
        fingers = groups[item]
        drain, source, first = fingers[0]
        width, count = 0.0, 0
        area = {"ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
        for finger_drain, _, parameters in fingers:
            width += number(parameters["w"])
            count += int(parameters.get("ng", "1"))
            swap = finger_drain != drain
            for key in area:
                side = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[key] if swap else key
                area[key] += number(parameters.get(side, "0"))
        model, _, gate, bulk, length = item
        index += 1
        merged.append(f"XM{index} {drain} {gate} {source} {bulk} {model} w={width:.6g} l={length:.6g} ng={count}"
                      f" ad={area['ad']:.6g} as={area['as']:.6g} pd={area['pd']:.6g} ps={area['ps']:.6g}"
                      f" pre_layout={first.get('pre_layout', '0')}\n")
    before = sum(len(fingers) for fingers in groups.values())
    return merged, before, len(groups)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", help="netlist extracted by Magic")
    parser.add_argument("target", help="netlist to write")
    args = parser.parse_args(argv)

    with open(args.source) as handle:
        lines = handle.readlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        sys.exit(f"{args.source} holds no subcircuit")
    try:
        merged, before, after = merge(lines)
    except ValueError as error:
        sys.exit(f"{args.source}: {error}")
    if before == 0:
        sys.exit(f"{args.source} holds no transistor")
    with open(args.target, "w") as handle:
        handle.write(f"* fingers merged by tools/merge_fingers.py from {args.source}\n")
        handle.writelines(merged)
    print(f"{args.target}: {before} fingers merged into {after} transistors")


if __name__ == "__main__":
    main()
