# ---------------------------------------------------------------------------
# test_model.py  Known-answer tests of the converter model
# ---------------------------------------------------------------------------
import sys
from dataclasses import asdict, replace
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import blocks, frames, ideal, packet, steady   # noqa: E402
from model.corner import Corner                           # noqa: E402
from model.parts import Outside                           # noqa: E402

PARTS = Outside()
IDEAL = replace(PARTS, r_coil=0.0, r_pin=0.0)
CURRENT = np.arange(-10e-3, 25e-3 + 1e-6, 0.25e-3)


def switches(mn=0.0, mpo=0.0, mps=0.0, well=0.6, c_lx=1e-18):
    """Switch tables of constant-resistance or constant-drop switches."""
    def table(value):
        return value(CURRENT) if callable(value) else np.full(len(CURRENT), value)
    return packet.Switches(CURRENT, table(mn), table(mpo), {0.8: table(mps), 1.4: table(mps)},
                           table(well), c_lx)


def corner(**changes):
    """A corner with round numbers: 2 Ohm switches, 5 ns code steps from 100 ns."""
    values = dict(
        ncode=13, t_n_trim=713e-9, t_n=713e-9, pmos_table=[100e-9 + 5e-9 * c for c in range(128)],
        start_table={0: 40e-9, 31: 630e-9}, strobe_delay=6e-9, oneshot_energy=2e-12,
        switches={"current": CURRENT.tolist(), "mn": (0.5 * CURRENT).tolist(),
                  "mpo": (2 * CURRENT).tolist(), "mps": [[0.8, (2 * CURRENT).tolist()],
                                                          [1.4, (2 * CURRENT).tolist()]],
                  "well": np.full(len(CURRENT), 0.6).tolist(), "c_lx": 12e-12},
        leakage=[[0.8, 1.4], [1e-10, 1e-10]], driver_energy={"out": 20e-12, "sto": 30e-12},
        driver_idle=1e-9, off_delay={"out": 1e-9, "sto": 1e-9}, coupling={"out": 0.0, "sto": 0.0},
        extra_n=0.0, extra_p={"out": 0.0, "sto": 0.0}, rail_threshold=1.5, cmp_energy=0.3e-12,
        divider_energy=9e-12, noise_rail_cmp=1e-4, zcs_out=0.0, zcs_sto=[[0.8, 0.0], [1.4, 0.0]],
        zcs_energy=2.4e-12, noise_zcs=1.7e-4, zcs_gain=0.75, logic_power=30e-9)
    values.update(changes)
    return Corner(**values)


# ---------------------------------------------------------------------------
# Ideal packet
# ---------------------------------------------------------------------------
def test_ideal_peak_and_pmos_time():
    # 300 mV for 713 ns into 22 uH: 9.72 mA, then 1.2 V across the coil
    peak = ideal.peak_current(0.3, 713e-9)
    assert peak == pytest.approx(9.7227e-3, rel=1e-4)
    assert ideal.pmos_time(0.3, 1.5, peak) == pytest.approx(22e-6 * peak / 1.2)


def test_ideal_matched_ontime_of_the_nominal_mix():
    t_n = ideal.matched_ontime(1.0, 1e-6)
    assert t_n == pytest.approx(713e-9, rel=2e-3)
    assert ideal.equilibrium_input(1.0, t_n, 1e-6) == pytest.approx(0.3, abs=1e-4)


# ---------------------------------------------------------------------------
# Packet equations
# ---------------------------------------------------------------------------
def test_lossless_packet_matches_the_triangle():
    tables = switches()
    peak = 0.3 * 713e-9 / 22e-6
    t_zero = 22e-6 * peak / 1.2
    shot = packet.packet(0.3, 1.5, 1.5, 713e-9, t_zero, "out", tables, parts=IDEAL)
    assert shot.i_peak == pytest.approx(peak, rel=1e-3)
    assert shot.t_zero == pytest.approx(t_zero, rel=1e-3)
    assert abs(shot.i_off) < 1e-3 * peak
    # the node takes the coil's energy and what the input adds while it resets
    assert shot.energy_node == pytest.approx(1.5 * peak * t_zero / 2, rel=2e-3)
    assert shot.energy_node == pytest.approx(22e-6 * peak ** 2 / 2 + 0.3 * peak * t_zero / 2,
                                             rel=2e-3)
    assert shot.charge_in == pytest.approx(peak * (713e-9 + t_zero) / 2, rel=2e-3)
    assert sum(shot.losses.values()) < 1e-3 * shot.energy_node


