# ---------------------------------------------------------------------------
# blocks.py  Block runs that give the model its parameters
# ---------------------------------------------------------------------------
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT / "benches") not in sys.path:
    sys.path.insert(0, str(ROOT / "benches"))

import measure                                      # noqa: E402
import spice                                        # noqa: E402

from model.parts import Outside                     # noqa: E402

CELL_PATTERN = re.compile(r"\bsky130_fd_sc_hd__\w+", re.I)
FIGURE_LINE  = re.compile(r"^@(\w+)\s*=\s*(\S+)\s*$", re.M)

TRIM_TEMPERATURE = 27
TRIM_RAIL        = 1.5
VIN_NOMINAL      = 0.3
STORAGE_GRID     = [0.8, 0.9, 1.0, 1.1, 1.2, 1.3, 1.4]
START_CODES      = [0, 1, 2, 4, 8, 16, 31]


class BlockError(Exception):
    pass


@dataclass
class Setup:
    """Where and at which corner the block runs are made."""
    header:  str                # path of the corner's model header
    netlist: str                # text of the listed cells
    folder:  Path
    parts:   Outside = field(default_factory=Outside)

    def corner(self, temperature=None):
        return spice.corner_header(self.header, temperature)


def cells_text(netlist, extra=(), top=False):
    """Listed cells, optionally the IP's top level, and every kit cell that they use."""
    text = netlist + ((ROOT / "circuits/osstegdrive.spice").read_text() if top else "")
    defined = {name.lower() for name in re.findall(r"^\.subckt\s+(\S+)", text, re.M | re.I)}
    used = {name.lower() for name in CELL_PATTERN.findall(text)} | {n.lower() for n in extra}
    kit = sorted(used - defined)
    return text + (spice.kit_subcircuits(kit) if kit else "")


def printed(log, names, deck):
    """Figures that a deck echoed as '@name = value'; every name must be there."""
    found = {name.lower(): value for name, value in FIGURE_LINE.findall(log)}
    values = {}
    for name in names:
        if name.lower() not in found:
            raise BlockError(f"{deck}: no value printed for {name}")
        try:
            values[name] = float(found[name.lower()])
        except ValueError as error:
            raise BlockError(f"{deck}: {name} = {found[name.lower()]} is not a number") from error
        if not np.isfinite(values[name]):
            raise BlockError(f"{deck}: {name} is not finite")
    return values


