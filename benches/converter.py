#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# converter.py  Whole-converter testbench on transistors
# ---------------------------------------------------------------------------
import os
import re
import sys
import time
from dataclasses import replace
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import measure                                      # noqa: E402
import spice                                        # noqa: E402
from model import blocks                           # noqa: E402
from model.corner import collect                    # noqa: E402
from model.parts import Outside                     # noqa: E402
from model.steady import CODE_MAX, steady_state     # noqa: E402

PARTS = Outside()

# ---------------------------------------------------------------------------
# Bench settings
# ---------------------------------------------------------------------------
CLOCK_PERIOD     = 10e-6
CLOCK_DELAY      = 5e-6         # first rising edge
RESET_RELEASE    = 12e-6        # three CLK rises before cycle 30
FRAME            = 32 * CLOCK_PERIOD
FIRST_FIRE       = 65e-6        # cycle 1 rise of the first frame after reset
WINDOW_START     = 25e-6        # eight whole frames from here
PACKETS          = 8
CONFIRM_FRAMES   = 2
CONFIRM_TRIES    = 8
RAIL_MARGIN      = 0.025        # V, start the rail this far off 1.5 V to force a path

# Gear integration, because the kit's body-resistance nodes ring point to
# point under the trapezoidal rule and force sub-ns steps for microseconds.
# KLU gave the same figures as the default solver and runs a sixth faster here,
# a third faster on the controller's gate netlist.
CONVERTER_OPTIONS = "reltol=1e-3 method=gear klu"

CONTROL_PINS = ["drv", "os", "cmp", "div"]

# blocks that are drawn, and so must reach the bench extracted
DRAWN = ["power_stage", "drivers", "cmp_zcs", "cmp_out", "divider"]

# lower plates of the damped decoupling capacitors, at ground in steady state
DAMPING_NODES = ["xcore.dmpdrv", "xcore.dmpos", "xcore.dmpcmp", "xcore.dmpdiv",
                 "xcore.xpower.dmpo", "xcore.xpower.dmps"]


def environment():
    needed = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VSTO"]
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        sys.exit(f"converter: missing environment {missing}")
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    for cell in DRAWN:
        if not re.search(rf"^\*\s*{cell}, extracted by ", netlist, re.M):
            sys.exit(f"converter: {cell} is not in the netlist as extracted from its layout")
    return {
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": netlist,
        "folder": Path(os.environ["SIGNOFF_DIR"]),
        "vsto": float(os.environ["SIGNOFF_VSTO"]),
    }


def cells_text(env, extra=()):
    """Listed cells, the IP's top level and every kit cell that they use."""
    return blocks.cells_text(env["netlist"], extra, top=True)


# ---------------------------------------------------------------------------
# Converter decks
# ---------------------------------------------------------------------------
PROBES = ["v(vin)", "v(vout)", "v(vsto)", "v(lx)", "v(vdd)", "v(vss)", "i(l1)",
          "i(vm_out)", "i(vm_sto)", "i(vm_drv)", "i(vm_os)", "i(vm_cmp)", "i(vm_div)",
          "v(fire)", "v(cmp_clk)", "v(zrst)", "v(sel)", "v(hi)", "v(up)", "v(xcore.decided)",
          "v(xcore.gn)", "v(xcore.gpo)", "v(xcore.gps)", "v(xcore.gd)", "v(xcore.strobe)",
          "v(vin_ext)", "v(vout_ext)", "i(lpin1)"]

# terminals of each switch and of each driver's output stage
DEVICES = {
    "MN":   ["v(lx)", "v(xcore.gn)", "v(vss)"],
    "MPO":  ["v(lx)", "v(xcore.gpo)", "v(vout)"],
    "MPS":  ["v(lx)", "v(xcore.gps)", "v(vsto)", "v(vout)"],
    "MD":   ["v(lx)", "v(xcore.gd)", "v(vin)", "v(vss)"],
    "XGN3": ["v(xcore.gn)", "v(vdd)", "v(vss)"],
    "XPO4": ["v(xcore.gpo)", "v(vdd)", "v(vss)"],
    "XPS4": ["v(xcore.gps)", "v(vdd)", "v(vss)"],
    "XGD1": ["v(xcore.gd)", "v(vdd)", "v(vss)"],
}