def test_pmos_drop_shortens_the_reset_and_costs_its_charge():
    # a constant 0.1 V across MPO adds to the node, it never helps the coil
    tables = switches(mpo=0.1)
    shot = packet.packet(0.3, 1.5, 1.5, 713e-9, 1e-9, "out", tables, parts=IDEAL)
    peak = shot.i_peak
    assert shot.t_zero == pytest.approx(22e-6 * peak / 1.3, rel=2e-3)
    full = packet.packet(0.3, 1.5, 1.5, 713e-9, shot.t_zero, "out", tables, parts=IDEAL)
    charge = peak * shot.t_zero / 2
    assert full.losses["pmos"] == pytest.approx(0.1 * charge, rel=5e-3)
    assert full.energy_node == pytest.approx(1.5 * charge, rel=5e-3)


def test_early_turn_off_leaves_forward_current():
    tables = switches()
    peak = 0.3 * 713e-9 / 22e-6
    t_zero = 22e-6 * peak / 1.2
    early = packet.packet(0.3, 1.5, 1.5, 713e-9, t_zero - 20e-9, "out", tables, parts=IDEAL)
    late = packet.packet(0.3, 1.5, 1.5, 713e-9, t_zero + 20e-9, "out", tables, parts=IDEAL)
    assert early.i_off == pytest.approx(20e-9 * 1.2 / 22e-6, rel=5e-3)
    assert late.i_off == pytest.approx(-20e-9 * 1.2 / 22e-6, rel=5e-3)

    # the current left goes through the 0.6 V well diode into the rail
    charge = 22e-6 * early.i_off ** 2 / (2 * (1.5 + 0.6 - 0.3))
    assert early.energy_rail == pytest.approx(1.5 * charge, rel=2e-2)
    assert late.energy_rail == 0.0
    assert late.losses["residual"] == pytest.approx(22e-6 * late.i_off ** 2 / 2, rel=1e-9)


def test_coil_resistance_loss_of_a_triangle():
    parts = replace(IDEAL, r_coil=0.22)
    tables = switches()
    first = packet.packet(0.3, 1.5, 1.5, 713e-9, 1e-9, "out", tables, parts=parts)
    shot = packet.packet(0.3, 1.5, 1.5, 713e-9, first.t_zero, "out", tables, parts=parts)
    expected = 0.22 * shot.i_peak ** 2 * (713e-9 + shot.t_zero) / 3
    assert shot.losses["coil"] == pytest.approx(expected, rel=2e-2)


def test_lx_capacitance_losses():
    tables = switches(c_lx=12e-12)
    shot = packet.packet(0.3, 1.5, 1.5, 713e-9, 1e-6, "out", tables, parts=IDEAL)
    assert shot.losses["lx"] == pytest.approx(12e-12 * (1.2 ** 2 + 0.3 ** 2) / 2, rel=1e-6)


def test_storage_table_between_grid_points():
    tables = packet.Switches(CURRENT, CURRENT * 0, CURRENT * 0,
                             {0.8: np.full(len(CURRENT), 0.3), 1.4: np.full(len(CURRENT), 0.1)},
                             CURRENT * 0, 1e-12)
    assert tables.drop("sto", 5e-3, 1.1) == pytest.approx(0.2)
    assert tables.drop("sto", 5e-3, 0.5) == pytest.approx(0.3)
    assert tables.drop("sto", 5e-3, 1.6) == pytest.approx(0.1)


def test_pinched_reverse_current_stays():
    # MPS that cannot pull LX more than 0.3 V under storage holds its current
    drop = np.where(CURRENT < -1e-3, -1.0, 0.0)
    tables = switches(mps=drop)
    shot = packet.packet(0.3, 0.8, 1.5, 713e-9, 5e-6, "sto", tables, v_sto=0.8, parts=IDEAL)
    assert -1.3e-3 < shot.i_off <= -0.9e-3
    assert shot.pinched
    opened = packet.packet(0.3, 0.8, 1.5, 713e-9, shot.t_zero, "sto", tables, v_sto=0.8,
                           parts=IDEAL)
    assert not opened.pinched


