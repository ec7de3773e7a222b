# ======================================================================
# merge_fingers.py  parallel fingers of an extracted netlist as one device
# ======================================================================
"""In a capacitance-only extraction every finger of a transistor sees the
same nets, so fingers that share model, gate, bulk, the pair of drain and
source nets, and size are one device with m fingers. Junction areas and
perimeters are summed on each side and given per finger."""

import re
import sys
from collections import OrderedDict

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
AREAS = ("ad", "pd", "as", "ps")


class NetlistError(Exception):
    pass


def value(text):
    """A SPICE number with an optional scale suffix."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise NetlistError(f"not a number: {text}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def parse_mos(line):
    """(name, drain, gate, source, bulk, model, {param: text}) of a MOS line."""
    fields = line.split()
    if len(fields) < 6 or fields[5] not in MOS:
        return None
    params = OrderedDict()
    for item in fields[6:]:
        if "=" not in item:
            raise NetlistError(f"parameter without a value: {line}")
        key, text = item.split("=", 1)
        params[key.lower()] = text
    for key in AREAS + ("w", "l"):
        if key not in params:
            raise NetlistError(f"no {key} on: {line}")
    return fields[0], fields[1], fields[2], fields[3], fields[4], fields[5], params


def merge(lines):
    """Netlist lines with parallel MOS fingers merged."""
    if any(line.startswith("+") for line in lines):
        raise NetlistError("continuation lines are not expected in an extracted netlist")
    groups = OrderedDict()
    out = []
    for line in lines:
        device = parse_mos(line) if line[:1] in "Xx" else None
        if device is None:
            out.append(line)
            continue
        name, drain, gate, source, bulk, model, params = device
        if "m" in params:
            raise NetlistError(f"an extracted finger already carries m: {line}")
        first, second = sorted((drain, source))
        size = tuple((key, text) for key, text in params.items() if key not in AREAS)
        key = (model, gate, bulk, first, second, size)
        if key not in groups:
            groups[key] = {"name": name, "count": 0, "first": [0.0, 0.0], "second": [0.0, 0.0]}
            out.append(key)
        group = groups[key]
        group["count"] += 1
        near, far = ("first", "second") if drain == first else ("second", "first")
        group[near][0] += value(params["ad"])
        group[near][1] += value(params["pd"])
        group[far][0] += value(params["as"])
        group[far][1] += value(params["ps"])
    text = []
    for item in out:
        if isinstance(item, str):
            text.append(item)
            continue
        model, gate, bulk, first, second, size = item
        group = groups[item]
        count = group["count"]
        areas = (f"ad={group['first'][0] / count:.6g} pd={group['first'][1] / count:.6g} "
                 f"as={group['second'][0] / count:.6g} ps={group['second'][1] / count:.6g}")
        rest = " ".join(f"{key}={text}" for key, text in size)
        text.append(f"{group['name']} {first} {gate} {second} {bulk} {model} {areas} {rest} m={count}")
    return text


def main(source, target):
    try:
        with open(source) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise NetlistError(f"{source}: {error}") from error
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise NetlistError(f"{source}: no subcircuit")
    merged = merge(lines)
    with open(target, "w") as handle:
        handle.write("\n".join(merged) + "\n")
    before = sum(1 for line in lines if line[:1] in "Xx" and parse_mos(line))
    after = sum(1 for line in merged if line[:1] in "Xx" and parse_mos(line))
    print(f"{target}: {before} fingers merged into {after} devices")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: merge_fingers.py EXTRACTED MERGED")
    try:
        main(sys.argv[1], sys.argv[2])
    except NetlistError as error:
        sys.exit(f"merge_fingers: {error}")