def converter_deck(env, header, state, ncode, codes, vout_start, stop, vvp, cold=False,
                   reset_pulse=None):
    """Analog core with the controller co-simulated behind kit buffers.

    reset_pulse, when given, asserts RST_N again from its first time to its
    second.
    """
    rail = PARTS.v_rail
    reset = [(0, 0), (RESET_RELEASE, 0), (RESET_RELEASE + 2e-9, rail)]
    if reset_pulse:
        asserted, released = reset_pulse
        reset += [(asserted, rail), (asserted + 2e-9, 0), (released, 0), (released + 2e-9, rail)]
    init_levels = [rail if bit else 0 for bit in blocks.bits(codes[0], 7) + blocks.bits(codes[1], 7)]
    init_levels += [rail if cold else 0] + [rail if bit else 0 for bit in blocks.bits(ncode, 5)]
    buffers = ["sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__buf_4"]

    lines = [
        "converter transient",
        header,
        cells_text(env, buffers),
        "* ---------------------------------------------------------------------------",
        "* Parts outside the IP",
        "* ---------------------------------------------------------------------------",
        f"VTEG teg 0 {PARTS.voc}",
        f"RTEG teg vin_ext {PARTS.r_source}",
        f"CIN  vin_ext 0 {PARTS.c_in}",
        f"L1   vin_ext lx_coil {PARTS.inductance}",
        "RL1  lx_coil lx_ext 0.22",
        f"COUT vout_ext 0 {PARTS.c_out}",
        f"RLOAD vout_ext 0 {PARTS.v_rail ** 2 / PARTS.p_load:.6g}",
        "CSTO vsto_ext 0 10u",
        "* package: 1 nH and 50 mOhm a pin",
        "LPIN1 vin_ext vin_p 1n",
        "RPIN1 vin_p vin 50m",
        "LPIN2 lx_ext lx_p 1n",
        "RPIN2 lx_p lx 50m",
        "LPIN3 vout_ext vout_p 1n",
        "RPIN3 vout_p vout_pin 50m",
        "LPIN4 vsto_ext vsto_p 1n",
        "RPIN4 vsto_p vsto_pin 50m",
        "LPIN5 vout_ext vdd_p 1n",
        "RPIN5 vdd_p vdd 50m",
        "LPIN6 0 vss_p 1n",
        "RPIN6 vss_p vss 50m",
        "CPAD lx vss 2p",
        "* pin ammeters",
        "VM_OUT vout vout_pin 0",
        "VM_STO vsto vsto_pin 0",
        "VM_DRV vdd vdd_drv 0",
        "VM_OS  vdd vdd_os 0",
        "VM_CMP vdd vdd_cmp 0",
        "VM_DIV vdd vdd_div 0",
        "* reference through its source impedance",
        f"VREFS vref_s 0 {rail / 2}",
        "RREF vref_s vref 10k",
        "* ---------------------------------------------------------------------------",
        "* IP",
        "* ---------------------------------------------------------------------------",
        "xcore lx vin vout vsto vss vdd_drv vdd_os vdd_cmp vdd_div vref nshot0 nshot1 nshot2 nshot3 nshot4 start",
        "+ fire bias_en div_en cmp_clk zrst sel pcode0 pcode1 pcode2 pcode3 pcode4 pcode5 pcode6",
        "+ hi up osstegdrive_core",
        "* ---------------------------------------------------------------------------",
        "* Controller, co-simulated from its RTL behind kit buffers",
        "* ---------------------------------------------------------------------------",
        f"VBENCH vbench 0 {rail}",
        "VRST rst_s 0 PWL(" + " ".join(f"{at:.9g} {level:g}" for at, level in reset) + ")",
        "XBRST rst_s 0 0 vbench vbench rst_n sky130_fd_sc_hd__buf_2",
        "* The controller makes its own clock. This source only puts breakpoints on",
        "* its edges, so the solver never steps past one and then back.",
        f"VSYNC sync 0 PULSE(0 1 {CLOCK_DELAY} 1n 1n {CLOCK_PERIOD / 2 - 1e-9:.9g} {CLOCK_PERIOD / 2})",
        "RSYNC sync 0 1meg",
        "XBHI hi 0 0 vbench vbench hi_b sky130_fd_sc_hd__buf_2",
        "XBUP up 0 0 vbench vbench up_b sky130_fd_sc_hd__buf_2",
    ]
    for index, level in enumerate(init_levels):
        lines.append(f"VINIT{index} init{index} 0 {level}")
    lines += [
        f".model ctrl_rtl d_cosim simulation=\"ivlng\" sim_args=[\"{vvp}\"]",
        # one threshold: an unknown state between two would give Icarus two
        # rising edges for every clock edge
        f".model to_logic adc_bridge(in_low={rail / 2} in_high={rail / 2})",
        f".model to_analog dac_bridge(out_low=0 out_high={rail} t_rise=0.2n t_fall=0.2n)",
        "AIN [rst_n hi_b up_b " + " ".join(f"init{i}" for i in range(20)) + "]",
        "+ [d_rst d_hi d_up " + " ".join(f"d_init{i}" for i in range(20)) + "] to_logic",
        "ACTRL [d_rst d_hi d_up " + " ".join(f"d_init{i}" for i in range(20)) + "]",
        "+ [d_fire d_bias d_div d_cmp d_zrst d_sel " + " ".join(f"d_p{i}" for i in range(7)),
        "+ d_start " + " ".join(f"d_n{i}" for i in range(5)) + "] ctrl_rtl",
        "AOUT [d_fire d_bias d_div d_cmp d_zrst d_sel " + " ".join(f"d_p{i}" for i in range(7)),
        "+ d_start " + " ".join(f"d_n{i}" for i in range(5)) + "]",
        "+ [a_fire a_bias a_div a_cmp a_zrst a_sel " + " ".join(f"a_p{i}" for i in range(7)),
        "+ a_start " + " ".join(f"a_n{i}" for i in range(5)) + "] to_analog",
    ]
    for source, target in [("a_fire", "fire"), ("a_bias", "bias_en"), ("a_div", "div_en"),
                           ("a_cmp", "cmp_clk"), ("a_zrst", "zrst"), ("a_sel", "sel"),
                           ("a_start", "start")] + \
                          [(f"a_p{i}", f"pcode{i}") for i in range(7)] + \
                          [(f"a_n{i}", f"nshot{i}") for i in range(5)]:
        lines.append(f"XB_{target} {source} 0 0 vbench vbench {target} sky130_fd_sc_hd__buf_2")

    lines += [
        "* ---------------------------------------------------------------------------",
        "* Start from the model's steady state",
        "* ---------------------------------------------------------------------------",
        "* The run starts from these values with no operating point, because the",
        "* operating point of some circuit states never converges. Everything else",
        "* starts at zero and settles within the reset, ahead of the window.",
        f".ic v(vin_ext)={state.v_in:.6f} v(vin)={state.v_in:.6f} v(lx)={state.v_in:.6f}",
        f"+ v(vout_ext)={vout_start:.6f} v(vout)={vout_start:.6f} v(vdd)={vout_start:.6f}",
        f"+ v(vsto_ext)={env['vsto']:.6f} v(vsto)={env['vsto']:.6f}",
        "+ " + " ".join(f"v({node})=0" for node in DAMPING_NODES),
        f".tran 10n {stop:.9g} 0 1u uic",
        f".option {CONVERTER_OPTIONS}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(PROBES),
        "run",
        "wrdata wave.txt " + " ".join(PROBES),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_converter(env, name, header, state, ncode, codes, vout_start, stop, vvp, cold=False,
                  reset_pulse=None):
    folder = env["folder"] / name
    deck = converter_deck(env, header, state, ncode, codes, vout_start, stop, vvp, cold,
                          reset_pulse)
    _, cpu = spice.run(deck, folder, name)
    names = [probe for probe in PROBES]
    return measure.read_wrdata(folder / "wave.txt", names), cpu


def packets_of(wave, rail):
    return measure.find_packets(
        wave, rail,
        fire="v(fire)", decision="v(cmp_clk)", select="v(sel)", hi="v(hi)", up="v(up)",
        rail_node="v(vout)", coil="i(l1)", gate_out="v(xcore.gpo)", gate_sto="v(xcore.gps)",
        node_out="v(vout)", current_out="i(vm_out)", node_sto="v(vsto)", current_sto="i(vm_sto)")


# ---------------------------------------------------------------------------
# Code confirmation
# ---------------------------------------------------------------------------
def note(log, line):
    log.append(line)
    print(f"* {line}", file=sys.stderr, flush=True)


def confirm_code(env, header, state, ncode, path, code, vvp, log):
    """Search for the code that gives UP = 0 while the code below gives UP = 1.

    Each run fires two frames: the controller steps the code after the first,
    so one run tests two neighbouring codes. Until the answer changes sign
    the search steps away by 2, 4, 8 codes, then it bisects. Returns the
    settled code and True, or the model's code and False when the packets
    go elsewhere or nothing settles, so the eight-packet run still shows
    what the circuit does.
    """
    rail = PARTS.v_rail
    vout_start = rail - RAIL_MARGIN if path == "out" else rail + RAIL_MARGIN
    stop = FIRST_FIRE + (CONFIRM_FRAMES - 1) * FRAME + 6e-6
    start_code, step = code, 1
    highest_up, lowest_down = None, None
    for attempt in range(CONFIRM_TRIES):
        codes = (code, state.code_sto) if path == "out" else (state.code_out, code)
        wave, _ = run_converter(env, f"confirm_{path}_{attempt}", header, state, ncode,
                                codes, vout_start, stop, vvp)
        packets = packets_of(wave, rail)
        if len(packets) != CONFIRM_FRAMES or any(p.path != path for p in packets):
            note(log, f"confirm {path}: packets went to {[p.path for p in packets]}, "
                      f"model code {start_code} kept")
            return start_code, False

        tried = [code, code + (1 if packets[0].up else -1)]
        note(log, f"confirm {path}: codes {tried} give UP {[p.up for p in packets]}, turn-off "
                  f"{[round(p.turn_off * 1e3, 3) for p in packets]} mA")
        for tried_code, packet in zip(tried, packets):
            if packet.up:
                highest_up = tried_code if highest_up is None else max(highest_up, tried_code)
            else:
                lowest_down = tried_code if lowest_down is None else min(lowest_down, tried_code)

        if highest_up is not None and lowest_down is not None:
            if lowest_down - highest_up <= 1:
                return max(0, min(127, highest_up + 1)), True
            code = (highest_up + lowest_down) // 2
        else:
            step *= 2
            code = tried[1] + (step if packets[0].up else -step)
        if not 0 <= code <= 127:
            break
    note(log, f"confirm {path}: no settled code, model code {start_code} kept")
    return start_code, False


# ---------------------------------------------------------------------------
# Controller ports
# ---------------------------------------------------------------------------
def check_ctrl_ports(cdl):
    text = Path(cdl).read_text()
    match = re.search(r"^\.SUBCKT\s+ctrl\s+(.*\n(?:\+.*\n)*)", text, re.M | re.I)
    if not match:
        raise measure.MeasureError(f"{cdl}: no ctrl subcircuit")
    ports = match.group(1).replace("+", " ").split()
    expected = (["BIAS_EN", "CLK", "CMP_CLK", "COLD", "DIV_EN", "FIRE", "HI"] +
                [f"INIT_OUT[{i}]" for i in range(7)] + [f"INIT_STO[{i}]" for i in range(7)] +
                [f"NCODE[{i}]" for i in range(5)] + [f"NSHOT[{i}]" for i in range(5)] +
                [f"PCODE[{i}]" for i in range(7)] +
                ["RST_N", "SEL", "START", "UP", "ZRST", "VDD", "VSS"])
    if ports != expected:
        raise measure.MeasureError(f"{cdl}: ctrl ports {ports} differ from {expected}")


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------
def main():
    env = environment()
    folder = env["folder"]
    vvp = ROOT / "build/ctrl/ctrl_cosim.vvp"
    cdl = ROOT / "build/ctrl/ctrl.cdl"
    for needed in (vvp, cdl):
        if not needed.exists():
            sys.exit(f"converter: {needed} is missing; run make first")
    check_ctrl_ports(cdl)
    log = []
    started = time.process_time()

    # Model parameters from this corner's block runs. The logic's supply power
    # comes from this bench's own gate-netlist run further down.
    setup = blocks.Setup(env["header"], env["netlist"], folder / "model", PARTS)
    corner = collect(setup, logic_power=0.0, log=lambda line: note(log, f"model: {line}"))
    ncode = corner.ncode
    header = spice.corner_header(env["header"])
    state = steady_state(corner, env["vsto"])
    note(log, f"model: VIN {state.v_in * 1e3:.1f} mV, peak {state.i_peak * 1e3:.2f} mA, "
               f"codes {state.code_out}/{state.code_sto}, output share {state.share_out:.2f}")

    # Confirm each path's code on transistors. A model code at either end of
    # the range is a path that the model sees commutate by itself, and there
    # the search starts from the code that ends at zero current instead.
    starts = {path: code if 0 < code < CODE_MAX else state.zero_code[path]
              for path, code in (("out", state.code_out), ("sto", state.code_sto))}
    code_out, out_ok = confirm_code(env, header, state, ncode, "out", starts["out"], vvp, log)
    code_sto, sto_ok = confirm_code(env, header, state, ncode, "sto", starts["sto"], vvp, log)

    # Eight packets from the model's state at the confirmed codes. The input
    # starts where its sawtooth stands FIRST_FIRE before a packet.
    settled = steady_state(corner, env["vsto"], codes={"out": code_out, "sto": code_sto})
    start = replace(settled, v_in=settled.v_in_after(PARTS, FRAME - FIRST_FIRE))
    stop = WINDOW_START + PACKETS * FRAME + 2e-6
    wave, cpu = run_converter(env, "packets", header, start, ncode, (code_out, code_sto),
                              settled.v_out, stop, vvp)

    # logic supply from the gate netlist, the model's own short run
    p_logic = blocks.logic_run(setup, cdl, (code_out, code_sto), ncode=ncode)

    # the model at this bench's logic power
    corner.logic_power = p_logic
    model = steady_state(corner, env["vsto"])

    packets = packets_of(wave, PARTS.v_rail)
    figures = measure.converter_figures(
        wave, packets, WINDOW_START, WINDOW_START + PACKETS * FRAME,
        PARTS, p_logic, CONTROL_PINS, devices=DEVICES)
    figures["damp_margin_ns"] = 1e9 * measure.damping_margin(
        wave, packets, PARTS.v_rail, "v(xcore.decided)", "v(up)", "v(xcore.gd)", "v(vin)")
    figures["codes_confirmed"] = int(out_ok) + int(sto_ok)
    if out_ok:
        figures["code_err_out"] = code_out - state.code_out
    if sto_ok:
        figures["code_err_sto"] = code_sto - state.code_sto
    figures["model_eff_pct"] = model.efficiency(PARTS)
    figures["model_share_clamped"] = int(model.share_clamped)
    figures["model_err_pts"] = abs(figures["model_eff_pct"] - figures["eff_pct"])
    figures["model_vin_mV"] = settled.v_in * 1e3
    figures.update({
        "code_out": code_out,
        "code_sto": code_sto,
        "ncode": ncode,
        "cpu_s": cpu,
        "bench_cpu_s": time.process_time() - started + spice.children_cpu(),
    })

    for line in log:
        print(f"* {line}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, spice.SimulationError, blocks.BlockError, ValueError) as error:
        sys.exit(f"converter: {error}")