# ---------------------------------------------------------------------------
# Steady state and records
# ---------------------------------------------------------------------------
def test_equilibrium_balances_the_generator():
    model = corner()
    state = steady.steady_state(model, 1.0)
    supplied = (PARTS.voc - state.v_in) / PARTS.r_source
    assert supplied == pytest.approx(PARTS.frame_rate * state.charge_in, rel=5e-3)
    assert 0.25 < state.v_in < 0.35
    assert 0 < state.share_out < 1
    assert state.p_source == pytest.approx(state.p_out + state.p_sto + sum(
        value for name, value in state.losses.items() if name != "mismatch"), rel=0.03)


def test_settled_code_brackets_zero_current():
    model = corner()
    state = steady.steady_state(model, 1.0)
    below = steady.path_packet(model, "out", state.code_out - 1, state.v_in, 1.5, 1.0)
    at = steady.path_packet(model, "out", state.code_out, state.v_in, 1.5, 1.0)
    assert below.i_off > 0 >= at.i_off


def test_sawtooth_mean_is_the_equilibrium():
    model = corner()
    state = steady.steady_state(model, 1.0)
    times = np.linspace(0, PARTS.frame, 2001)
    values = state.v_in_after(PARTS, times)
    assert np.mean(values) == pytest.approx(state.v_in, abs=2e-4)
    assert values[0] - values[-1] == pytest.approx(-state.charge_in / PARTS.c_in, rel=0.02)


def test_frames_agree_with_the_steady_state():
    model = corner()
    state = steady.steady_state(model, 1.0)
    controller = frames.TodayController(model, state.code_out, state.code_sto)
    record = frames.run_frames(model, controller, 400, state.v_in_after(PARTS, PARTS.frame),
                               state.v_out, 1.0)
    assert record.efficiency(PARTS) == pytest.approx(state.efficiency(PARTS), abs=1.5)
    assert np.mean(record.v_in_mean) == pytest.approx(state.v_in, abs=3e-3)


def test_controller_steps_and_saturates():
    model = corner()
    controller = frames.TodayController(model, 127, 0)
    controller.update("out", True)
    controller.update("sto", False)
    assert controller.codes == {"out": 127, "sto": 0}
    controller.update("out", False)
    controller.update("sto", True)
    assert controller.codes == {"out": 126, "sto": 1}
    assert controller.plan(True)[0] == "sto"
    assert controller.plan(False)[2] == pytest.approx(100e-9 + 5e-9 * 126)


def start_corner():
    # START table of 20 ns a unit from 100 ns; trimmed tN = 100 + 20 (19 + 13) ns
    table = {code: 100e-9 + 20e-9 * code for code in (0, 1, 2, 4, 8, 16, 31)}
    return corner(start_table=table, t_n=100e-9 + 20e-9 * 32)


def test_start_controller_first_pairs_and_lengths():
    controller = frames.StartController(start_corner(), init_sto=41)
    assert controller.codes == {"out": 24, "sto": 20}
    assert controller.lengths == {"out": 8, "sto": 0}
    assert controller.start_time(0) == pytest.approx(100e-9)
    assert controller.start_time(13) == pytest.approx(360e-9)
    assert controller.start_time(25) == pytest.approx(740e-9 - 7 * 20e-9)
    path, t_n, t_p = controller.plan(False)
    assert (path, t_n, t_p) == ("out", pytest.approx(260e-9), pytest.approx(220e-9))


def test_start_controller_grows_both_ways_and_hands_over():
    controller = frames.StartController(start_corner(), init_sto=0)
    controller.update("sto", True)
    assert controller.codes["sto"] == 1 and controller.lengths["sto"] == 0
    controller.update("sto", False)
    assert controller.lengths["sto"] == 1
    controller.codes["sto"] = 126
    controller.update("sto", True)
    assert controller.codes["sto"] == 127
    controller.update("sto", True)
    assert controller.lengths["sto"] == 0
    controller.update("sto", True)
    assert controller.lengths["sto"] == 0

    controller.lengths["out"] = controller.end
    controller.update("out", False)
    assert not controller.starting["out"] and controller.starting["sto"]
    assert controller.plan(False)[1] == pytest.approx(740e-9)
    controller.update("out", False)
    assert controller.codes["out"] == 23


