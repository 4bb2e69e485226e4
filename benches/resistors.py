#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# resistors.py  Drawn resistor lengths against the schematic
# ---------------------------------------------------------------------------
"""Usage: resistors.py CELL [CELL ...]

LVS does not compare resistor bodies, so a length typed wrong in a
schematic, or drawn wrong, passes it. Each kit resistor of the schematic
must appear in the extracted netlist as a chain of segments of the same
model between the same two nets, whose lengths add up to its own within 1%.
Dummies with both ends on one net are left out.
"""
import os
import re
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RESISTOR = re.compile(r"sky130_fd_pr__res_\w+", re.I)
TOLERANCE = 0.01


class NetlistError(Exception):
    pass


def subcircuit(text, cell):
    """Elements of one subcircuit as word lists, continuations joined."""
    lines, inside = [], False
    for line in text.splitlines():
        line = line.split("$")[0]
        if line.startswith("+") and inside and lines:
            lines[-1] += line[1:].split()
            continue
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell.lower()
            continue
        if words[0].lower() == ".ends":
            if inside:
                return lines
            continue
        if inside and not words[0].startswith("*"):
            lines.append(words)
    raise NetlistError(f"no subcircuit {cell}")


def resistors(elements):
    """(first net, second net, model, length, width) of every kit resistor."""
    found = []
    for words in elements:
        models = [i for i, word in enumerate(words) if RESISTOR.fullmatch(word)]
        if not models:
            continue
        index = models[0]
        if index < 3:
            raise NetlistError(f"{words[0]}: a resistor needs two terminals and a body")
        values = {}
        for word in words[index + 1:]:
            key, _, value = word.partition("=")
            try:
                values[key.lower()] = float(value)
            except ValueError:
                raise NetlistError(f"{words[0]}: {word} is not a number") from None
        if "l" not in values:
            raise NetlistError(f"{words[0]}: no length")
        found.append((words[1], words[2], words[index].lower(), values["l"], values.get("w")))
    return found


def chains(elements, named=()):
    """Series chains of extracted resistors, joined across nets that touch
    nothing but two resistor ends and are not among the named nets, as
    (ends, model, length, width). Net names are compared in lower case."""
    named = {net.lower() for net in named}
    pieces = [(a.lower(), b.lower(), *rest) for a, b, *rest in resistors(elements)]
    touches = defaultdict(int)
    for words in elements:
        if words[0][:1].upper() == "C":
            continue
        models = [i for i, word in enumerate(words) if word.lower().startswith("sky130_")]
        pins = words[1:models[0]] if models else words[1:-1]
        if models and RESISTOR.fullmatch(words[models[0]]):
            pins = pins[:2]
        for pin in pins:
            touches[pin.lower()] += 1
    by_net = defaultdict(list)
    for number, (a, b, *_rest) in enumerate(pieces):
        by_net[a].append(number)
        by_net[b].append(number)

    def inner(net):
        return touches[net] == 2 and len(by_net[net]) == 2 and net not in named

    used, found = set(), []
    for start, piece in enumerate(pieces):
        if start in used:
            continue
        if not inner(piece[0]):
            first = piece[0]
        elif not inner(piece[1]):
            first = piece[1]
        else:
            continue
        net, number = first, start
        length, model, width = 0.0, piece[2], piece[4]
        while True:
            used.add(number)
            a, b, this_model, this_length, this_width = pieces[number]
            if this_model != model or this_width != width:
                raise NetlistError(f"the chain from {first} mixes resistor models or widths")
            length += this_length
            net = b if a == net else a
            if not inner(net):
                break
            number = [n for n in by_net[net] if n != number][0]
        # a dummy with both ends on one net is left out, as LVS leaves it out
        if net != first:
            found.append((frozenset((first, net)), model, length, width))
    if len(used) != len(pieces):
        raise NetlistError("resistors closed on themselves with no end")
    return found


def compare(schematic, extracted):
    """Schematic resistors with no matching chain, and chains left over."""
    left = list(extracted)
    missing = []
    for a, b, model, length, width in schematic:
        match = [c for c in left if c[0] == frozenset((a.lower(), b.lower()))
                 and c[1].startswith(model) and abs(c[2] - length) <= TOLERANCE * length
                 and (width is None or c[3] is None or abs(c[3] - width) <= TOLERANCE * width)]
        if match:
            left.remove(match[0])
        else:
            missing.append((a, b, model, length))
    return missing, left


def main(cells):
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        sys.exit("resistors: SIGNOFF_NETLIST is not set")
    text = Path(netlist).read_text()
    mismatches = 0
    for cell in cells:
        schematic = resistors(subcircuit((ROOT / f"circuits/{cell}.spice").read_text(), cell))
        named = {net for a, b, *_ in schematic for net in (a, b)}
        missing, extra = compare(schematic, chains(subcircuit(text, cell), named))
        for a, b, model, length in missing:
            print(f"* {cell}: {model} of {length:g} um from {a} to {b} is not drawn")
        for ends, model, length, _ in extra:
            print(f"* {cell}: {model} chain of {length:g} um at {' '.join(sorted(ends))} "
                  f"is not in the schematic")
        print(f"* {cell}: {len(schematic)} resistors, {len(missing) + len(extra)} mismatches")
        mismatches += len(missing) + len(extra)
    print(f"mismatches = {mismatches}")


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit(__doc__)
    try:
        main(sys.argv[1:])
    except (NetlistError, OSError) as error:
        sys.exit(f"resistors: {error}")
