#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# model.py  Converter model testbench: block runs and long records
# ---------------------------------------------------------------------------
import math
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import measure                                      # noqa: E402
import spice                                        # noqa: E402
from model import blocks, frames                    # noqa: E402
from model.corner import collect                    # noqa: E402
from model.parts import Outside                     # noqa: E402
from model.steady import CODE_MAX, steady_state, with_source  # noqa: E402

STORAGE          = [0.8, 1.0, 1.4]
HARVEST_FRAMES   = 3125             # 1 s
CHARGE_FRAMES    = 16000            # 5.1 s bound on the 0.8 to 1.4 V charge
STEP_FRAMES      = 1000             # each level of the load step
STEP_LOAD        = 3e-6             # W
START_FRAMES     = 400
START_VIN        = 0.600
START_RAIL       = 1.495
VIN_BAND         = 0.010            # V, start settled within this of steady state
STRETCH_SOURCE   = 0.300            # V

DRAWN = ["power_stage", "drivers", "cmp_zcs", "cmp_out", "divider"]


def environment():
    needed = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        sys.exit(f"model: missing environment {missing}")
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    for cell in DRAWN:
        if not re.search(rf"^\*\s*{cell}, extracted by ", netlist, re.M):
            sys.exit(f"model: {cell} is not in the netlist as extracted from its layout")
    return blocks.Setup(os.environ["SIGNOFF_HEADER"], netlist, Path(os.environ["SIGNOFF_DIR"]),
                        Outside())


def note(line):
    print(f"* {line}", file=sys.stderr, flush=True)


def write_start(path, record):
    rows = ["frame,v_in,v_out_low,v_out_high,v_sto,path,code_out,code_sto,i_peak,i_off"]
    for index in range(len(record.v_in)):
        rows.append(",".join([str(index), f"{record.v_in[index]:.6f}", f"{record.v_out_low[index]:.6f}",
                              f"{record.v_out_high[index]:.6f}", f"{record.v_sto[index]:.6f}",
                              record.path[index], str(record.code_out[index]),
                              str(record.code_sto[index]), f"{record.i_peak[index]:.6e}",
                              f"{record.i_off[index]:.6e}"]))
    Path(path).write_text("\n".join(rows) + "\n")


def start_figures(figures, corner, record, settled, tag):
    extremes = frames.turn_off_extremes(record)
    current, share, index = extremes["forward"]
    lx_estimate, lx_clamped = frames.lx_before_strobe(corner, record, index)
    figures[f"start_{tag}_fwd_mA"] = current * 1e3
    figures[f"start_{tag}_fwd_pct"] = 100 * share
    figures[f"start_{tag}_fwd_frame"] = index
    figures[f"start_{tag}_lx_cap_V"] = lx_estimate
    figures[f"start_{tag}_lx_V"] = lx_clamped
    current, share, _ = extremes["reverse"]
    figures[f"start_{tag}_rev_mA"] = current * 1e3
    figures[f"start_{tag}_rev_pct"] = 100 * share
    figures[f"start_{tag}_peak_mA"] = max(record.i_peak[:10]) * 1e3
    figures[f"start_{tag}_vout_max_V"] = max(record.v_out_high)
    figures[f"start_{tag}_vin_frames"] = frames.settling_frame(record.v_in_mean, settled.v_in,
                                                               VIN_BAND)
    still = [index for index, count in enumerate(record.starting) if count]
    figures[f"start_{tag}_frames"] = still[-1] + 1 if still else 0


