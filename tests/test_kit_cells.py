# ---------------------------------------------------------------------------
# test_kit_cells.py  Known-answer tests of the extracted cell library
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "flow"))
import kit_cells                              # noqa: E402
from kit_cells import CellError               # noqa: E402

MAGIC = """* NGSPICE file created from sky130_fd_sc_hd__inv_1.ext - technology: sky130A

.subckt sky130_fd_sc_hd__inv_1 VPB VNB VGND VPWR A Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15
C0 VPWR VPB 0.06649f
C1 A VNB 0
.ends
"""
PORTS = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]


def test_ports_take_the_kit_order_and_empty_capacitors_go():
    text = kit_cells.reorder(MAGIC, "sky130_fd_sc_hd__inv_1", PORTS)
    lines = text.splitlines()
    assert lines[0] == ".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y"
    assert "C0 VPB VPWR 0.06649f" in lines
    assert not any(line.startswith("C1") for line in lines)
    assert lines[-1] == ".ends"


def test_other_ports_are_refused():
    with pytest.raises(CellError, match="differ"):
        kit_cells.reorder(MAGIC, "sky130_fd_sc_hd__inv_1", PORTS[:-1] + ["X"])
    with pytest.raises(CellError, match="no subcircuit"):
        kit_cells.reorder(MAGIC, "sky130_fd_sc_hd__inv_2", PORTS)


def test_widths_read_both_notations():
    kit = kit_cells.subcircuits(
        ".subckt inv A Y\nX0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n"
        "X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt\n+ w=1e+06u l=150000u\n.ends\n")
    magic = kit_cells.subcircuits(MAGIC)
    assert kit_cells.widths(kit["inv"]) == pytest.approx({"n": 0.65, "p": 1.0})
    assert kit_cells.widths(magic["sky130_fd_sc_hd__inv_1"]) == pytest.approx({"n": 0.65, "p": 1.0})


def test_capacitors_come_out_in_one_order_whatever_magic_gives():
    swapped = MAGIC.replace("C0 VPWR VPB 0.06649f\nC1 A VNB 0\n",
                            "C7 A VNB 0\nC3 Y A 0.01f\nC5 VPB VPWR 0.06649f\n")
    again = MAGIC.replace("C0 VPWR VPB 0.06649f\nC1 A VNB 0\n",
                          "C0 VPWR VPB 0.06649f\nC1 A Y 0.01f\n")
    first = kit_cells.reorder(swapped, "sky130_fd_sc_hd__inv_1", PORTS)
    assert first == kit_cells.reorder(again, "sky130_fd_sc_hd__inv_1", PORTS)
    assert first.splitlines()[-3:] == ["C0 A Y 0.01f", "C1 VPB VPWR 0.06649f", ".ends"]
