#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# startup.py  First packets after reset with COLD high
# ---------------------------------------------------------------------------
import sys
import time
from pathlib import Path
from types import SimpleNamespace

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import converter                                    # noqa: E402
import measure                                      # noqa: E402
import spice                                        # noqa: E402
from model import blocks                           # noqa: E402
from model.corner import collect                    # noqa: E402
from model.steady import CODE_MAX, steady_state     # noqa: E402

PARTS  = converter.PARTS
FRAMES = 10

# Releases from reset with COLD high: input, rail and the storage voltage
# that INIT_STO is set for (None: the storage under test). A rail at 1.52 V
# sends the first packets to storage. A reset of 15 ms from steady state
# leaves the input near 600 mV and the rail near 1.30 V, because the load
# drains the rail while the input recharges. A short reset leaves the input
# near 300 mV.
CASES = {
    "vin600":      (PARTS.voc, 1.52, None),
    "vin600_low":  (PARTS.voc, 1.30, None),
    "vin300":      (PARTS.voc / 2, 1.52, None),
}
MISMATCHED = {"init14": (PARTS.voc, 1.52, 1.4)}      # run with storage at 0.8 V


def main():
    env = converter.environment()
    vvp = ROOT / "build/ctrl/ctrl_cosim.vvp"
    if not vvp.exists():
        sys.exit(f"startup: {vvp} is missing; run make first")
    started = time.process_time()

    cases = dict(CASES)
    if env["vsto"] < 0.9:
        cases.update(MISMATCHED)
    ncode, code_out, storage = settled_codes(
        env, {init_for or env["vsto"] for _, _, init_for in cases.values()})
    header = spice.corner_header(env["header"])

    records = {}
    cpu_worst = 0.0
    for case, (v_in, rail, init_for) in cases.items():
        init = (code_out, storage[init_for or env["vsto"]])
        print(f"* {case}: VIN {v_in:.3f} V and rail {rail:.3f} V at release, NCODE {ncode}, "
              f"INIT codes {init[0]}/{init[1]}")
        records[case], cpu = first_packets(env, header, ncode, init, vvp, case, v_in, rail)
        cpu_worst = max(cpu_worst, cpu)

    figures = {}
    for case, record in records.items():
        packets = record["packets"]
        figures.update({
            f"{case}_lx_min_V": min(record["lx_low"]),
            f"{case}_lx_max_V": max(record["lx_high"]),
            f"{case}_forward_mA": max(max(p.turn_off for p in packets), 0.0) * 1e3,
            f"{case}_reverse_mA": max(max(-p.turn_off for p in packets), 0.0) * 1e3,
        })
    packets = [packet for record in records.values() for packet in record["packets"]]
    figures.update({
        "peak_mA": max(p.peak for p in packets) * 1e3,
        "forward_mA": max(max(p.turn_off for p in packets), 0.0) * 1e3,
        "reverse_mA": max(max(-p.turn_off for p in packets), 0.0) * 1e3,
        "lx_max_V": max(max(record["lx"]) for record in records.values()),
        "lx_min_all_V": min(min(record["lx_low"]) for record in records.values()),
        "lx_max_all_V": max(max(record["lx_high"]) for record in records.values()),
        "vout_max_V": max(record["vout_max"] for record in records.values()),
        "vout_rise_low_mV": (records["vin600_low"]["vout_last"] - CASES["vin600_low"][1]) * 1e3,
        "packets_sto_high": sum(p.path == "sto" for p in records["vin600"]["packets"]),
        "cpu_s": cpu_worst,
        "bench_cpu_s": time.process_time() - started + spice.children_cpu(),
    })
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def settled_codes(env, storages):
    """NCODE and the INIT codes as a chip team would set them: the model's
    trim, its settled rail code at the storage under test, and its settled
    storage code at each of storages. A code at either end of the range is
    a path that the model sees commutate by itself, and there the code that
    ends at zero current is taken."""
    setup = blocks.Setup(env["header"], env["netlist"], env["folder"] / "model", PARTS)
    corner = collect(setup, logic_power=0.0, log=lambda line: print(f"* model: {line}"))

    def settled(state, path):
        code = state.code_out if path == "out" else state.code_sto
        return code if 0 < code < CODE_MAX else state.zero_code[path]

    states = {v_sto: steady_state(corner, v_sto) for v_sto in storages | {env["vsto"]}}
    storage = {v_sto: settled(states[v_sto], "sto") for v_sto in storages}
    return corner.ncode, settled(states[env["vsto"]], "out"), storage


def first_packets(env, header, ncode, init, vvp, case, v_in, rail):
    """Ten frames from reset release with COLD high: the packets, LX up to
    each STROBE and over each packet's span, and the rail."""
    stop = converter.FIRST_FIRE + (FRAMES - 1) * converter.FRAME + 6e-6
    start = SimpleNamespace(v_in=v_in)
    wave, cpu = converter.run_converter(env, f"startup_{case}", header, start, ncode, init,
                                        rail, stop, vvp, cold=True)
    packets = converter.packets_of(wave, PARTS.v_rail)
    if len(packets) != FRAMES:
        raise measure.MeasureError(f"{case}: {len(packets)} packets, expected {FRAMES}")

    time_axis = wave["time"]
    lx_highest = measure.lx_until_strobe(wave, packets, PARTS.v_rail)
    lx_low, lx_high = zip(*(measure.lx_range(wave, p.fire, p.fire + measure.PACKET_SPAN)
                            for p in packets))

    print("* packet  path  peak_mA  turn_off_mA  up  lx_strobe_V  lx_min_V  lx_max_V  vin_V  vout_V")
    for index, packet in enumerate(packets):
        v_in_now = measure.value_at(time_axis, wave["v(vin)"], packet.fire)
        v_out = measure.value_at(time_axis, wave["v(vout)"], packet.fire)
        print(f"* {index:6d}  {packet.path:4s}  {packet.peak * 1e3:7.2f}  "
              f"{packet.turn_off * 1e3:11.2f}  {int(packet.up):2d}  {lx_highest[index]:11.3f}  "
              f"{lx_low[index]:8.3f}  {lx_high[index]:8.3f}  {v_in_now:5.3f}  {v_out:6.4f}")

    window = (time_axis >= converter.RESET_RELEASE) & (time_axis <= stop)
    record = {
        "packets": packets,
        "lx": lx_highest,
        "lx_low": lx_low,
        "lx_high": lx_high,
        "vout_max": float(wave["v(vout_ext)"][window].max()),
        "vout_last": measure.value_at(time_axis, wave["v(vout_ext)"], stop),
    }
    return record, cpu


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, spice.SimulationError) as error:
        sys.exit(f"startup: {error}")