def main():
    setup = environment()
    parts = setup.parts
    started = time.process_time()
    netlist = ROOT / "build/ctrl/ctrl.cdl"
    if not netlist.exists():
        sys.exit(f"model: {netlist} is missing; run make first")

    # The logic's supply power as the model takes it, on the kit's cells
    # extracted from layout with estimated wire loads, and once more on the
    # kit's SPICE netlists with no wire loads, which give the transistors no
    # junctions. Both gate-level runs, each one ngspice thread in a folder of
    # its own, go on beside the other block runs.
    logic_runs = {
        "logic_nW": {"name": "logic"},
        "logic_bare_nW": {"name": "logic_bare", "wires": False, "cells": spice.KIT_CELLS},
    }
    with ThreadPoolExecutor(max_workers=len(logic_runs)) as pool:
        pending = {figure: pool.submit(blocks.logic_run, setup, netlist, (40, 60), **options)
                   for figure, options in logic_runs.items()}
        corner = collect(setup, logic_power=0.0, log=note)
        logic = {figure: run.result() for figure, run in pending.items()}
    corner.logic_power = logic["logic_nW"]
    corner.save(setup.folder / "parameters.json")
    figures = {}

    # ---------------------------------------------------------------------------
    # Block figures
    # ---------------------------------------------------------------------------
    figures["ncode"] = corner.ncode
    figures["tn_ns"] = corner.t_n * 1e9
    figures["c_lx_pF"] = corner.switches["c_lx"] * 1e12
    figures["strobe_delay_ns"] = corner.strobe_delay * 1e9
    figures["rail_threshold_V"] = corner.rail_threshold
    figures["cmp_out_offset_mV"] = (corner.rail_threshold / 2 - parts.v_ref) * 1e3
    figures["zcs_offset_out_mV"] = corner.zcs_out * 1e3
    for v_sto, value in corner.zcs_sto:
        figures[f"zcs_offset_sto_{v_sto:.1f}_mV".replace(".", "v")] = value * 1e3
    figures["zcs_turn_off_out_mA"] = corner.zcs_current("out", 1.0) * 1e3
    figures["zcs_turn_off_sto_mA"] = corner.zcs_current("sto", 1.0) * 1e3
    figures["zcs_coupling_out_mV"] = corner.coupling["out"] * 1e3
    figures["zcs_coupling_sto_mV"] = corner.coupling["sto"] * 1e3
    figures["noise_cmp_out_uV"] = corner.noise_rail_cmp * 1e6
    figures["noise_rail_mV"] = 2 * corner.noise_rail_cmp * 1e3
    figures["noise_zcs_uV"] = corner.noise_zcs * 1e6
    figures["noise_zcs_uA"] = corner.zcs_noise_current("out") * 1e6
    start_codes = sorted(corner.start_table)
    figures["start_tn0_ns"] = corner.start_table[start_codes[0]] * 1e9
    figures["start_tn31_ns"] = corner.start_table[start_codes[-1]] * 1e9
    figures["start_tn_step_ns"] = (corner.start_table[start_codes[-1]]
                                   - corner.start_table[start_codes[0]]) / start_codes[-1] * 1e9
    figures.update({figure: power * 1e9 for figure, power in logic.items()})
    figures["logic_wire_pF"] = 1e12 * sum(blocks.wire_loads(netlist.read_text()).values())

    # ---------------------------------------------------------------------------
    # Steady state at 600 mV and at 300 mV
    # ---------------------------------------------------------------------------
    states = {}
    for v_sto in STORAGE:
        state = steady_state(corner, v_sto)
        states[v_sto] = state
        tag = f"{v_sto:.1f}".replace(".", "v")
        figures[f"eff_{tag}_pct"] = state.efficiency(parts)
        figures[f"vin_{tag}_mV"] = state.v_in * 1e3
        figures[f"pnet_{tag}_uW"] = state.p_net * 1e6
        figures[f"share_out_{tag}"] = state.share_out
        figures[f"share_clamped_{tag}"] = int(state.share_clamped)
        figures[f"izcs_{tag}_pct"] = 100 * max(state.share_off.values())
        note(f"steady {v_sto} V: VIN {state.v_in * 1e3:.1f} mV, codes {state.code_out}/"
             f"{state.code_sto}, share {state.share_out:.2f}, net {state.p_net * 1e6:.3f} uW")
    nominal = states[1.0]
    figures["pctrl_nW"] = nominal.p_ctrl * 1e9
    for name, power in nominal.losses.items():
        figures[f"loss_{name}_nW"] = power * 1e9

    weak = with_source(parts, STRETCH_SOURCE)
    stretch = steady_state(corner, 1.0, parts=weak)
    figures["eff300_pct"] = stretch.efficiency(weak)
    figures["share_clamped_300"] = int(stretch.share_clamped)
    figures["vin300_mV"] = stretch.v_in * 1e3
    note(f"300 mV source: VIN {stretch.v_in * 1e3:.1f} mV, codes {stretch.code_out}/"
         f"{stretch.code_sto}, net {stretch.p_net * 1e9:.1f} nW")

    # ---------------------------------------------------------------------------
    # Long records
    # ---------------------------------------------------------------------------
    controller = frames.TodayController(corner, nominal.code_out, nominal.code_sto)
    harvest = frames.run_frames(corner, controller, HARVEST_FRAMES, nominal.v_in, nominal.v_out, 1.0)
    figures["harvest_eff_pct"] = harvest.efficiency(parts)
    figures["harvest_vin_mV"] = float(np.mean(harvest.v_in_mean)) * 1e3
    figures["harvest_vout_min_V"] = min(harvest.v_out_low)
    figures["harvest_vout_max_V"] = max(harvest.v_out_high)
    figures["harvest_vsto_end_V"] = harvest.v_sto[-1]
    figures["harvest_izcs_pct"] = 100 * float(np.max(np.abs(harvest.array("i_off"))
                                                     / harvest.array("i_peak")))

    low = states[0.8]
    controller = frames.TodayController(corner, low.code_out, low.code_sto)
    charge = frames.run_frames(corner, controller, CHARGE_FRAMES, low.v_in, low.v_out, 0.8,
                               stop_storage=1.4)
    figures["charge_frames"] = len(charge.v_in)
    figures["charge_s"] = len(charge.v_in) * parts.frame
    figures["charge_vsto_end_V"] = charge.v_sto[-1]
    figures["charge_eff_pct"] = charge.efficiency(parts)
    note(f"storage charge: {charge.v_sto[-1]:.3f} V after {len(charge.v_in)} frames")

    controller = frames.TodayController(corner, nominal.code_out, nominal.code_sto)
    steps = frames.run_frames(
        corner, controller, 3 * STEP_FRAMES, nominal.v_in, nominal.v_out, 1.0,
        load=lambda index: STEP_LOAD if STEP_FRAMES <= index < 2 * STEP_FRAMES else parts.p_load)
    figures["step_vout_min_V"] = min(steps.v_out_low)
    figures["step_vout_max_V"] = max(steps.v_out_high)

    # ---------------------------------------------------------------------------
    # Start from reset, COLD high, and a warm start at the INIT codes
    # ---------------------------------------------------------------------------
    # The INIT codes are the settled ones, as a chip team would set them; a
    # code at either end of the range is a path that commutates by itself,
    # and there the code that ends at zero current is taken.
    tags = []
    for v_sto in STORAGE:
        settled = steady_state(corner, v_sto)
        init = {path: code if 0 < code < CODE_MAX else settled.zero_code[path]
                for path, code in (("out", settled.code_out), ("sto", settled.code_sto))}
        for mode in ("cold", "warm"):
            tag = f"{mode}_{v_sto:.1f}".replace(".", "v")
            if mode == "cold":
                controller = frames.StartController(corner, init["sto"])
            else:
                controller = frames.TodayController(corner, init["out"], init["sto"])
            start = frames.run_frames(corner, controller, START_FRAMES, START_VIN, START_RAIL,
                                      v_sto)
            write_start(setup.folder / f"start_{tag}.csv", start)
            start_figures(figures, corner, start, settled, tag)
        tags.append(f"cold_{v_sto:.1f}".replace(".", "v"))

    figures["start_fwd_pct"] = max(figures[f"start_{tag}_fwd_pct"] for tag in tags)
    figures["start_fwd_mA"] = max(figures[f"start_{tag}_fwd_mA"] for tag in tags)
    figures["start_vout_max_V"] = max(figures[f"start_{tag}_vout_max_V"] for tag in tags)
    figures["start_lx_V"] = max(figures[f"start_{tag}_lx_V"] for tag in tags)
    figures["start_frames"] = max(figures[f"start_{tag}_frames"] for tag in tags)
    figures["bench_cpu_s"] = time.process_time() - started + spice.children_cpu()

    for name, value in figures.items():
        if not math.isfinite(value):
            sys.exit(f"model: figure {name} is {value}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, spice.SimulationError, blocks.BlockError, ValueError) as error:
        sys.exit(f"model: {error}")
