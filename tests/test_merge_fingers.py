# ---------------------------------------------------------------------------
# test_merge_fingers.py  Known-answer tests of the finger merge
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "flow"))

import merge_fingers                          # noqa: E402
from merge_fingers import NetlistError        # noqa: E402

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"


def devices(text):
    return [line.split() for line in merge_fingers.merge(text).splitlines()
            if line[:1] == "X"]


def sizes(words):
    return {k: float(v) for k, v in (w.split("=") for w in words[6:])}


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------
def test_two_fingers_with_swapped_ends_become_one():
    text = (".subckt sw D G S B\n"
            f"X0 D G S B {NFET} ad=0.8 pd=5.3 as=1.5 ps=10.6 w=5 l=0.15\n"
            f"X1 S G D B {NFET} ad=1.5 pd=10.6 as=0.8 ps=5.3 w=5 l=0.15\n"
            "Cw0 D S 1e-15\n"
            ".ends sw\n")
    (device,) = devices(text)
    assert device[:6] == ["X0", "D", "G", "S", "B", NFET]
    values = sizes(device)
    assert values["w"] == pytest.approx(10)
    assert values["nf"] == 2
    # each junction stays on its net: D has 0.8 twice, S 1.5 twice
    assert values["ad"] == pytest.approx(1.6)
    assert values["as"] == pytest.approx(3.0)
    assert values["pd"] == pytest.approx(10.6)
    assert values["ps"] == pytest.approx(21.2)
    assert "Cw0 D S 1e-15" in merge_fingers.merge(text)


def test_nf_of_a_multi_finger_line_is_kept():
    text = (".subckt sw D G S B\n"
            f"X0 D G S B {NFET} w=20 l=0.15 nf=4\n"
            f"X1 D G S B {NFET} w=5 l=0.15\n"
            ".ends sw\n")
    (device,) = devices(text)
    assert sizes(device)["nf"] == 5
    assert sizes(device)["w"] == pytest.approx(25)


def test_continuation_lines_are_joined():
    text = (".subckt sw D G S B\n"
            f"X0 D G S B {NFET}\n+ w=5 l=0.15\n"
            f"X1 D G S B {NFET} w=5\n+ l=0.15\n"
            ".ends sw\n")
    (device,) = devices(text)
    assert sizes(device)["w"] == pytest.approx(10)


# ---------------------------------------------------------------------------
# Devices that differ stay apart
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("first, second", [
    (f"X0 D G S B {NFET} w=5 l=0.15", f"X1 D H S B {NFET} w=3 l=0.15"),   # gate
    (f"X0 D G S B {NFET} w=5 l=0.15", f"X1 D G S B {NFET} w=3 l=0.25"),   # length
    (f"X0 D G S B {NFET} w=5 l=0.15", f"X1 D G T B {NFET} w=3 l=0.15"),   # source
    (f"X0 D G S B {NFET} w=5 l=0.15", f"X1 D G S B {PFET} w=3 l=0.15"),   # model
])
def test_different_devices_are_not_merged(first, second):
    for a, b in [(first, second), (second, first)]:
        found = devices(f".subckt sw D G S T H B\n{a}\n{b}\n.ends sw\n")
        assert sorted(sizes(d)["w"] for d in found) == [3, 5]


def test_each_subcircuit_merges_on_its_own():
    text = (".subckt a D G S B\n"
            f"X0 D G S B {NFET} w=5 l=0.15\n.ends a\n"
            ".subckt b D G S B\n"
            f"X0 D G S B {NFET} w=5 l=0.15\n.ends b\n")
    assert [sizes(d)["w"] for d in devices(text)] == [5, 5]


def test_fingers_in_both_orders_give_the_same_junctions():
    first = f"X0 D G S B {NFET} ad=0.3 pd=1 as=0.9 ps=3 w=1 l=0.15"
    second = f"X1 S G D B {NFET} ad=0.5 pd=2 as=0.7 ps=4 w=1 l=0.15"
    results = []
    for a, b in [(first, second), (second, first)]:
        (device,) = devices(f".subckt sw D G S B\n{a}\n{b}\n.ends sw\n")
        values = sizes(device)
        by_net = {device[1]: (values["ad"], values["pd"]), device[3]: (values["as"], values["ps"])}
        results.append({net: tuple(round(v, 9) for v in pair) for net, pair in by_net.items()})
    assert results[0] == results[1] == {"D": (1.0, 5.0), "S": (1.4, 5.0)}


def test_devices_on_one_net_are_left_out():
    text = (".subckt d A VSS\n"
            f"X0 VSS VSS VSS VSS {NFET} ad=0.5 as=0.5 pd=2 ps=2 w=1 l=0.15\n"
            "X1 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=5 w=5\n"
            "X2 VSS VSS VSS sky130_fd_pr__res_high_po_0p35 l=513\n"
            "C0 VSS VSS 1e-15\n"
            f"X3 A VSS VSS VSS {NFET} w=1 l=0.15\n"
            "X4 A VSS sky130_fd_pr__cap_mim_m3_1 l=5 w=5\n"
            ".ends d\n")
    kept = [line.split()[0] for line in merge_fingers.merge(text).splitlines() if line[:1] in "XC"]
    assert sorted(kept) == ["X3", "X4"]


def test_device_with_both_ends_on_one_net_keeps_its_junction_once():
    (device,) = devices(f".subckt d A G B\nX0 A G A B {NFET} ad=0.5 as=0.7 pd=2 ps=3 w=1 l=0.15\n.ends d\n")
    values = sizes(device)
    assert (values["ad"], values["as"], values["pd"], values["ps"]) == (
        pytest.approx(1.2), 0, pytest.approx(5), 0)


def test_other_elements_pass_through():
    text = (".subckt r A B VSS\n"
            "X0 B A VSS sky130_fd_pr__res_high_po_0p35 l=10\n"
            "X1 A B sky130_fd_pr__cap_mim_m3_1 l=5 w=5\n"
            ".ends r\n")
    assert merge_fingers.merge(text) == text


# ---------------------------------------------------------------------------
# Garbled input
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("text", [
    f".subckt sw D G S B\nX0 D G S B {NFET} w=5\n.ends sw\n",              # no length
    f".subckt sw D G S B\nX0 D G S B {NFET} w=5 l\n.ends sw\n",            # no value
    f".subckt sw D G S B\nX0 D G S B {NFET} w=five l=0.15\n.ends sw\n",    # not a number
    f".subckt sw D G S B\nX0 D G S B {NFET} w=5 l=0.15\n",                 # no .ends
    "+ w=5\n",                                                             # stray continuation
])
def test_garbled_netlist_fails(text):
    with pytest.raises(NetlistError):
        merge_fingers.merge(text)


def test_file_without_subcircuit_fails(tmp_path):
    source = tmp_path / "empty.spice"
    source.write_text("* nothing\n")
    with pytest.raises(NetlistError):
        merge_fingers.main(source, tmp_path / "out.spice")
