#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# reset_in_packet.py  RST_N asserted during NON and during PON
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
from model.corner import TRIM_STORAGE               # noqa: E402
from model.ideal import matched_ontime              # noqa: E402
from model.packet import Switches, packet           # noqa: E402
from model.steady import CODE_MAX                   # noqa: E402

PARTS = converter.PARTS

# The rail starts above regulation, so the first packet goes to storage:
# that is the packet a reset would cut worst, because it clears SEL and the
# storage code.
V_IN       = 0.3
RAIL_START = PARTS.v_rail + converter.RAIL_MARGIN
RESET_HOLD = 20e-6
SETTLE     = 1e-6           # window starts this long before FIRE
STOP       = converter.FIRST_FIRE + 30e-6


# ---------------------------------------------------------------------------
# Codes
# ---------------------------------------------------------------------------
def packet_plan(setup, v_sto):
    """Trimmed NCODE and the storage code whose packet ends nearest zero
    current on the model's switch tables, with the on-times at this corner."""
    rail = PARTS.v_rail
    header = setup.corner()
    ncode, _ = blocks.trim_ncode(setup, matched_ontime(TRIM_STORAGE, PARTS.p_load, PARTS))
    weights = [0] + [1 << bit for bit in range(7)]
    pcode = blocks.oneshot_run(setup.netlist, header, rail, "pcode", weights, ncode,
                               setup.folder, "pcode_bits")
    table = blocks.superposed(pcode.widths, 7)
    t_n = blocks.oneshot_table(setup.netlist, header, rail, "ncode", [ncode], 40,
                               setup.folder, "ncode")[0]

    stage = blocks.power_stage_run(setup)
    switches = Switches(stage.current, stage.mn, stage.mpo, stage.mps, stage.well,
                        stage.c_lx + PARTS.c_pad)

    def turn_off(code):
        return packet(V_IN, v_sto, rail, t_n, table[code], "sto", switches, v_sto, PARTS).i_off

    code = min(range(CODE_MAX + 1), key=lambda c: abs(turn_off(c)))
    return ncode, code, t_n, table[code]


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------
def packet_run(env, header, name, ncode, code, vvp, reset_at=None):
    """The first packet after reset release, with RST_N asserted again at
    reset_at if given. Returns the packet and the wave."""
    pulse = (reset_at, reset_at + RESET_HOLD) if reset_at else None
    start = SimpleNamespace(v_in=V_IN)
    wave, cpu = converter.run_converter(env, name, header, start, ncode, (code, code), RAIL_START,
                                        STOP, vvp, reset_pulse=pulse)
    packets = converter.packets_of(wave, PARTS.v_rail)
    if len(packets) != 1:
        raise measure.MeasureError(f"{name}: {len(packets)} packets, expected one")
    if packets[0].path != "sto":
        raise measure.MeasureError(f"{name}: the packet went to {packets[0].path}, not storage")
    return packets[0], wave, cpu


def window_figures(wave, fire):
    start = fire - SETTLE
    low, high = measure.lx_range(wave, start, STOP)
    pair, where = measure.terminal_pairs(wave, converter.DEVICES, start, STOP)
    return {"lx_min": low, "lx_max": high, "pair": pair, "where": where}


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------
def main():
    env = converter.environment()
    vvp = ROOT / "build/ctrl/ctrl_cosim.vvp"
    if not vvp.exists():
        sys.exit(f"reset_in_packet: {vvp} is missing; run make first")
    started = time.process_time()

    setup = blocks.Setup(env["header"], env["netlist"], env["folder"] / "blocks", PARTS)
    ncode, code, t_n, t_p = packet_plan(setup, env["vsto"])
    header = spice.corner_header(env["header"])
    print(f"* NCODE {ncode}, storage code {code}, tN {t_n * 1e9:.1f} ns, tP {t_p * 1e9:.1f} ns")

    whole, wave, cpu = packet_run(env, header, "whole", ncode, code, vvp)
    cases = {"whole": window_figures(wave, whole.fire)}
    energies = {}
    cpu_worst = cpu

    # half-way through NON, then half-way through PON
    for case, at in (("non", t_n / 2), ("pon", t_n + t_p / 2)):
        cut, wave, cpu = packet_run(env, header, case, ncode, code, vvp, whole.fire + at)
        cases[case] = window_figures(wave, cut.fire)
        energies[case] = cut.energy_sto
        cpu_worst = max(cpu_worst, cpu)
        print(f"* RST_N in {case.upper()} at {(whole.fire + at) * 1e6:.3f} us: "
              f"{cut.energy_sto * 1e9:.4f} nJ to storage against {whole.energy_sto * 1e9:.4f}, "
              f"turn-off {cut.turn_off * 1e3:.3f} mA")

    for case, values in cases.items():
        print(f"* {case}: LX {values['lx_min']:.3f} to {values['lx_max']:.3f} V, "
              f"widest pair {values['pair']:.3f} V ({values['where']})")

    held = [cases["non"], cases["pon"]]
    figures = {
        "lx_min_V": min(values["lx_min"] for values in held),
        "lx_max_V": max(values["lx_max"] for values in held),
        "vpair_max_V": max(values["pair"] for values in held),
        "energy_err_pct": max(abs(energy / whole.energy_sto - 1) for energy in energies.values()) * 100,
        "whole_izcs_pct": 100 * abs(whole.turn_off) / whole.peak,
        "code_sto": code,
        "cpu_s": cpu_worst,
        "bench_cpu_s": time.process_time() - started + spice.children_cpu(),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, spice.SimulationError, blocks.BlockError, ValueError) as error:
        sys.exit(f"reset_in_packet: {error}")
