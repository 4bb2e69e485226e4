# ---------------------------------------------------------------------------
# test_resistors.py  Known-answer tests of the resistor length check
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import resistors                              # noqa: E402
from resistors import NetlistError            # noqa: E402

RES = "sky130_fd_pr__res_high_po_0p35"
SCHEMATIC = f""".subckt net A B MID VSS
XR1 A MID VSS {RES} l=513 $ upper
XR2 MID B VSS {RES} l=513
XR3 A MID VSS {RES} l=100
XM1 MID A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends net
"""


def extracted(segments=9, length=57.0, extra=""):
    """XR1 and XR2 as chains of segments, XR3 whole, a dummy on VSS."""
    lines = [".subckt net A B MID VSS"]
    for name, start, end in (("u", "A", "mid"), ("d", "MID", "b")):
        nodes = [start] + [f"{name}{k}" for k in range(1, segments)] + [end]
        for k in range(segments):
            lines.append(f"X{name}{k} {nodes[k]} {nodes[k + 1]} VSS {RES} l={length}")
            lines.append(f"C{name}{k} {nodes[k]} VSS 1e-15")
    lines += [f"X9 a mid VSS {RES} l=100", f"X10 VSS VSS VSS {RES} l=57",
              "X11 mid a VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15", extra, ".ends net"]
    return "\n".join(lines) + "\n"


def mismatches(schematic, layout):
    wanted = resistors.resistors(resistors.subcircuit(schematic, "net"))
    named = {net for a, b, *_ in wanted for net in (a, b)}
    missing, extra = resistors.compare(wanted, resistors.chains(resistors.subcircuit(layout, "net"), named))
    return len(missing) + len(extra)


def test_segment_chains_match_whole_resistors():
    assert mismatches(SCHEMATIC, extracted()) == 0


def test_chains_stop_at_named_nets():
    found = resistors.chains(resistors.subcircuit(extracted(), "net"), {"A", "B", "MID"})
    lengths = sorted(round(length) for ends, _, length, _ in found)
    assert lengths == [100, 513, 513]


@pytest.mark.parametrize("layout", [
    extracted(length=50.0),                                  # every segment short
    extracted(segments=8),                                   # one segment left out
    extracted(extra=f"X12 a b VSS {RES} l=20"),              # a resistor not in the schematic
])
def test_a_drawn_difference_is_found(layout):
    assert mismatches(SCHEMATIC, layout) >= 1


def test_a_schematic_typo_is_found():
    typo = SCHEMATIC.replace("l=513 $ upper", "l=153 $ upper")
    assert mismatches(typo, extracted()) == 2


def test_parallel_resistors_match_in_either_order():
    schematic = SCHEMATIC.replace("l=100", "l=513")
    layout = extracted().replace("X9 a mid VSS sky130_fd_pr__res_high_po_0p35 l=100",
                                 "X9 a mid VSS sky130_fd_pr__res_high_po_0p35 l=513")
    assert mismatches(schematic, layout) == 0


@pytest.mark.parametrize("text", [
    f".subckt net A B\nXR1 A B VSS {RES}\n.ends net\n",              # no length
    f".subckt net A B\nXR1 A B VSS {RES} l=long\n.ends net\n",       # not a number
    f".subckt other A B\nXR1 A B VSS {RES} l=5\n.ends other\n",      # no such cell
])
def test_garbled_netlist_fails(text):
    with pytest.raises(NetlistError):
        resistors.resistors(resistors.subcircuit(text, "net"))


def test_resistors_closed_on_themselves_fail():
    loop = f".subckt net A\nX1 n1 n2 VSS {RES} l=5\nX2 n2 n1 VSS {RES} l=5\n.ends net\n"
    with pytest.raises(NetlistError):
        resistors.chains(resistors.subcircuit(loop, "net"), {"A"})
