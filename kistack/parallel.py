"""Merge the fingers of each multi-finger MOS device in an extracted netlist.

Magic extracts every finger of a drawn device as a transistor of its own,
so a stack device of 68 fingers costs 68 model evaluations at every time
step. Fingers in parallel (the same gate, bulk, model and length, and the
same pair of source and drain nets) are one device of the kit with their
widths added and ng the number of fingers. The junction areas and
perimeters, which Magic gives per finger, are added too, each to the side
of the merged device that it lies on.

usage: python3 -m kistack.parallel NETLIST   (rewritten in place)
"""
import re
import sys

MOS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
SIDES = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class ParallelError(Exception):
    pass


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise ParallelError(f"cannot read the value {text}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def is_mos(words):
    return len(words) > 5 and words[0].lower().startswith("x") and words[5] in MOS


def parse(line):
    words = line.split()
    positional = [word for word in words if "=" not in word]
    if len(positional) != 6:
        raise ParallelError(f"a MOS line needs four nets: {line}")
    name, drain, gate, source, bulk, model = positional
    parameters = dict(word.split("=", 1) for word in words if "=" in word)
    return name, drain, gate, source, bulk, model, parameters


def merge(lines):
    """Return the lines with each group of parallel fingers as one device,
    placed where the group's first finger stood."""
    groups, result = {}, []
    subcircuit = None
    for line in lines:
        words = line.split()
        if words and words[0].lower() in (".subckt", ".ends"):
            subcircuit = words[1] if words[0].lower() == ".subckt" and len(words) > 1 else None
        if not is_mos(words):
            result.append(line)
            continue
        name, drain, gate, source, bulk, model, parameters = parse(line)
        if "w" not in parameters or "l" not in parameters:
            raise ParallelError(f"a MOS line needs w and l: {line}")
        key = (subcircuit, model, gate, bulk, parameters["l"], frozenset((drain, source)))
        if key not in groups:
            groups[key] = {"name": name, "nets": (drain, gate, source, bulk), "model": model,
                           "l": parameters["l"], "w": 0.0, "ng": 0,
                           "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
            result.append(key)
        group = groups[key]
        swapped = drain != group["nets"][0]
        group["w"] += value(parameters["w"])
        group["ng"] += int(parameters.get("ng", "1"))
        for side in SIDES:
            if side in parameters:
                group[SIDES[side] if swapped else side] += value(parameters[side])
    return [written(groups[item]) if isinstance(item, tuple) else item for item in result]


def written(group):
    drain, gate, source, bulk = group["nets"]
    return (f"{group['name']} {drain} {gate} {source} {bulk} {group['model']} "
            f"w={group['w'] * 1e6:.6g}u l={group['l']} ng={group['ng']} "
            f"ad={group['ad'] * 1e12:.6g}p as={group['as'] * 1e12:.6g}p "
            f"pd={group['pd'] * 1e6:.6g}u ps={group['ps'] * 1e6:.6g}u")


def main(arguments):
    if len(arguments) != 1:
        print("usage: python3 -m kistack.parallel NETLIST", file=sys.stderr)
        return 2
    path = arguments[0]
    try:
        with open(path) as file:
            lines = file.read().split("\n")
        merged = merge(lines)
    except (OSError, ParallelError) as error:
        print(f"kistack.parallel: {path}: {error}", file=sys.stderr)
        return 1
    with open(path, "w") as file:
        file.write("\n".join(merged))
    before = sum(1 for line in lines if is_mos(line.split()))
    after = sum(1 for line in merged if is_mos(line.split()))
    print(f"kistack.parallel: {path}: {before} fingers merged into {after} MOS devices")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
