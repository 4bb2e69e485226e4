#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# kit_cells.py  Library of the controller's kit cells, extracted from layout
# ---------------------------------------------------------------------------
"""Usage: kit_cells.py NETLIST OUT [CELL ...]

The kit's SPICE netlists of its standard cells give no transistor a junction
area or perimeter and hold none of the cells' wiring. This writes every kit
cell that NETLIST uses, and each further CELL, as Magic extracts it from the
kit's GDS with capacitance only (flow/extract_cells.tcl), with its ports in
the order of the kit's SPICE netlist, so that the gate netlist's instances
connect as before. OUT is a generated file and says so.
"""
import os
import re
import subprocess
import sys
import shutil
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT_SPICE = KIT / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
MAGICRC = KIT / "sky130A/libs.tech/magic/sky130A.magicrc"
CELL = re.compile(r"\bsky130_fd_sc_hd__\w+", re.I)
SUBCKT = re.compile(r"^\.subckt\s+(\S+)\s+(.*)$", re.I | re.M)


class CellError(Exception):
    pass


def kit_ports(text):
    """Port list of every subcircuit in the kit's SPICE netlists, by cell."""
    return {name.lower(): ports.split() for name, ports in SUBCKT.findall(text)}


def subcircuits(text):
    """Element lines of every subcircuit, '+' continuations joined, by cell."""
    cells, cell = {}, None
    for line in text.replace("\n+", " ").splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            cell = words[1].lower()
            cells[cell] = []
        elif words[0].lower() == ".ends":
            cell = None
        elif cell is not None and not words[0].startswith("*"):
            cells[cell].append(words)
    return cells


def widths(lines):
    """Summed channel width of the n- and p-channel devices, in um."""
    total = {"n": 0.0, "p": 0.0}
    for words in lines:
        model = next((word for word in words if re.match(r"sky130_fd_pr__\w*fet", word)), None)
        if not words[0].upper().startswith("X") or model is None:
            continue
        width = next(word[2:] for word in words if word.lower().startswith("w="))
        # the kit's netlists give widths as 420000u, Magic as 0.42
        value = float(width[:-1]) * 1e-6 if width.endswith("u") else float(width)
        total["p" if "pfet" in model else "n"] += value
    return total


def reorder(text, cell, ports):
    """Magic's subcircuit of one cell, its ports put in the given order.

    Magic writes the capacitors in an order, and with their terminals in an
    order, that change from run to run, which moves the simulated figures in
    their sixth digit. They are written sorted by terminal pair and numbered
    afresh, and those of no value are left out.
    """
    match = SUBCKT.search(text)
    if not match or match.group(1).lower() != cell.lower():
        raise CellError(f"{cell}: no subcircuit of that name in Magic's netlist")
    extracted = match.group(2).split()
    if sorted(extracted) != sorted(ports):
        raise CellError(f"{cell}: extracted ports {extracted} differ from the kit's {ports}")
    body = text[match.end():]
    end = re.search(r"^\.ends\b", body, re.I | re.M)
    if not end:
        raise CellError(f"{cell}: no .ends")
    devices, capacitors = [], []
    for line in body[:end.start()].splitlines():
        words = line.split()
        if not words:
            continue
        if not line.upper().startswith("C"):
            devices.append(line)
        elif len(words) != 4:
            raise CellError(f"{cell}: cannot read capacitor {line!r}")
        elif words[3] != "0":
            capacitors.append((*sorted(words[1:3]), words[3]))
    if not any(line.upper().startswith("X") for line in devices):
        raise CellError(f"{cell}: no device extracted")
    capacitors = [f"C{index} {a} {b} {value}" for index, (a, b, value) in enumerate(sorted(capacitors))]
    return "\n".join([f".subckt {cell} {' '.join(ports)}", *devices, *capacitors, ".ends"]) + "\n"


def extract(cells, folder):
    """Magic's netlist of each cell, as text by cell."""
    env = dict(os.environ, CELLS=" ".join(cells))
    result = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC),
         str(ROOT / "flow/extract_cells.tcl")],
        cwd=folder, env=env, stdin=subprocess.DEVNULL,
        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (Path(folder) / "extract.log").write_text(result.stdout)
    done = set(re.findall(r"^extract_cells: (\S+) done$", result.stdout, re.M))
    missing = [cell for cell in cells if cell not in done]
    if result.returncode != 0 or missing:
        raise CellError(f"Magic extracted none of {missing}, see {folder}/extract.log")
    return {cell: (Path(folder) / f"{cell}.spice").read_text() for cell in cells}


def main(argv):
    if len(argv) < 3:
        sys.exit(__doc__)
    netlist, out, extra = Path(argv[1]), Path(argv[2]), argv[3:]
    cells = sorted({name.lower() for name in CELL.findall(netlist.read_text())} |
                   {name.lower() for name in extra})
    kit_text = KIT_SPICE.read_text()
    ports = kit_ports(kit_text)
    unknown = [cell for cell in cells if cell not in ports]
    if unknown:
        raise CellError(f"not in the kit's SPICE netlists: {unknown}")
    folder = out.parent / "extract"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    texts = extract(cells, folder)
    body = [reorder(texts[cell], cell, ports[cell]) for cell in cells]

    # the extracted cells hold the kit's transistors, fingered as they may be
    kit = subcircuits(kit_text)
    extracted = subcircuits("".join(body))
    for cell in cells:
        drawn, listed = widths(extracted[cell]), widths(kit[cell])
        if any(abs(drawn[kind] - listed[kind]) > 1e-3 for kind in drawn):
            raise CellError(f"{cell}: extracted widths {drawn} um differ from the kit's {listed} um")
    header = [
        "* Generated by flow/kit_cells.py from the kit's GDS of sky130_fd_sc_hd;",
        "* do not edit. Magic's extraction, capacitance only: junction areas and",
        "* perimeters on every device, the cells' own wiring as capacitors.",
        f"* Cells of {netlist.name}" + (f" and {', '.join(extra)}" if extra else ""),
    ]
    out.write_text("\n".join(header) + "\n\n" + "\n".join(body))
    print(f"kit_cells: {len(cells)} cells written to {out}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except CellError as error:
        sys.exit(f"kit_cells: {error}")
