# ---------------------------------------------------------------------------
# test_model.py  Known-answer tests of the steady-state model
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import steady                     # noqa: E402

PARTS = steady.Outside()


def test_peak_and_pmos_time():
    # 300 mV for 713 ns into 22 uH: 9.72 mA, then 1.2 V across the coil
    peak = steady.peak_current(0.3, 713e-9)
    assert peak == pytest.approx(9.7227e-3, rel=1e-4)
    assert steady.pmos_time(0.3, 1.5, peak) == pytest.approx(22e-6 * peak / 1.2)


def test_input_resistance_matches_charge():
    v_in, v_node, t_n = 0.3, 1.0, 700e-9
    charge = steady.packet_charge(v_in, v_node, t_n)
    r_in = steady.input_resistance(v_in, v_node, t_n)
    assert r_in == pytest.approx(v_in / (charge * PARTS.frame_rate), rel=1e-9)


def test_matched_ontime_of_the_nominal_mix():
    t_n = steady.matched_ontime(1.0, 1e-6)
    assert t_n == pytest.approx(713e-9, rel=2e-3)
    assert steady.equilibrium_input(1.0, t_n, 1e-6) == pytest.approx(0.3, abs=1e-4)


def test_equilibrium_moves_with_the_ontime():
    short = steady.equilibrium_input(1.0, 600e-9, 1e-6)
    long = steady.equilibrium_input(1.0, 800e-9, 1e-6)
    assert short > 0.3 > long


def test_nearest_code_both_orders():
    assert steady.nearest_code([100e-9, 105e-9, 111e-9], 109e-9) == 2
    assert steady.nearest_code([111e-9, 105e-9, 100e-9], 109e-9) == 0
