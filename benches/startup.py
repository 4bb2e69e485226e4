#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# startup.py  First packets after reset, input at 600 mV
# ---------------------------------------------------------------------------
import sys
import time
from pathlib import Path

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

# Rail at reset release: above regulation, so the first packets go to
# storage, and where a reset of 15 ms from steady state leaves it, because
# the load drains the rail while the input recharges to 600 mV.
RAIL_STARTS = {"high": 1.52, "low": 1.30}


class Start:
    """Input and rail where reset is released."""
    v_in = PARTS.voc


def main():
    env = converter.environment()
    vvp = ROOT / "build/ctrl/ctrl_cosim.vvp"
    if not vvp.exists():
        sys.exit(f"startup: {vvp} is missing; run make first")
    started = time.process_time()

    ncode, init = settled_codes(env)
    header = spice.corner_header(env["header"])
    print(f"* trim NCODE {ncode}, INIT codes {init[0]}/{init[1]}")

    records = {}
    cpu_worst = 0.0
    for case, rail in RAIL_STARTS.items():
        records[case], cpu = first_packets(env, header, ncode, init, vvp, case, rail)
        cpu_worst = max(cpu_worst, cpu)

    packets = [packet for record in records.values() for packet in record["packets"]]
    figures = {
        "peak_mA": max(p.peak for p in packets) * 1e3,
        "forward_mA": max(max(p.turn_off for p in packets), 0.0) * 1e3,
        "reverse_mA": max(max(-p.turn_off for p in packets), 0.0) * 1e3,
        "lx_max_V": max(max(record["lx"]) for record in records.values()),
        "vout_max_V": max(record["vout_max"] for record in records.values()),
        "vout_rise_low_mV": (records["low"]["vout_last"] - RAIL_STARTS["low"]) * 1e3,
        "packets_sto_high": sum(p.path == "sto" for p in records["high"]["packets"]),
        "cpu_s": cpu_worst,
        "bench_cpu_s": time.process_time() - started + spice.children_cpu(),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def settled_codes(env):
    """NCODE and the INIT codes as a chip team would set them: the model's
    trim and settled codes at this corner and storage voltage. A code at
    either end of the range is a path that the model sees commutate by
    itself, and there the code that ends at zero current is taken."""
    setup = blocks.Setup(env["header"], env["netlist"], env["folder"] / "model", PARTS)
    corner = collect(setup, logic_power=0.0, log=lambda line: print(f"* model: {line}"))
    state = steady_state(corner, env["vsto"])
    codes = [code if 0 < code < CODE_MAX else state.zero_code[path]
             for path, code in (("out", state.code_out), ("sto", state.code_sto))]
    return corner.ncode, tuple(codes)


def first_packets(env, header, ncode, init, vvp, case, rail):
    """Ten frames from reset release with COLD high; the packets, LX up to
    each STROBE and the rail."""
    stop = converter.FIRST_FIRE + (FRAMES - 1) * converter.FRAME + 6e-6
    wave, cpu = converter.run_converter(env, f"startup_{case}", header, Start, ncode, init,
                                        rail, stop, vvp, cold=True)
    packets = converter.packets_of(wave, PARTS.v_rail)
    if len(packets) != FRAMES:
        raise measure.MeasureError(f"{case}: {len(packets)} packets, expected {FRAMES}")

    time_axis = wave["time"]
    lx_highest = measure.lx_until_strobe(wave, packets, PARTS.v_rail)

    print(f"* rail {rail:.3f} V at release")
    print("* packet  path  peak_mA  turn_off_mA  up  lx_V   vin_V  vout_V")
    for index, (packet, lx) in enumerate(zip(packets, lx_highest)):
        v_in = measure.value_at(time_axis, wave["v(vin)"], packet.fire)
        v_out = measure.value_at(time_axis, wave["v(vout)"], packet.fire)
        print(f"* {index:6d}  {packet.path:4s}  {packet.peak * 1e3:7.2f}  "
              f"{packet.turn_off * 1e3:11.2f}  {int(packet.up):2d}  {lx:5.3f}  "
              f"{v_in:5.3f}  {v_out:6.4f}")

    window = (time_axis >= converter.RESET_RELEASE) & (time_axis <= stop)
    record = {
        "packets": packets,
        "lx": lx_highest,
        "vout_max": float(wave["v(vout_ext)"][window].max()),
        "vout_last": measure.value_at(time_axis, wave["v(vout_ext)"], stop),
    }
    return record, cpu


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, spice.SimulationError) as error:
        sys.exit(f"startup: {error}")