def test_settling_frame_both_ways():
    assert frames.settling_frame([0.6, 0.4, 0.309, 0.305, 0.30], 0.30, 0.01) == 2
    assert frames.settling_frame([0.2, 0.25, 0.295, 0.30, 0.301], 0.30, 0.01) == 2
    with pytest.raises(ValueError):
        frames.settling_frame([0.6, 0.4, 0.35], 0.30, 0.01)


def test_turn_off_extremes_in_both_orders():
    for order in (1, -1):
        record = frames.Record(i_off=[5e-3, -1e-3, 2e-3][::order], i_peak=[10e-3, 10e-3, 4e-3][::order])
        worst = frames.turn_off_extremes(record)
        assert worst["forward"][0] == 5e-3 and worst["forward"][1] == pytest.approx(0.5)
        assert worst["reverse"][0] == -1e-3 and worst["reverse"][1] == pytest.approx(-0.1)


# ---------------------------------------------------------------------------
# Block-run helpers
# ---------------------------------------------------------------------------
def test_superposed_table():
    table = blocks.superposed([100, 105, 110, 120], 3)
    assert table == [100, 105, 110, 115, 120, 125, 130, 135]


def test_printed_figures():
    log = "junk\n@threshold = 1.50065\n@q_cmp = -1.2E-13\n"
    assert blocks.printed(log, ["threshold", "q_cmp"], "deck") == {
        "threshold": 1.50065, "q_cmp": -1.2e-13}
    with pytest.raises(blocks.BlockError):
        blocks.printed(log, ["threshold", "i_cmp"], "deck")
    with pytest.raises(blocks.BlockError):
        blocks.printed("@threshold = \n", ["threshold"], "deck")
    with pytest.raises(blocks.BlockError):
        blocks.printed("@threshold = nan\n", ["threshold"], "deck")


