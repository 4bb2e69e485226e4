# ---------------------------------------------------------------------------
# test_measure.py  Known-answer tests of the converter measurements
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import measure                      # noqa: E402
from measure import MeasureError, Packet   # noqa: E402
from model.parts import Outside     # noqa: E402


# ---------------------------------------------------------------------------
# Reading wrdata files
# ---------------------------------------------------------------------------
def write(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    return path


def test_read_wrdata_columns(tmp_path):
    path = write(tmp_path, "time v(a) i(vm)\n0 1.5 -2e-3\n1e-9 1.25 3e-3\n")
    wave = measure.read_wrdata(path, ["v(a)", "i(vm)"])
    assert wave["time"].tolist() == [0, 1e-9]
    assert wave["v(a)"].tolist() == [1.5, 1.25]
    assert wave["i(vm)"].tolist() == [-2e-3, 3e-3]


@pytest.mark.parametrize("text", [
    "",                                          # empty
    "time v(a)\n",                               # header only
    "v(a) time\n0 1\n",                          # no time column first
    "time v(a)\n0 1\n1e-9\n",                    # short row
    "time v(a)\n0 1\n1e-9 nonsense\n",           # not a number
    "time v(a)\n0 1\n1e-9 nan\n",                # not finite
    "time v(a)\n1e-9 1\n0 1\n",                  # time backwards
    "time v(b)\n0 1\n1e-9 1\n",                  # column missing
])
def test_read_wrdata_garbled(tmp_path, text):
    with pytest.raises(MeasureError):
        measure.read_wrdata(write(tmp_path, text), ["v(a)"])


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_wrdata(tmp_path / "absent.txt", ["v(a)"])


# ---------------------------------------------------------------------------
# Waveform operations
# ---------------------------------------------------------------------------
TIME = np.linspace(0, 10e-6, 1001)


def test_integral_of_a_ramp():
    ramp = 2.0 * TIME / 10e-6                    # 0 to 2 over 10 us
    assert measure.integral(TIME, ramp, 0, 10e-6) == pytest.approx(10e-6, rel=1e-9)
    # window ends between samples are interpolated
    assert measure.integral(TIME, ramp, 2.5e-6, 7.5e-6) == pytest.approx(5e-6, rel=1e-6)
    assert measure.average(TIME, ramp, 0, 5e-6) == pytest.approx(0.5, rel=1e-6)


def test_integral_outside_the_run():
    with pytest.raises(MeasureError):
        measure.integral(TIME, TIME, 0, 11e-6)
    with pytest.raises(MeasureError):
        measure.integral(TIME, TIME, 5e-6, 5e-6)


def triangle():
    # rises through 0.5 at 2.5 us, peaks at 5 us, falls through 0.5 at 7.5 us
    return np.interp(TIME, [0, 5e-6, 10e-6], [0, 1, 0])


def test_crossings_edges():
    rise = measure.crossings(TIME, triangle(), 0.5, "rise")
    fall = measure.crossings(TIME, triangle(), 0.5, "fall")
    assert rise.tolist() == pytest.approx([2.5e-6])
    assert fall.tolist() == pytest.approx([7.5e-6])
    with pytest.raises(MeasureError):
        measure.crossings(TIME, triangle(), 0.5, "both")


def test_pulse_widths():
    pulses = ((TIME > 1e-6) & (TIME < 2e-6)) | ((TIME > 4e-6) & (TIME < 7e-6))
    widths = measure.pulse_widths(TIME, pulses.astype(float), 0.5)
    assert widths == pytest.approx([1e-6, 3e-6], abs=2e-8)


def test_pulse_never_falls():
    with pytest.raises(MeasureError):
        measure.pulse_widths(TIME, (TIME > 5e-6).astype(float), 0.5)


def test_extreme_picks_both_ways():
    wave = np.interp(TIME, [0, 2e-6, 4e-6, 10e-6], [0, 1.2, -0.3, 0])
    assert measure.extreme(TIME, wave, 0, 10e-6, "max") == pytest.approx(1.2, abs=1e-3)
    assert measure.extreme(TIME, wave, 0, 10e-6, "min") == pytest.approx(-0.3, abs=1e-3)


# ---------------------------------------------------------------------------
# Input equilibrium and the input capacitor
# ---------------------------------------------------------------------------
def test_equilibrium_matched():
    # a converter of 20 kOhm on a 20 kOhm source settles at half the source
    assert measure.equilibrium_input(0.3, 0.3 / 20e3, 0.6, 20e3) == pytest.approx(0.3)
    # a converter of 40 kOhm settles at two thirds
    assert measure.equilibrium_input(0.3, 0.3 / 40e3, 0.6, 20e3) == pytest.approx(0.4)


def test_equilibrium_needs_current():
    with pytest.raises(MeasureError):
        measure.equilibrium_input(0.3, 0.0, 0.6, 20e3)
    with pytest.raises(MeasureError):
        measure.equilibrium_input(0.3, -1e-6, 0.6, 20e3)


def test_borrowed_power_sign():
    # 220 nF falling from 0.31 V to 0.30 V over 2.56 ms gives up 0.26 uW
    borrowed = measure.borrowed_power(220e-9, 0.31, 0.30, 2.56e-3)
    assert borrowed == pytest.approx(220e-9 * (0.31 ** 2 - 0.30 ** 2) / 2 / 2.56e-3)
    assert borrowed == pytest.approx(0.2621e-6, rel=1e-3)
    assert measure.borrowed_power(220e-9, 0.30, 0.31, 2.56e-3) == pytest.approx(-borrowed)


def test_corrected_delivery():
    # 2.3 uW delivered from 4.0 uW of source and 0.6 uW borrowed: 2.0 uW
    assert measure.corrected_delivery(2.3e-6, 4.0e-6, 0.6e-6) == pytest.approx(2.0e-6)
    # a charging capacitor raises the figure
    assert measure.corrected_delivery(2.0e-6, 4.0e-6, -0.5e-6) == pytest.approx(2.0e-6 * 4 / 3.5)
    with pytest.raises(MeasureError):
        measure.corrected_delivery(1e-6, 0.5e-6, -0.5e-6)


# ---------------------------------------------------------------------------
# Packets
# ---------------------------------------------------------------------------
NOMINAL = 1.44e-9


def packet(**changes):
    base = dict(fire=10e-6, decision=0.0, path="out", hi=False, rail=1.49, peak=9.7e-3,
                turn_off=0.2e-3, energy_out=1.3e-9, energy_sto=0.0, up=False)
    base.update(changes)
    return Packet(**base)


def test_good_packet():
    assert measure.packet_faults(packet(), NOMINAL) == []
    assert measure.packet_faults(packet(path="sto", hi=True, rail=1.51, energy_out=0,
                                        energy_sto=1.2e-9), NOMINAL) == []


@pytest.mark.parametrize("changes", [
    dict(peak=0.0),                                      # did not fire
    dict(path="sto"),                                    # went against HI
    dict(energy_out=0.7e-9),                             # under half of 1.44 nJ
    dict(energy_out=0.0, energy_sto=1.3e-9),             # energy in the wrong node
    dict(rail=1.53),                                     # HI low with a high rail
    dict(hi=True, path="sto", energy_sto=1.3e-9, rail=1.47),   # HI high with a low rail
])
def test_bad_packets(changes):
    assert measure.packet_faults(packet(**changes), NOMINAL)


def test_half_energy_edge():
    assert measure.packet_faults(packet(energy_out=0.73e-9), NOMINAL) == []
    assert measure.packet_faults(packet(energy_out=0.71e-9), NOMINAL)


def test_worst_turn_off_both_orders():
    small = packet(turn_off=0.3e-3, peak=10e-3)          # 3 %
    large = packet(turn_off=-0.9e-3, peak=9e-3)          # 10 %, reverse current
    assert measure.worst_turn_off([small, large]) == pytest.approx(0.1)
    assert measure.worst_turn_off([large, small]) == pytest.approx(0.1)
    with pytest.raises(MeasureError):
        measure.worst_turn_off([])


def test_turn_off_by_path_keeps_paths_apart():
    out_small = packet(path="out", turn_off=0.2e-3, peak=10e-3)      # 2 %
    out_large = packet(path="out", turn_off=0.5e-3, peak=10e-3)      # 5 %
    sto = packet(path="sto", turn_off=-0.8e-3, peak=10e-3)           # 8 %, reverse current
    for order in ([out_small, sto, out_large], [out_large, sto, out_small]):
        shares = measure.turn_off_by_path(order)
        assert shares == {"out": pytest.approx(0.05), "sto": pytest.approx(0.08)}
    assert measure.turn_off_by_path([sto]) == {"sto": pytest.approx(0.08)}


def synthetic_run():
    """Two packets: one to the rail at 10 us, one to storage at 30 us."""
    time = np.linspace(0, 40e-6, 40001)
    rail = 1.5

    def pulse(start, stop):
        return np.where((time >= start) & (time < stop), rail, 0.0)

    wave = {"time": time}
    wave["fire"] = pulse(10e-6, 15e-6) + pulse(30e-6, 35e-6)
    wave["cmp_clk"] = pulse(1e-6, 5e-6) + pulse(20e-6, 25e-6)
    wave["sel"] = pulse(25e-6, 40e-6)
    wave["hi"] = pulse(20e-6, 40e-6)
    wave["up"] = pulse(11e-6, 16e-6)
    wave["vout"] = np.full_like(time, 1.49)
    wave["vsto"] = np.full_like(time, 1.0)

    # coil: up to 10 mA in 0.7 us, down in 0.2 us, switch opens at 0.6 of the way down
    coil = np.zeros_like(time)
    for fire in (10e-6, 30e-6):
        coil += np.interp(time, [fire, fire + 0.7e-6, fire + 0.9e-6], [0, 10e-3, 0],
                          left=0, right=0)
    wave["coil"] = coil
    wave["gpo"] = rail - pulse(10.7e-6, 10.82e-6)
    wave["gps"] = rail - pulse(30.7e-6, 30.82e-6)
    wave["i_out"] = np.where((time > 10.7e-6) & (time < 10.9e-6), coil, 0.0)
    wave["i_sto"] = np.where((time > 30.7e-6) & (time < 30.9e-6), coil, 0.0)
    return wave


def test_find_packets():
    wave = synthetic_run()
    found = measure.find_packets(
        wave, 1.5, fire="fire", decision="cmp_clk", select="sel", hi="hi", up="up",
        rail_node="vout", coil="coil", gate_out="gpo", gate_sto="gps",
        node_out="vout", current_out="i_out", node_sto="vsto", current_sto="i_sto")
    assert [p.path for p in found] == ["out", "sto"]
    assert [p.hi for p in found] == [False, True]
    assert [p.up for p in found] == [True, False]
    assert found[0].decision == pytest.approx(1e-6, abs=1e-8)
    assert found[1].decision == pytest.approx(20e-6, abs=1e-8)
    for item in found:
        assert item.peak == pytest.approx(10e-3, rel=1e-3)
        # opened 0.12 us into a 0.2 us fall: 4 mA left
        assert item.turn_off == pytest.approx(4e-3, rel=1e-2)
    # energy: 1.49 V (or 1.0 V) times the 0.2 us triangle's 1 nC
    assert found[0].energy_out == pytest.approx(1.49 * 1e-9, rel=1e-2)
    assert found[0].energy_sto == pytest.approx(0.0, abs=1e-15)
    assert found[1].energy_sto == pytest.approx(1.0 * 1e-9, rel=1e-2)


def test_find_packets_switch_never_opens():
    wave = synthetic_run()
    wave["gps"] = np.full_like(wave["time"], 1.5)
    with pytest.raises(MeasureError):
        measure.find_packets(
            wave, 1.5, fire="fire", decision="cmp_clk", select="sel", hi="hi", up="up",
            rail_node="vout", coil="coil", gate_out="gpo", gate_sto="gps",
            node_out="vout", current_out="i_out", node_sto="vsto", current_sto="i_sto")


def test_available_power():
    assert Outside().p_available == pytest.approx(4.5e-6)


def test_lx_until_strobe_stops_at_each_strobe():
    time = np.linspace(0, 20e-6, 2001)
    strobe = np.where(((time > 3e-6) & (time < 3.1e-6)) | ((time > 13e-6) & (time < 13.1e-6)), 1.5, 0.0)
    lx = np.where(time < 3.05e-6, 1.6, 1.9)             # rises only after the first STROBE
    lx = np.where(time > 11e-6, 1.7, lx)
    lx = np.where(time > 13.5e-6, 2.5, lx)              # after the second STROBE, not counted
    wave = {"time": time, "v(xcore.strobe)": strobe, "v(lx)": lx}
    packets = [packet(fire=2e-6), packet(fire=12e-6)]
    first, second = measure.lx_until_strobe(wave, packets, 1.5)
    assert first == pytest.approx(1.6, abs=1e-3)
    assert second == pytest.approx(1.7, abs=1e-3)
    with pytest.raises(MeasureError):
        measure.lx_until_strobe(wave, [packet(fire=16e-6)], 1.5)


# ---------------------------------------------------------------------------
# Terminal pairs and damping
# ---------------------------------------------------------------------------
def pair_wave():
    time = np.linspace(0, 10e-6, 1001)
    return {"time": time,
            "a": np.full_like(time, 1.5),
            "b": np.interp(time, [0, 5e-6, 10e-6], [0.3, -0.4, 0.3]),    # 1.9 V from a at 5 us
            "c": np.full_like(time, 0.0),
            "d": np.interp(time, [0, 2e-6, 10e-6], [0.0, 1.7, 0.0])}     # 1.7 V from c at 2 us


def test_terminal_pairs_finds_the_worst_in_either_order():
    wave = pair_wave()
    for devices in ({"one": ["a", "b"], "two": ["c", "d"]}, {"two": ["c", "d"], "one": ["a", "b"]}):
        worst, where = measure.terminal_pairs(wave, devices, 0, 10e-6)
        assert worst == pytest.approx(1.9, abs=1e-3)
        assert where.startswith("one")
    # only the window counts
    worst, _ = measure.terminal_pairs(wave, {"one": ["a", "b"]}, 0, 1e-6)
    assert worst == pytest.approx(1.2 + 0.7 / 5, abs=1e-3)


def test_terminal_pairs_refuses_a_lone_terminal_and_a_missing_window():
    with pytest.raises(MeasureError):
        measure.terminal_pairs(pair_wave(), {"one": ["a"]}, 0, 10e-6)
    with pytest.raises(MeasureError):
        measure.terminal_pairs(pair_wave(), {"one": ["a", "b"]}, 0, 11e-6)


def damping_wave(gate_rise, up_rise=None):
    time = np.linspace(0, 10e-6, 100001)
    step = lambda at: np.where(time >= at, 1.5, 0.0)                  # noqa: E731
    gate = 1.5 - step(1e-6) + step(gate_rise)
    return {"time": time, "decided": step(3e-6) - step(4e-6),
            "up": step(up_rise) - step(8e-6) if up_rise else np.zeros_like(time),
            "gd": gate, "vin": np.full_like(time, 0.3)}


def test_damping_margin_after_the_decision_and_after_up():
    packets = [packet(fire=1e-6)]
    assert measure.damping_margin(damping_wave(3.5e-6), packets, 1.5, "decided", "up", "gd",
                                  "vin") == pytest.approx(0.5e-6, abs=1e-9)
    # UP later than the decision sets the margin
    assert measure.damping_margin(damping_wave(3.5e-6, 3.2e-6), packets, 1.5, "decided", "up",
                                  "gd", "vin") == pytest.approx(0.3e-6, abs=1e-9)
    # the switch closing first gives a negative margin
    assert measure.damping_margin(damping_wave(2.5e-6), packets, 1.5, "decided", "up", "gd",
                                  "vin") == pytest.approx(-0.5e-6, abs=1e-9)


def test_damping_margin_needs_a_decision():
    wave = damping_wave(3.5e-6)
    wave["decided"] = np.zeros_like(wave["time"])
    with pytest.raises(MeasureError):
        measure.damping_margin(wave, [packet(fire=1e-6)], 1.5, "decided", "up", "gd", "vin")


# ---------------------------------------------------------------------------
# Converter figures on waves of known power
# ---------------------------------------------------------------------------
# Eight frames of 20 us with steady currents: 2 uA into the rail at 1.5 V,
# 1 uA into storage at 1.0 V, 0.2 uA of control from a 1.5 V supply and
# 50 nW of logic. The input sits at 300 mV behind 20 kOhm from 600 mV, so
# the generator gives 4.5 uW and the input capacitor nothing.
FRAME_TEST = 20e-6
P_LOGIC = 50e-9
PINS = ["drv", "os", "cmp", "div"]
PIN_CURRENT = {"drv": 0.1e-6, "os": 0.02e-6, "cmp": 0.03e-6, "div": 0.05e-6}


def known_run():
    time = np.linspace(0, 8 * FRAME_TEST + 10e-6, 170001)
    flat = lambda value: np.full_like(time, value)                      # noqa: E731
    wave = {"time": time}
    wave.update({"v(vin_ext)": flat(0.3), "v(vin)": flat(0.3), "i(l1)": flat(14e-6),
                 "i(lpin1)": flat(1e-6), "v(vout)": flat(1.5), "i(vm_out)": flat(2e-6),
                 "v(vsto)": flat(1.0), "i(vm_sto)": flat(1e-6), "v(vdd)": flat(1.5),
                 "v(vout_ext)": flat(1.5), "v(vss)": flat(0.0)})
    for pin, current in PIN_CURRENT.items():
        wave[f"i(vm_{pin})"] = flat(current)

    fires = [5e-6 + k * FRAME_TEST for k in range(8)]
    strobe = np.zeros_like(time)
    zrst = flat(1.5)
    lx = flat(0.3)
    for fire in fires:
        strobe[(time > fire + 1e-6) & (time < fire + 1.02e-6)] = 1.5
        zrst[(time > fire - 4e-6) & (time < fire + 6e-6)] = 0.0
    lx[np.argmin(abs(time - (fires[3] + 0.5e-6)))] = 1.7               # before STROBE
    lx[np.argmin(abs(time - (fires[5] + 1.2e-6)))] = -0.25             # after it
    lx[np.argmin(abs(time - (fires[6] + 1.3e-6)))] = 1.8               # after it
    wave.update({"v(xcore.strobe)": strobe, "v(zrst)": zrst, "v(lx)": lx})
    packets = [packet(fire=fire, path="out", peak=9.7e-3, energy_out=1.4e-9) for fire in fires]
    return wave, packets


def known_figures(wave=None, packets=None, devices=None):
    run, found = known_run()
    return measure.converter_figures(wave or run, packets or found, 0, 8 * FRAME_TEST, Outside(),
                                     P_LOGIC, PINS, devices=devices)


def test_converter_power_figures():
    figures = known_figures()
    assert figures["pout_uW"] == pytest.approx(3.0)
    assert figures["psto_uW"] == pytest.approx(1.0)
    assert figures["pctrl_nW"] == pytest.approx(1.5 * 200 + 50)
    assert figures["pctrl_drv_nW"] == pytest.approx(150)
    assert figures["pctrl_logic_nW"] == pytest.approx(50)
    assert figures["pcin_uW"] == pytest.approx(0.0, abs=1e-9)
    # delivered 4 uW less 0.35 uW of control
    assert figures["pnet_uW"] == pytest.approx(3.65)
    assert figures["eff_pct"] == pytest.approx(100 * 3.65 / 4.5)
    assert figures["pin_uW"] == pytest.approx(0.3 * 15e-6 * 1e6)
    assert figures["vin_avg_mV"] == pytest.approx(300)
    assert figures["packets_ok"] == 8


def test_converter_delivery_scales_with_the_input_capacitor_share():
    wave, packets = known_run()
    # CIN falls from 310 to 290 mV over the run and so gives up power
    wave["v(vin_ext)"] = np.interp(wave["time"], [0, 8 * FRAME_TEST], [0.31, 0.29])
    figures = known_figures(wave, packets)
    borrowed = Outside().c_in * (0.31 ** 2 - 0.29 ** 2) / 2 / (8 * FRAME_TEST)
    source = np.mean([(0.6 - v) / 20e3 * v for v in np.linspace(0.31, 0.29, 100001)])
    assert figures["pcin_uW"] == pytest.approx(borrowed * 1e6, rel=1e-6)
    assert figures["pnet_uW"] == pytest.approx(4.0 * source / (source + borrowed) - 0.35, rel=1e-4)


def test_converter_lx_and_terminal_figures():
    devices = {"MN": ["v(lx)", "v(vss)"], "MPO": ["v(lx)", "v(vout)"]}
    figures = known_figures(devices=devices)
    assert figures["lx_max_V"] == pytest.approx(1.7)
    assert figures["lx_min_V"] == pytest.approx(-0.25)
    assert figures["lx_max_all_V"] == pytest.approx(1.8)
    assert figures["vpair_max_V"] == pytest.approx(1.8)        # MN, LX at 1.8 V
    # MPO alone: the rail at 1.5 V against LX at -0.25 V
    figures = known_figures(devices={"MPO": ["v(lx)", "v(vout)"]})
    assert figures["vpair_max_V"] == pytest.approx(1.75)


@pytest.mark.parametrize("column", ["i(vm_out)", "i(vm_div)", "v(vss)", "v(vin_ext)"])
def test_converter_figures_refuse_a_missing_column(column):
    wave, packets = known_run()
    del wave[column]
    with pytest.raises(MeasureError):
        known_figures(wave, packets)


def test_converter_figures_refuse_a_missing_packet():
    wave, packets = known_run()
    with pytest.raises(MeasureError):
        known_figures(wave, packets[:7])
