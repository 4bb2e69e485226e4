#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# merge_fingers.py  Parallel fingers of an extracted netlist as one device
# ---------------------------------------------------------------------------
"""Usage: merge_fingers.py EXTRACTED OUT

Magic extracts every finger of a wide switch as a device of its own, and
2,000 BSIM4 instances double the converter's run time. Fingers with the
same model, length, gate, bulk and pair of source and drain nets become one
device of summed width and nf, as the schematic has them, with each
junction's area and perimeter summed on its own net. Devices and capacitors
whose terminals all sit on one net are left out. Every other line is kept as
it is.
"""
import re
import sys
from pathlib import Path

MOSFET = re.compile(r"sky130_fd_pr__[np]fet_\w+", re.I)
DEVICE = re.compile(r"sky130_fd_pr__\w+", re.I)


class NetlistError(Exception):
    pass


def logical_lines(text):
    """Lines with their '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation line before any element")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parameters(words):
    values = {}
    for word in words:
        if "=" not in word:
            raise NetlistError(f"parameter without a value: {word}")
        key, value = word.split("=", 1)
        try:
            values[key.lower()] = float(value)
        except ValueError as error:
            raise NetlistError(f"parameter {word} is not a number") from error
    return values


def shorted(words):
    """True for a kit device or a capacitor whose terminals all sit on one net."""
    if words[0][:1].upper() == "C" and len(words) >= 4:
        return words[1] == words[2]
    if words[0][:1].upper() not in "XM":
        return False
    for index, word in enumerate(words[1:], 1):
        if DEVICE.fullmatch(word):
            pins = words[1:index]
            return len(pins) >= 2 and len(set(pins)) == 1
    return False


def merge(text):
    out, groups, order = [], {}, []
    for line in logical_lines(text):
        words = line.split()
        if words and shorted(words):
            continue
        is_mos = (len(words) >= 6 and words[0][:1].upper() in "XM"
                  and MOSFET.fullmatch(words[5]) is not None)
        if not is_mos:
            if words[:1] and words[0].lower() == ".ends":
                out += [device_line(groups[key]) for key in order]
                groups, order = {}, []
            out.append(line)
            continue

        name, drain, gate, source, bulk, model = words[:6]
        values = parameters(words[6:])
        for needed in ("w", "l"):
            if needed not in values:
                raise NetlistError(f"{name}: no {needed}")
        key = (model.lower(), round(values["l"], 6), gate, bulk, frozenset((drain, source)))
        if key not in groups:
            groups[key] = {"name": name, "pins": (drain, gate, source, bulk), "model": model,
                           "l": values["l"], "nf": 0, "w": 0.0, "area": {}, "perimeter": {}}
            order.append(key)
        group = groups[key]
        group["nf"] += int(values.get("nf", 1))
        group["w"] += values["w"]

        # junctions stay with their own net, whichever end a finger calls drain
        for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            group["area"][net] = group["area"].get(net, 0.0) + values.get(area, 0.0)
            group["perimeter"][net] = group["perimeter"].get(net, 0.0) + values.get(perimeter, 0.0)
    if order:
        raise NetlistError("devices after the last .ends")
    return "\n".join(out) + "\n"


def device_line(group):
    drain, gate, source, bulk = group["pins"]
    area, perimeter = group["area"], group["perimeter"]
    # A device with both ends on one net carries all its junction on the drain.
    other = 0.0 if source == drain else None
    sizes = {"w": group["w"],
             "ad": area[drain], "as": area[source] if other is None else other,
             "pd": perimeter[drain], "ps": perimeter[source] if other is None else other}
    text = " ".join(f"{k}={v:.6g}" for k, v in sizes.items())
    return (f"{group['name']} {drain} {gate} {source} {bulk} {group['model']} "
            f"l={group['l']:.6g} nf={group['nf']} {text}")


def main(source, target):
    text = Path(source).read_text()
    if ".subckt" not in text.lower():
        raise NetlistError(f"{source}: no subcircuit")
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    Path(target).write_text(f"* {Path(source).name} with parallel fingers merged by "
                            f"flow/merge_fingers.py\n" + merge(text))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    try:
        main(*sys.argv[1:])
    except NetlistError as error:
        sys.exit(f"merge_fingers: {error}")