def read_table(path, columns):
    """Numeric columns of a wrdata file written without vector names."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BlockError(f"cannot read {path}: {error}") from error
    if table.shape[0] < 2 or table.shape[1] != columns:
        raise BlockError(f"{path}: {table.shape} values, expected {columns} columns")
    if not np.all(np.isfinite(table)):
        raise BlockError(f"{path}: a value is not finite")
    return table


def bits(value, width):
    return [(value >> bit) & 1 for bit in range(width)]


def control(lines):
    return [".control", "set num_threads=1", *lines, ".endc", ".end"]


# ---------------------------------------------------------------------------
# One-shot: on-time tables, STROBE delay and energy
# ---------------------------------------------------------------------------
BIAS_LEAD  = 5e-6       # BIAS_EN ahead of FIRE, as in the frame
FIRE_WIDTH = 2.8e-6     # long enough for the slowest NON, PON and STROBE
FIRE_GAP   = 0.5e-6     # codes change while FIRE and BIAS_EN are low
FIRE_SLOT  = BIAS_LEAD + FIRE_WIDTH + FIRE_GAP
IDLE_SPAN  = 3e-6       # quiet lead before the first slot
IDLE_WINDOW = (1e-6, IDLE_SPAN - 0.1e-6)   # after the operating point settles
IDLE_SAMPLES = 5        # least samples in the idle window


def oneshot_deck(netlist, header, rail, sweep, codes, fixed, start=False):
    """Fire the one-shot once per code, each with its own BIAS_EN window,
    after a quiet lead in which its idle current is taken.

    sweep is 'ncode' or 'pcode'; fixed is the other code.
    """
    count = len(codes)
    stop = IDLE_SPAN + count * FIRE_SLOT
    kit = ["sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__buf_1"]
    lines = [f"one-shot {sweep} table", header, cells_text(netlist, kit),
             f"VSUP vdd 0 {rail}",
             "VM_OS vdd vdd_os 0",
             f"VEN  en_s 0 PULSE(0 {rail} {IDLE_SPAN + FIRE_GAP:.9g} 1n 1n {BIAS_LEAD + FIRE_WIDTH:.9g} {FIRE_SLOT:.9g})",
             f"VFIR fire_s 0 PULSE(0 {rail} {IDLE_SPAN + FIRE_GAP + BIAS_LEAD:.9g} 1n 1n {FIRE_WIDTH:.9g} {FIRE_SLOT:.9g})",
             "XBEN en_s 0 0 vdd vdd bias_en sky130_fd_sc_hd__buf_2",
             "XBFI fire_s 0 0 vdd vdd fire sky130_fd_sc_hd__buf_2"]

    # code bits change at the start of each slot, with FIRE and BIAS_EN low
    width = 5 if sweep == "ncode" else 7
    for bit in range(width):
        points = ["0", f"{rail if (codes[0] >> bit) & 1 else 0}"]
        for index in range(1, count):
            at = IDLE_SPAN + index * FIRE_SLOT + FIRE_GAP / 4
            before = rail if (codes[index - 1] >> bit) & 1 else 0
            after = rail if (codes[index] >> bit) & 1 else 0
            points += [f"{at:.9g}", f"{before}", f"{at + 1e-9:.9g}", f"{after}"]
        lines.append(f"VB{bit} sweep{bit}_s 0 PWL({' '.join(points)})")
        lines.append(f"XBB{bit} sweep{bit}_s 0 0 vdd vdd sweep{bit} sky130_fd_sc_hd__buf_2")

    fixed_bits = bits(fixed, 7 if sweep == "ncode" else 5)
    if sweep == "ncode":
        ncode = [f"sweep{bit}" for bit in range(5)]
        pcode = ["vdd" if bit else "0" for bit in fixed_bits]
    else:
        ncode = ["vdd" if bit else "0" for bit in fixed_bits]
        pcode = [f"sweep{bit}" for bit in range(7)]

    lines += [
        f"XDUT fire {' '.join(ncode)} {' '.join(pcode)} bias_en {'vdd' if start else '0'} 0",
        "+ noff non pon strobe damp vdd_os 0 oneshot",
        "* MN gate sense stand-in",
        "XSEN non 0 0 vdd vdd non_b sky130_fd_sc_hd__inv_1",
        "XDLY non_b 0 0 vdd vdd noff sky130_fd_sc_hd__buf_1",
        "* driver and comparator inputs",
        "XLN non 0 0 vdd vdd non_l sky130_fd_sc_hd__inv_1",
        "XLP pon 0 0 vdd vdd pon_l sky130_fd_sc_hd__inv_1",
        "XLD damp 0 0 vdd vdd damp_l sky130_fd_sc_hd__inv_1",
        "CLS strobe 0 20f",
        f".tran 1n {stop:.9g} 0 20n",
        ".option reltol=1e-4",
        *control(["set wr_singlescale", "set wr_vecnames",
                  "save v(non) v(pon) v(strobe) i(vm_os)", "run",
                  "wrdata pulses.txt v(non) v(pon) v(strobe) i(vm_os)"]),
    ]
    return "\n".join(lines) + "\n"


def superposed(widths, bit_count):
    """Table of every code from the code-0 time and one run per bit.

    widths[0] is code 0 and widths[1 + b] is code 2**b. The binary-weighted
    capacitors add, so each code is code 0 plus the steps of its bits.
    """
    steps = [widths[1 + bit] - widths[0] for bit in range(bit_count)]
    return [widths[0] + sum(steps[bit] for bit in range(bit_count) if (code >> bit) & 1)
            for code in range(2 ** bit_count)]


@dataclass
class OneshotRun:
    widths:       list          # s, NON or PON width for each code
    strobe_delay: float         # s, PON falling to STROBE rising, worst
    energy:       float         # J from the rail for one slot, largest
    idle_current: float         # A between slots


def oneshot_run(netlist, header, rail, sweep, codes, fixed, folder, name, start=False):
    folder = Path(folder) / name
    deck = oneshot_deck(netlist, header, rail, sweep, codes, fixed, start)
    spice.run(deck, folder, name)
    names = ["v(non)", "v(pon)", "v(strobe)", "i(vm_os)"]
    wave = measure.read_wrdata(folder / "pulses.txt", names)
    time = wave["time"]
    signal = wave["v(non)"] if sweep == "ncode" else wave["v(pon)"]
    widths = measure.pulse_widths(time, signal, rail / 2)
    if len(widths) != len(codes):
        raise measure.MeasureError(f"{name}: {len(widths)} pulses for {len(codes)} codes")

    pon_falls = measure.crossings(time, wave["v(pon)"], rail / 2, "fall")
    strobes = measure.crossings(time, wave["v(strobe)"], rail / 2, "rise")
    if len(pon_falls) != len(codes):
        raise measure.MeasureError(f"{name}: {len(pon_falls)} PON pulses for {len(codes)} codes")
    delays = []
    for fall in pon_falls:
        later = strobes[strobes > fall]
        if len(later) == 0:
            raise measure.MeasureError(f"{name}: no STROBE after PON at {fall}")
        delays.append(float(later[0] - fall))

    energies = []
    for index in range(len(codes)):
        begin = IDLE_SPAN + index * FIRE_SLOT
        energies.append(rail * measure.integral(time, wave["i(vm_os)"], begin + FIRE_GAP * 0.9,
                                                min(begin + FIRE_SLOT, time[-1])))
    idle = idle_current(time, wave["i(vm_os)"], IDLE_WINDOW)
    return OneshotRun(widths, max(delays), max(energies), idle)


def idle_current(time, current, window, least=IDLE_SAMPLES):
    """Mean current over a quiet window, which must hold at least least samples."""
    start, stop = window
    inside = np.count_nonzero((time >= start) & (time <= stop))
    if inside < least:
        raise measure.MeasureError(f"{inside} samples in the idle window {start} to {stop}, "
                                   f"fewer than {least}")
    return measure.average(time, current, start, stop)


def oneshot_table(netlist, header, rail, sweep, codes, fixed, folder, name, start=False):
    return oneshot_run(netlist, header, rail, sweep, codes, fixed, folder, name, start).widths


def nearest_code(table, target):
    """Code whose time is nearest the target; table[code] in seconds."""
    return min(range(len(table)), key=lambda code: abs(table[code] - target))


def trim_ncode(setup, target):
    """One trim at 27 C and 1.5 V: the code whose NMOS on-time is nearest target."""
    header = setup.corner(TRIM_TEMPERATURE)
    weights = [0] + [1 << bit for bit in range(5)]
    table = superposed(oneshot_table(setup.netlist, header, TRIM_RAIL, "ncode", weights, 40,
                                     setup.folder, "trim_bits"), 5)
    guess = nearest_code(table, target)
    nearby = [code for code in (guess - 1, guess, guess + 1) if 0 <= code <= 31]
    measured = oneshot_table(setup.netlist, header, TRIM_RAIL, "ncode", nearby, 40,
                             setup.folder, "trim")
    best = nearest_code(measured, target)
    return nearby[best], measured[best]


# ---------------------------------------------------------------------------
# Power stage: switch drops, well diode, leakage and LX capacitance
# ---------------------------------------------------------------------------
CURRENT_STEP = 0.25e-3


def power_stage_deck(netlist, header, rail, v_in):
    kit = ["sky130_fd_sc_hd__inv_2"]
    lines = ["power stage switch tables", header, cells_text(netlist, kit),
             f"VDRV  vdrv  0 {rail}", "VLOW  low   0 0", f"VHIGH high  0 {rail}"]

    # copy, gate inputs (low turns a gate high), current source
    copies = {
        "idle": ("high", "low", "low", "low"),
        "mn":   ("low", "low", "low", "high"),
        "mpo":  ("high", "high", "low", "high"),
        "mps":  ("high", "low", "high", "high"),
        "well": ("high", "low", "low", "high"),
        "clx":  ("high", "low", "low", "high"),
    }
    for name, (gn, gpo, gps, gd) in copies.items():
        lines += [f"VOUT_{name} vout_{name} 0 {rail}",
                  f"VSTO_{name} vsto_{name} 0 1.0",
                  f"VIN_{name}  vin_{name}  0 {v_in}"]
        for gate, level in zip(["gn", "gpo", "gps", "gd"], [gn, gpo, gps, gd]):
            lines.append(f"X{gate}_{name} {level} 0 0 vdrv vdrv {gate}_{name} sky130_fd_sc_hd__inv_2")
        if name == "clx":
            lines += [f"VLX_clx lxs_clx 0 PWL(0 {v_in} 20n {v_in} 21.2n {v_in + 1.2})",
                      "VM_clx lxs_clx lx_clx 0"]
        elif name != "idle":
            lines.append(f"I_{name} 0 lx_{name} 0")
        lines.append(f"X{name} lx_{name} vin_{name} vout_{name} vsto_{name} 0 "
                     f"gn_{name} gpo_{name} gps_{name} gd_{name} power_stage")

    sweep = f"0 25m {CURRENT_STEP}"
    both = f"-10m 25m {CURRENT_STEP}"
    steps = ["set wr_singlescale",
             f"dc I_mn {sweep}", "wrdata mn.txt v(lx_mn)",
             f"dc I_mpo {both}", "wrdata mpo.txt v(lx_mpo)",
             f"dc I_well {sweep}", "wrdata well.txt v(lx_well)"]
    for index, v_sto in enumerate(STORAGE_GRID):
        steps += [f"alter VSTO_mps dc = {v_sto}", f"dc I_mps {both}",
                  f"wrdata mps{index}.txt v(lx_mps)"]
    steps += ["dc VSTO_idle 0.8 1.4 0.1",
              "let leak = -(v(vout_idle)*i(vout_idle) + v(vsto_idle)*i(vsto_idle)"
              " + v(vin_idle)*i(vin_idle))",
              "wrdata leak.txt leak",
              "tran 5p 22n 0 0.05n",
              "meas tran charge integ i(VM_clx) from=20n to=21.2n",
              "let c_lx = charge/1.2",
              'echo "@c_lx = $&c_lx"']
    lines += [".option reltol=1e-4", *control(steps)]
    return "\n".join(lines) + "\n"


@dataclass
class SwitchTables:
    current:  np.ndarray            # A, into LX
    mn:       np.ndarray            # V, LX above VSS with MN on
    mpo:      np.ndarray            # V, LX above the rail with MPO on
    mps:      dict                  # storage voltage: V, LX above VSTO with MPS on
    well:     np.ndarray            # V, LX above the rail with every switch off
    leakage:  tuple                 # (storage voltages, W) between packets
    c_lx:     float                 # F, stage and wiring, pad excluded


def power_stage_run(setup, rail=None, v_in=VIN_NOMINAL):
    rail = setup.parts.v_rail if rail is None else rail
    folder = setup.folder / "power_stage"
    deck = power_stage_deck(setup.netlist, setup.corner(), rail, v_in)
    log, _ = spice.run(deck, folder, "power_stage")
    c_lx = printed(log, ["c_lx"], "power_stage")["c_lx"]

    currents = np.arange(-10e-3, 25e-3 + CURRENT_STEP / 2, CURRENT_STEP)
    positive = currents >= -1e-12

    def column(name, expected):
        table = read_table(folder / name, 2)
        if len(table) != len(expected) or np.max(np.abs(table[:, 0] - expected)) > 1e-9:
            raise BlockError(f"{name}: sweep points differ from the request")
        return table[:, 1]

    mn = np.full(len(currents), np.nan)
    mn[positive] = column("mn.txt", currents[positive])
    mn[~positive] = currents[~positive] * (mn[positive][4] / currents[positive][4])
    well = np.full(len(currents), np.nan)
    well[positive] = column("well.txt", currents[positive]) - rail
    well[~positive] = well[positive][0]
    mpo = column("mpo.txt", currents) - rail
    mps = {v_sto: column(f"mps{index}.txt", currents) - v_sto
           for index, v_sto in enumerate(STORAGE_GRID)}
    leak = read_table(folder / "leak.txt", 2)
    if not 0 < c_lx < 100e-12:
        raise BlockError(f"power_stage: LX capacitance {c_lx} F is not plausible")
    return SwitchTables(currents, mn, mpo, mps, well, (leak[:, 0], leak[:, 1]), c_lx)


# ---------------------------------------------------------------------------
# Drivers: gate-drive energy, turn-off delay and LX coupling
# ---------------------------------------------------------------------------
def drivers_deck(netlist, header, rail, v_in, v_sto, t_n, t_p_out, t_p_sto, parts):
    edge = 100e-12
    fire1, fire2, sel2 = 100e-9, 2e-6, 1.6e-6
    nof1, nof2 = fire1 + t_n, fire2 + t_n
    pof1, pof2 = nof1 + 1.5e-9 + t_p_out, nof2 + 1.5e-9 + t_p_sto

    def pwl(points):
        return "PWL(" + " ".join(f"{t:.9g} {v:.6g}" for t, v in points) + ")"

    damp = [(0, rail), (fire1, rail), (fire1 + edge, 0), (pof1, 0), (pof1 + edge, rail),
            (fire2, rail), (fire2 + edge, 0), (pof2, 0), (pof2 + edge, rail)]
    non = [(0, 0), (fire1, 0), (fire1 + edge, rail), (nof1, rail), (nof1 + edge, 0),
           (fire2, 0), (fire2 + edge, rail), (nof2, rail), (nof2 + edge, 0)]
    window = [(0, 0), (500e-9, 0), (500e-9 + edge, rail), (pof1, rail), (pof1 + edge, 0),
              (2.4e-6, 0), (2.4e-6 + edge, rail), (pof2, rail), (pof2 + edge, 0)]
    select = [(0, 0), (sel2, 0), (sel2 + edge, rail)]
    kit = ["sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__and2_1"]
    lines = [
        "drivers packet energy and turn-off", header, cells_text(netlist, kit),
        f"VDRV   vdd    0 {rail}",
        f"VLOGIC vlogic 0 {rail}",
        f"VOUTS vout_ext 0 {rail}",
        "LOUT  vout_ext vout_pin 1n",
        f"ROUT  vout_pin vout {parts.r_pin}",
        f"VSTOS vsto_ext 0 {v_sto}",
        "LSTO  vsto_ext vsto_pin 1n",
        f"RSTO  vsto_pin vsto {parts.r_pin}",
        f"VINS  vin_ext  0 {v_in}",
        "LVIN  vin_ext  vin_pin  1n",
        f"RVIN  vin_pin  vin {parts.r_pin}",
        f"LIND  vin_ext  ind {parts.inductance}",
        f"RIND  ind      lx_pin {parts.r_coil}",
        "LLX   lx_pin   lx_bond  1n",
        f"RLX   lx_bond  lx {parts.r_pin}",
        f"CPAD  lx       0 {parts.c_pad}",
        f"VDAMPI damp_in 0 {pwl(damp)}",
        f"VNONI  non_in  0 {pwl(non)}",
        f"VWINI  win_in  0 {pwl(window)}",
        f"VSELI  sel_in  0 {pwl(select)}",
        "XBDAMP damp_in 0 0 vlogic vlogic damp   sky130_fd_sc_hd__buf_2",
        "XBNON  non_in  0 0 vlogic vlogic non    sky130_fd_sc_hd__buf_2",
        "XBWIN  win_in  0 0 vlogic vlogic window sky130_fd_sc_hd__buf_2",
        "XBSEL  sel_in  0 0 vlogic vlogic sel    sky130_fd_sc_hd__buf_2",
        "XPON noff window 0 0 vlogic vlogic pon sky130_fd_sc_hd__and2_1",
        "XDRV non pon sel damp gn gpo gps gd noff vdd 0 drivers",
        "XPWR lx vin vout vsto 0 gn gpo gps gd power_stage",
        ".tran 20p 3.5u 0 0.5n",
        *control(["set wr_singlescale", "set wr_vecnames",
                  "save v(non) v(pon) v(gpo) v(gps) v(lx) v(vout) v(vsto) i(vdrv) i(lind)",
                  "run",
                  "wrdata drivers.txt v(non) v(pon) v(gpo) v(gps) v(lx) v(vout) v(vsto) i(vdrv) i(lind)"]),
    ]
    return "\n".join(lines) + "\n", (fire1, fire2)


@dataclass
class DriverRun:
    energy_out:   float         # J a packet from the driver supply, idle taken out
    energy_sto:   float
    idle_power:   float         # W
    off_delay:    dict          # path: s, PON falling to the PMOS gate at 0.2 of the rail
    coupling:     dict          # path: V, LX step at STROBE that no current explains
    turn_off:     dict          # path: A, inductor current when the PMOS opened
    extra_n:      float         # s, coil charging time beyond the NON width
    extra_p:      dict          # path: s, coil discharge time beyond the PON width


GATE_START = 0.2


def drivers_run(setup, v_sto, t_n, t_p_out, t_p_sto, strobe_delay, c_lx, rail=None,
                v_in=VIN_NOMINAL):
    rail = setup.parts.v_rail if rail is None else rail
    folder = setup.folder / "drivers"
    deck, fires = drivers_deck(setup.netlist, setup.corner(), rail, v_in, v_sto, t_n,
                               t_p_out, t_p_sto, setup.parts)
    spice.run(deck, folder, "drivers")
    names = ["v(non)", "v(pon)", "v(gpo)", "v(gps)", "v(lx)", "v(vout)", "v(vsto)", "i(vdrv)",
             "i(lind)"]
    wave = measure.read_wrdata(folder / "drivers.txt", names)
    time = wave["time"]
    power = -rail * wave["i(vdrv)"]
    idle = measure.average(time, power, 30e-9, 90e-9)
    span = 1.45e-6

    pon_falls = measure.crossings(time, wave["v(pon)"], rail / 2, "fall")
    pon_widths = measure.pulse_widths(time, wave["v(pon)"], rail / 2)
    non_widths = measure.pulse_widths(time, wave["v(non)"], rail / 2)
    if len(pon_widths) != 2 or len(non_widths) != 2:
        raise measure.MeasureError(f"drivers: {len(non_widths)} NON and {len(pon_widths)} PON pulses")
    coil = wave["i(lind)"]
    energies, delays, couplings, currents, extra_p, extra_n = {}, {}, {}, {}, {}, []
    for path, fire, gate, node in [("out", fires[0], "v(gpo)", "v(vout)"),
                                   ("sto", fires[1], "v(gps)", "v(vsto)")]:
        energies[path] = measure.integral(time, power, fire - 50e-9, fire - 50e-9 + span) - idle * span
        falls = pon_falls[(pon_falls > fire) & (pon_falls < fire + span)]
        opens = measure.crossings(time, wave[gate], GATE_START * rail, "rise")
        opens = opens[(opens > fire) & (opens < fire + span)]
        if len(falls) != 1 or len(opens) != 1:
            raise measure.MeasureError(f"drivers: {path} packet has {len(falls)} PON falls and "
                                       f"{len(opens)} gate openings")
        delays[path] = float(opens[0] - falls[0])
        currents[path] = measure.value_at(time, wave["i(lind)"], opens[0])
        strobe = falls[0] + strobe_delay
        step = measure.value_at(time, wave["v(lx)"] - wave[node], strobe)
        couplings[path] = step - currents[path] * (strobe - opens[0]) / (c_lx + setup.parts.c_pad)

        # coil timing: the current starts at Vin / L, so its start is found
        # from the 0.5 mA crossing
        inside = (time > fire) & (time < opens[0])
        peak_time = float(time[inside][np.argmax(coil[inside])])
        rising = measure.crossings(time, coil, 0.5e-3, "rise")
        rising = rising[(rising > fire) & (rising < peak_time)]
        if len(rising) == 0:
            raise measure.MeasureError(f"drivers: the {path} packet's coil current never rose")
        start = rising[0] - 0.5e-3 * setup.parts.inductance / v_in
        index = 0 if path == "out" else 1
        extra_n.append(peak_time - start - non_widths[index])
        extra_p[path] = float(opens[0] - peak_time - pon_widths[index])
    return DriverRun(energies["out"], energies["sto"], idle, delays, couplings, currents,
                     float(np.mean(extra_n)), extra_p)


# ---------------------------------------------------------------------------
# Rail comparator with the divider: threshold, energy, noise
# ---------------------------------------------------------------------------
RAIL_SEARCH = (1.3, 1.7)        # V, rail range of the threshold search


def cmp_out_deck(netlist, header, rail, parts):
    kit = ["sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__buf_1"]
    lines = [
        "rail comparator threshold and energy", header, cells_text(netlist, kit),
        f"VDD   vdd   0 {rail}",
        f"VLOG  vlog  0 {rail}",
        f"VRAIL rails 0 {rail}",
        "RRAIL rails vout 1",
        f"CRAIL vout 0 {parts.c_out}",
        f"VREFS refs 0 {parts.v_ref}",
        "RREF  refs inn 10k",
        f"VENS  ens  0 PULSE(0 {rail} 1u  1n 1n 15u 40u)",
        f"VCLKS clks 0 PULSE(0 {rail} 11u 1n 1n 5u  40u)",
        "XBEN  ens  0 0 vlog vlog en  sky130_fd_sc_hd__buf_2",
        "XBCLK clks 0 0 vlog vlog clk sky130_fd_sc_hd__buf_2",
        "XDIV vout en vdiv 0 divider",
        "XDUT vdiv inn clk hi vdd 0 cmp_out",
        "XLOAD hi 0 0 vlog vlog hil sky130_fd_sc_hd__buf_1",
        "* Gear, because the trapezoidal rule rings the supply current point to",
        "* point by microamperes between decisions.",
        ".option reltol=1e-4 method=gear",
        *control([
            "save v(hi) i(vdd) i(vrail)",
            f"let low = {RAIL_SEARCH[0]}",
            f"let high = {RAIL_SEARCH[1]}",
            "let step = 0",
            "while step < 14",
            "  let middle = 0.5*(low + high)",
            "  alter vrail dc = $&middle",
            "  tran 5n 16u 0 100n",
            "  meas tran vhi find v(hi) at=15.5u",
            f"  if vhi > {rail / 2}",
            "    let high = middle",
            "  else",
            "    let low = middle",
            "  end",
            "  destroy all",
            "  let step = step + 1",
            "end",
            "let threshold = 0.5*(low + high)",
            f"alter vrail dc = {rail}",
            "tran 5n 80u 0 100n",
            "meas tran q_cmp integ i(vdd) from=40u to=80u",
            "meas tran q_div integ i(vrail) from=40u to=80u",
            "meas tran i_cmp avg i(vdd) from=60u to=79u",
            "meas tran i_div avg i(vrail) from=60u to=79u",
            'echo "@threshold = $&threshold"',
            'echo "@q_cmp = $&q_cmp"',
            'echo "@q_div = $&q_div"',
            'echo "@i_cmp = $&i_cmp"',
            'echo "@i_div = $&i_div"',
        ]),
    ]
    return "\n".join(lines) + "\n"


def noise_total(log, deck):
    """Integrated output noise printed by 'print onoise_total' after .noise."""
    match = re.search(r"^onoise_total\s*=\s*(\S+)", log, re.M)
    if not match:
        raise BlockError(f"{deck}: no onoise_total")
    value = float(match.group(1))
    if not np.isfinite(value) or value <= 0:
        raise BlockError(f"{deck}: onoise_total = {value}")
    return value


def cmp_out_noise_deck(netlist, header, rail, parts):
    """Rail comparator idle with the divider enabled: noise between its two gates."""
    lines = [
        "rail comparator input noise", header, cells_text(netlist),
        f"VDD   vdd   0 {rail}",
        f"VRAIL vout  0 {rail}",
        f"VREFS refs  0 {parts.v_ref} AC 1",
        "RREF  refs inn 10k",
        "VCLK  clk   0 0",
        f"VEN   en    0 {rail}",
        "XDIV vout en vdiv 0 divider",
        "XDUT vdiv inn clk hi vdd 0 cmp_out",
        *control(["noise v(vdiv, xdut.gn) VREFS dec 10 1 1e11",
                  "setplot noise2", "print onoise_total"]),
    ]
    return "\n".join(lines) + "\n"


@dataclass
class RailComparator:
    threshold:    float         # V, rail at which HI flips
    energy_cmp:   float         # J a frame from the rail, comparator
    energy_div:   float         # J a frame from the rail, divider
    noise:        float         # V rms between the comparator's gates, estimate


def cmp_out_run(setup, rail=None):
    rail = setup.parts.v_rail if rail is None else rail
    parts = setup.parts
    folder = setup.folder / "cmp_out"
    log, _ = spice.run(cmp_out_deck(setup.netlist, setup.corner(), rail, parts), folder, "cmp_out")
    values = printed(log, ["threshold", "q_cmp", "q_div", "i_cmp", "i_div"], "cmp_out")
    if not RAIL_SEARCH[0] + 1e-3 < values["threshold"] < RAIL_SEARCH[1] - 1e-3:
        raise BlockError(f"cmp_out: threshold {values['threshold']} V at the search's edge")
    idle_time = parts.frame - 40e-6
    energy_cmp = -rail * (values["q_cmp"] + values["i_cmp"] * idle_time)
    energy_div = -rail * (values["q_div"] + values["i_div"] * idle_time)
    log, _ = spice.run(cmp_out_noise_deck(setup.netlist, setup.corner(), rail, parts),
                       folder, "cmp_out_noise")
    return RailComparator(values["threshold"], energy_cmp, energy_div,
                          noise_total(log, "cmp_out_noise"))


# ---------------------------------------------------------------------------
# ZCS comparator: threshold at LX, energy, noise
# ---------------------------------------------------------------------------
def cmp_zcs_deck(netlist, header, rail, v_in, v_sto, path, parts):
    sel = 1 if path == "sto" else 0
    node = v_sto if sel else rail
    kit = ["sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__dfxtp_1"]
    lines = [
        "ZCS comparator threshold at LX", header, cells_text(netlist, kit),
        f".param dlx = 0",
        f"VDD   vdd  0 {rail}",
        f"VLOG  vlog 0 {rail}",
        f"VVINS vins 0 {v_in}",
        f"RVIN  vins vin {parts.r_source}",
        f"CVIN  vin  0 {parts.c_in}",
        f"VSTOS vstos 0 {v_sto}",
        "RSTO  vstos vsto 1",
        f"CSTO  vsto 0 {parts.c_sto}",
        f"VRSTS rsts 0 PWL(0 {rail}  5u {rail}  5.001u 0  15u 0  15.001u {rail})",
        f"VSELS sels 0 PWL(0 0  5u 0  5.001u {sel * rail})",
        f"VSTBS stbs 0 PWL(0 0  10.91u 0  10.911u {rail}  15u {rail}  15.001u 0)",
        "XBRST rsts 0 0 vlog vlog rst    sky130_fd_sc_hd__buf_2",
        "XBSEL sels 0 0 vlog vlog sel    sky130_fd_sc_hd__buf_2",
        "XBSTB stbs 0 0 vlog vlog strobe sky130_fd_sc_hd__buf_2",
        f"VLXS lxs 0 PWL(0 {v_in}  10u {v_in}  10.002u 0  10.713u 0  10.715u {node + 0.15}",
        f"+ 10.905u {node + 0.03}  10.907u {{{node} + dlx}}  10.93u {{{node} + dlx}}",
        f"+ 10.95u {{0.3*({node} + dlx) + {0.7 * v_in}}}  11u {v_in})",
        "RLX  lxs lx 5",
        "CLX  lx  0  12p",
        "XDUT lx vin vdd vsto sel rst strobe up decided vdd 0 cmp_zcs",
        ".option reltol=1e-4 method=gear",
        *control([
            "save v(up) i(vdd)",
            "let idle_current = 0",
            "let active_charge = 0",
            "tran 20n 16u 0 200n",
            "meas tran i_idle avg i(vdd) from=2u to=4.5u",
            "meas tran q_active integ i(vdd) from=4.5u to=15.5u",
            "let idle_current = i_idle",
            "let active_charge = q_active",
            "destroy all",
            "let low = -0.1",
            "let high = 0.1",
            "let step = 0",
            "while step < 12",
            "  let middle = 0.5*(low + high)",
            "  alterparam dlx = $&middle",
            "  reset",
            "  tran 20n 14.95u 0 200n",
            "  meas tran vup find v(up) at=14.9u",
            f"  if vup > {rail / 2}",
            "    let high = middle",
            "  else",
            "    let low = middle",
            "  end",
            "  destroy all",
            "  let step = step + 1",
            "end",
            "let threshold = 0.5*(low + high)",
            'echo "@threshold = $&threshold"',
            'echo "@i_idle = $&idle_current"',
            'echo "@q_active = $&active_charge"',
        ]),
    ]
    return "\n".join(lines) + "\n"


def cmp_zcs_noise_deck(netlist, header, rail, v_in, parts):
    """ZCS comparator held in reset: noise between its gates as they are let go."""
    lines = [
        "ZCS comparator input noise", header, cells_text(netlist),
        f"VDD   vdd  0 {rail}",
        f"VVINS vins 0 {v_in} AC 1",
        f"RVIN  vins vin {parts.r_source}",
        f"CVIN  vin  0 {parts.c_in}",
        "VSTO  vsto 0 1.0",
        f"VRST  rst  0 {rail}",
        "VSEL  sel  0 0",
        "VSTB  strobe 0 0",
        f"VLX   lxs  0 {v_in}",
        "RLX   lxs lx 5",
        "CLX   lx  0 12p",
        "XDUT lx vin vdd vsto sel rst strobe up decided vdd 0 cmp_zcs",
        *control(["noise v(xdut.gl, xdut.gn) VVINS dec 10 1 1e11",
                  "setplot noise2", "print onoise_total"]),
    ]
    return "\n".join(lines) + "\n"


@dataclass
class ZcsComparator:
    threshold:    dict          # (path, storage voltage): V, LX above the node that sets UP
    energy:       float         # J a frame from the rail
    noise:        float         # V rms between the gates, estimate
    gain:         float = 0.75  # attenuator, LX to gate


def cmp_zcs_run(setup, rail=None, v_in=VIN_NOMINAL, storage=(0.8, 1.4)):
    rail = setup.parts.v_rail if rail is None else rail
    folder = setup.folder / "cmp_zcs"
    thresholds, energy = {}, None
    for path, v_sto in [("out", 1.0)] + [("sto", v) for v in storage]:
        name = f"cmp_zcs_{path}_{v_sto:.1f}".replace(".", "v")
        deck = cmp_zcs_deck(setup.netlist, setup.corner(), rail, v_in, v_sto, path, setup.parts)
        log, _ = spice.run(deck, folder, name)
        values = printed(log, ["threshold", "i_idle", "q_active"], name)
        if not -0.099 < values["threshold"] < 0.099:
            raise BlockError(f"{name}: threshold {values['threshold']} V at the search's edge")
        thresholds[(path, v_sto)] = values["threshold"]
        if energy is None:
            energy = -rail * (values["q_active"] + values["i_idle"] * (setup.parts.frame - 11e-6))
    log, _ = spice.run(cmp_zcs_noise_deck(setup.netlist, setup.corner(), rail, v_in, setup.parts),
                       folder, "cmp_zcs_noise")
    return ZcsComparator(thresholds, energy, noise_total(log, "cmp_zcs_noise"))


# ---------------------------------------------------------------------------
# Controller gate netlist: supply power over one frame
# ---------------------------------------------------------------------------
CLOCK_DELAY   = 5e-6
CLOCK_PERIOD  = 10e-6
RESET_RELEASE = 12e-6           # three CLK rises before cycle 30
FIRST_FIRE    = 65e-6           # cycle 1 rise of the first frame after reset
ACTIVE_CYCLES = (-2.25, 1.75)   # from cycle 30 fall, a quarter after the edges
IDLE_CYCLES   = 2               # plain counter cycles that follow

# The kit's cells as Magic extracts them from the kit's layouts, capacitance
# only (flow/kit_cells.py); the kit's own SPICE netlists give no junctions.
EXTRACTED_CELLS = ROOT / "build/cells/kit_cells.spice"

# Wire loads of the unplaced gate netlist: a net's length by its fanout from
# the kit's wire-load table (sky130_fd_sc_hd Liberty, "Small", its default),
# at the capacitance a micron of the flow's signal routes (sky130hd platform,
# met1, correlated RC).
WIRE_LENGTH = [23.2746, 32.1136, 48.4862, 64.0974, 86.2649, 84.2649]   # um, fanout 1 to 6
WIRE_SLOPE  = 8.3631                                                   # um a fanout past 6
WIRE_CAP    = 0.172375e-15                                             # F/um


def wire_length(fanout):
    """Estimated length of a net with the given number of sinks, in um."""
    if fanout < 1:
        return 0.0
    if fanout <= len(WIRE_LENGTH):
        return WIRE_LENGTH[fanout - 1]
    return WIRE_LENGTH[-1] + WIRE_SLOPE * (fanout - len(WIRE_LENGTH))


def wire_loads(text, subckt="ctrl", supplies=("VDD", "VSS")):
    """Estimated wire capacitance of each net of the subcircuit, in F, by node.

    A net's sinks are its cell pins and ports less the one that drives it.
    """
    body = re.search(rf"^\.SUBCKT\s+{subckt}\s+(.*?)^\.ENDS", text, re.M | re.I | re.S)
    if not body:
        raise BlockError(f"no {subckt} subcircuit")
    lines = body.group(1).replace("\n+", " ").splitlines()
    pins = {port: 1 for port in lines[0].split()}
    for line in lines[1:]:
        words = line.split()
        if words and words[0].upper().startswith("X"):
            for net in words[1:-1]:
                pins[net] = pins.get(net, 0) + 1
    return {net.replace("[", "_").replace("]", ""): WIRE_CAP * wire_length(count - 1)
            for net, count in pins.items() if net not in supplies and count > 1}


def logic_deck(netlist_path, header, rail, codes, ncode=13, cells=EXTRACTED_CELLS, wires=True):
    """One frame of the controller's gate netlist.

    cells is the SPICE library that the kit cells come from; wires adds the
    estimated wire load of every net.
    """
    text = Path(netlist_path).read_text()
    match = re.search(r"^\.SUBCKT\s+ctrl\s+(.*\n(?:\+.*\n)*)", text, re.M | re.I)
    if not match:
        raise BlockError(f"{netlist_path}: no ctrl subcircuit")
    ports = match.group(1).replace("+", " ").split()
    inputs = {"CLK": "clk", "RST_N": "rst_n", "HI": "hi", "UP": "up", "VDD": "vdd", "VSS": "0"}
    for index, bit in enumerate(bits(codes[0], 7)):
        inputs[f"INIT_OUT[{index}]"] = "vdd" if bit else "0"
    for index, bit in enumerate(bits(codes[1], 7)):
        inputs[f"INIT_STO[{index}]"] = "vdd" if bit else "0"
    for index, bit in enumerate(bits(ncode, 5)):
        inputs[f"NCODE[{index}]"] = "vdd" if bit else "0"
    inputs["COLD"] = "0"
    outputs = ({"BIAS_EN", "CMP_CLK", "DIV_EN", "FIRE", "SEL", "START", "ZRST"} |
               {f"PCODE[{i}]" for i in range(7)} | {f"NSHOT[{i}]" for i in range(5)})
    nodes, loads = [], []
    for port in ports:
        if port in inputs:
            nodes.append(inputs[port])
        elif port in outputs:
            node = port.lower().replace("[", "_").replace("]", "")
            nodes.append(node)
            loads.append(f"CL_{node} {node} 0 10f")
        else:
            raise BlockError(f"{netlist_path}: ctrl port {port} is not known to the model")

    kit = sorted({name.lower() for name in CELL_PATTERN.findall(text)} |
                 {"sky130_fd_sc_hd__buf_4", "sky130_fd_sc_hd__buf_2"})
    period = CLOCK_PERIOD
    stop = logic_windows()[1][1] + 1e-6
    netlist = text.replace("[", "_").replace("]", "")
    if wires:
        wiring = "".join(f"CW{index} {node} VSS {value:.4g}\n"
                         for index, (node, value) in enumerate(wire_loads(text).items()))
        netlist, count = re.subn(r"^(\.ENDS\b)", lambda m: wiring + m.group(1), netlist,
                                 count=1, flags=re.M | re.I)
        if count != 1:
            raise BlockError(f"{netlist_path}: no .ENDS for the wire loads")
    lines = [
        "controller gate netlist, one frame", header, spice.kit_subcircuits(kit, cells),
        netlist,
        f"VDD vdd 0 {rail}",
        f"VBENCH vbench 0 {rail}",
        f"VCLK clk_s 0 PULSE(0 {rail} {CLOCK_DELAY} 2n 2n {period / 2 - 2e-9:.9g} {period})",
        f"VRST rst_s 0 PWL(0 0 {RESET_RELEASE} 0 {RESET_RELEASE + 2e-9:.9g} {rail})",
        f"VHI hi_s 0 {rail}",
        "XBCLK clk_s 0 0 vbench vbench clk sky130_fd_sc_hd__buf_4",
        "XBRST rst_s 0 0 vbench vbench rst_n sky130_fd_sc_hd__buf_2",
        "XBHI hi_s 0 0 vbench vbench hi sky130_fd_sc_hd__buf_2",
        "XBUP bias_en 0 0 vbench vbench up sky130_fd_sc_hd__buf_2",
        "xctrl " + " ".join(nodes) + " ctrl",
        *loads,
        f".tran 10n {stop:.9g} 0 1u",
        "* The kit cells' flops drop clock edges at reltol 1e-3. Gear, because the",
        "* trapezoidal rule rings the supply current from point to point, which",
        "* leaves a window's charge to chance.",
        ".option reltol=1e-4 klu method=gear",
        *control(["set wr_singlescale", "set wr_vecnames", "save i(vdd) v(fire)", "run",
                  "wrdata supply.txt i(vdd) v(fire)"]),
    ]
    return "\n".join(lines) + "\n"


def logic_windows():
    """Active window around the first FIRE after reset, then idle counter cycles."""
    active = (FIRST_FIRE + ACTIVE_CYCLES[0] * CLOCK_PERIOD, FIRST_FIRE + ACTIVE_CYCLES[1] * CLOCK_PERIOD)
    idle = (active[1], active[1] + IDLE_CYCLES * CLOCK_PERIOD)
    return active, idle


def logic_run(setup, netlist_path, codes, rail=None, ncode=13, cells=EXTRACTED_CELLS,
              wires=True, name="logic"):
    """Logic supply power over one frame.

    Only the cycles around FIRE move more than the frame counter, so the
    frame is built from those cycles and the counter's own cycles, which
    costs a quarter of a whole frame on transistors.
    """
    rail = setup.parts.v_rail if rail is None else rail
    folder = setup.folder / name
    if not Path(cells).exists():
        raise BlockError(f"{cells} is missing; run make first")
    spice.run(logic_deck(netlist_path, setup.corner(), rail, codes, ncode, cells, wires),
              folder, "logic")
    wave = measure.read_wrdata(folder / "supply.txt", ["i(vdd)", "v(fire)"])
    active, idle = logic_windows()
    fires = measure.crossings(wave["time"], wave["v(fire)"], rail / 2, "rise")
    fires = fires[(fires > active[0]) & (fires < idle[1])]
    if len(fires) != 1 or abs(fires[0] - FIRST_FIRE) > CLOCK_PERIOD / 4:
        raise measure.MeasureError(f"logic run: FIRE at {list(fires)}, expected {FIRST_FIRE}")
    return frame_power(wave["time"], -wave["i(vdd)"], rail, active, idle, setup.parts.frame)


def frame_power(time, current, rail, active, idle, frame):
    """Supply power over a frame built from one active window and plain cycles.

    current is drawn from the rail. The idle window holds whole plain clock
    cycles, and the rest of the frame is taken as more of them.
    """
    energy_active = rail * measure.integral(time, current, *active)
    energy_cycle = rail * measure.integral(time, current, *idle) / ((idle[1] - idle[0]) / CLOCK_PERIOD)
    cycles = frame / CLOCK_PERIOD
    active_cycles = (active[1] - active[0]) / CLOCK_PERIOD
    return (energy_active + (cycles - active_cycles) * energy_cycle) / frame