def test_read_table_refuses_garble(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("0 1\n1 2\n")
    assert blocks.read_table(good, 2).shape == (2, 2)
    bad = tmp_path / "bad.txt"
    bad.write_text("0 1\n1 x\n")
    with pytest.raises(blocks.BlockError):
        blocks.read_table(bad, 2)
    with pytest.raises(blocks.BlockError):
        blocks.read_table(good, 3)
    with pytest.raises(blocks.BlockError):
        blocks.read_table(tmp_path / "missing.txt", 2)


def test_noise_total_parse():
    assert blocks.noise_total("onoise_total = 9.8e-05\n", "deck") == pytest.approx(9.8e-5)
    with pytest.raises(blocks.BlockError):
        blocks.noise_total("nothing\n", "deck")


def test_corner_round_trip(tmp_path):
    model = corner()
    model.save(tmp_path / "corner.json")
    again = Corner.load(tmp_path / "corner.json")
    assert again.start_table == model.start_table
    assert again.switch_tables().drop("out", 5e-3) == pytest.approx(10e-3)
    assert again.zcs_threshold("sto", 1.1) == 0.0


def test_logic_deck_refuses_an_unknown_port(tmp_path):
    netlist = tmp_path / "ctrl.cdl"
    netlist.write_text(".SUBCKT ctrl BIAS_EN CLK SCAN_EN VDD VSS\n.ENDS\n")
    with pytest.raises(blocks.BlockError, match="SCAN_EN"):
        blocks.logic_deck(netlist, "* header", 1.5, (40, 60))
    netlist.write_text("* no subcircuit\n")
    with pytest.raises(blocks.BlockError):
        blocks.logic_deck(netlist, "* header", 1.5, (40, 60))


def test_zero_current_code_lies_at_the_reset():
    model = corner()
    state = steady.steady_state(model, 1.0)
    code = state.zero_code["out"]
    before = steady.path_packet(model, "out", code - 1, state.v_in, 1.5, 1.0)
    after = steady.path_packet(model, "out", code, state.v_in, 1.5, 1.0)
    assert before.i_off > 0 >= after.i_off


# ---------------------------------------------------------------------------
# Control energy and power
# ---------------------------------------------------------------------------
def test_control_energy_adds_every_block_once():
    # 2 + 0.3 + 9 + 2.4 pJ of blocks, 20 or 30 pJ of gate drive, and
    # 1 + 30 + 0.1 nW for 320 us
    node = corner()
    standing = (1e-9 + 30e-9 + 1e-10) * PARTS.frame
    assert node.control_energy("out", 1.0) == pytest.approx(13.7e-12 + 20e-12 + standing)
    assert node.control_energy("sto", 1.0) == pytest.approx(13.7e-12 + 30e-12 + standing)
    leaky = corner(leakage=[[0.8, 1.4], [1e-10, 7e-10]])
    assert leaky.control_energy("out", 1.1) == pytest.approx(
        node.control_energy("out", 1.1) + 3e-10 * PARTS.frame)


def test_net_power_takes_control_power_off():
    state = steady.SteadyState(v_in=0.3, v_out=1.5, v_sto=1.0, share_out=0.3, i_peak=9.7e-3,
                               code_out=20, code_sto=40, p_source=4.4e-6, p_out=1.5e-6,
                               p_sto=2.2e-6, p_ctrl=0.2e-6)
    assert state.p_net == pytest.approx(3.5e-6)
    assert state.efficiency(PARTS) == pytest.approx(100 * 3.5 / 4.5)


def test_steady_state_control_power_is_the_mix_of_both_paths():
    node = corner()
    state = steady.steady_state(node, 1.0)
    expected = PARTS.frame_rate * (state.share_out * node.control_energy("out", 1.0)
                                   + (1 - state.share_out) * node.control_energy("sto", 1.0))
    assert state.p_ctrl == pytest.approx(expected)
    assert not state.share_clamped


def test_steady_state_flags_a_rail_share_held_at_one():
    heavy = replace(PARTS, p_load=20e-6)
    state = steady.steady_state(corner(parts=asdict(heavy)), 1.0)
    assert state.share_out == 1.0
    assert state.share_clamped


def test_frame_power_of_known_windows():
    # 8 uA for the 40 us active window, then 1 uA: a frame of 32 cycles
    # holds 4 active and 28 plain cycles
    time = np.linspace(0, 100e-6, 100001)
    active, idle = (10e-6, 50e-6), (50e-6, 90e-6)
    current = np.where((time >= 10e-6) & (time < 50e-6), 8e-6, 1e-6)
    power = blocks.frame_power(time, current, 1.5, active, idle, 320e-6)
    assert power == pytest.approx(1.5 * (8e-6 * 4 + 1e-6 * 28) / 32, rel=1e-3)


def test_idle_current_of_a_quiet_window():
    time = np.linspace(0, 5e-6, 501)
    current = np.where(time < 1e-6, 5e-6, 2e-9)
    assert blocks.idle_current(time, current, (1.5e-6, 2.9e-6)) == pytest.approx(2e-9)
    with pytest.raises(blocks.measure.MeasureError):
        blocks.idle_current(time[::200], current[::200], (1.5e-6, 2.9e-6))
    with pytest.raises(blocks.measure.MeasureError):
        blocks.idle_current(time, current, (4.5e-6, 6e-6))


def test_wire_length_follows_the_kit_table():
    assert blocks.wire_length(0) == 0.0
    assert blocks.wire_length(1) == pytest.approx(23.2746)
    assert blocks.wire_length(6) == pytest.approx(84.2649)
    assert blocks.wire_length(8) == pytest.approx(84.2649 + 2 * 8.3631)


def test_wire_loads_count_sinks_and_skip_supplies():
    text = (".SUBCKT ctrl A Y VDD VSS\n"
            "X1 A VSS VSS VDD VDD n[1] sky130_fd_sc_hd__inv_1\n"
            "X2 n[1] VSS VSS VDD VDD Y sky130_fd_sc_hd__inv_1\n"
            "X3 n[1] A VSS VSS VDD\n+ VDD dead sky130_fd_sc_hd__nand2_1\n"
            ".ENDS\n")
    loads = blocks.wire_loads(text)
    # A: the port drives two pins; n[1]: one driver, two sinks; Y: one
    # driver and the port; dead drives nothing
    assert set(loads) == {"A", "n_1", "Y"}
    assert loads["A"] == pytest.approx(blocks.WIRE_CAP * blocks.wire_length(2), rel=1e-3)
    assert loads["n_1"] == pytest.approx(blocks.WIRE_CAP * blocks.wire_length(2), rel=1e-3)
    assert loads["Y"] == pytest.approx(blocks.WIRE_CAP * blocks.wire_length(1), rel=1e-3)
