# ---------------------------------------------------------------------------
# measure.py  Waveform measurements of the converter testbench
# ---------------------------------------------------------------------------
from dataclasses import dataclass

import numpy as np


class MeasureError(Exception):
    pass


# ---------------------------------------------------------------------------
# Reading ngspice output
# ---------------------------------------------------------------------------
def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns {name: array} for the time column ('time') and every name asked
    for. A missing file, a missing column, a short row or a value that is not
    a number raises MeasureError.
    """
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error

    if not header or header[0] != "time":
        raise MeasureError(f"{path}: no header starting with 'time'")
    if not rows:
        raise MeasureError(f"{path}: no data")

    width = len(header)
    for number, row in enumerate(rows, start=2):
        if len(row) != width:
            raise MeasureError(f"{path}:{number}: {len(row)} columns, expected {width}")
    try:
        table = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from error
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: a value is not finite")

    lowered = [name.lower() for name in header]
    columns = {"time": table[:, 0]}
    for name in names:
        if name.lower() not in lowered:
            raise MeasureError(f"{path}: no column {name}")
        columns[name] = table[:, lowered.index(name.lower())]
    if np.any(np.diff(columns["time"]) < 0):
        raise MeasureError(f"{path}: time goes backwards")
    return columns


# ---------------------------------------------------------------------------
# Basic operations on a sampled waveform
# ---------------------------------------------------------------------------
def _window(time, start, stop):
    if not start < stop:
        raise MeasureError(f"empty window {start} to {stop}")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start} to {stop} outside the run {time[0]} to {time[-1]}")


def value_at(time, values, when):
    if when < time[0] or when > time[-1]:
        raise MeasureError(f"time {when} outside the run")
    return float(np.interp(when, time, values))


def integral(time, values, start, stop):
    """Trapezoidal integral of values over [start, stop], ends interpolated."""
    _window(time, start, stop)
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([value_at(time, values, start)], values[inside],
                        [value_at(time, values, stop)]))
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2)


def average(time, values, start, stop):
    return integral(time, values, start, stop) / (stop - start)


def crossings(time, values, level, edge):
    """Times where values cross level, rising or falling, linearly interpolated."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"unknown edge {edge}")
    above = values > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = values[index], values[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def extreme(time, values, start, stop, pick):
    _window(time, start, stop)
    inside = (time >= start) & (time <= stop)
    if not np.any(inside):
        raise MeasureError(f"no sample between {start} and {stop}")
    chosen = values[inside]
    return float(chosen.max() if pick == "max" else chosen.min())


# ---------------------------------------------------------------------------
# Converter figures
# ---------------------------------------------------------------------------
def equilibrium_input(v_in, i_in, voc, r_source):
    """Input the generator settles to, given the converter's mean current at v_in.

    The converter is taken as a resistor Rin = v_in / i_in, so the node
    settles at VOC Rin / (Rs + Rin).
    """
    if i_in <= 0 or v_in <= 0:
        raise MeasureError(f"no input current ({i_in} A at {v_in} V)")
    r_in = v_in / i_in
    return voc * r_in / (r_source + r_in)


def borrowed_power(c_in, v_start, v_stop, duration):
    """Power the input capacitor gave up over the run (negative if it charged)."""
    return c_in * (v_start ** 2 - v_stop ** 2) / 2 / duration


def corrected_delivery(p_delivered, p_source, p_borrowed):
    """Delivered power with the input capacitor's share taken out.

    The converter turned p_source + p_borrowed into p_delivered, so at the
    same efficiency the generator alone gives p_delivered p_source / (p_source
    + p_borrowed).
    """
    drawn = p_source + p_borrowed
    if drawn <= 0:
        raise MeasureError(f"no power drawn from the input ({drawn} W)")
    return p_delivered * p_source / drawn


@dataclass
class Packet:
    fire:       float        # FIRE rising edge, s
    decision:   float        # CMP_CLK rising edge before it, s
    path:       str          # 'out' or 'sto', from SEL
    hi:         bool         # output comparator's decision
    rail:       float        # rail at the decision, V
    peak:       float        # inductor peak current, A
    turn_off:   float        # inductor current when the PMOS opened, A
    energy_out: float        # energy into the rail pin, J
    energy_sto: float        # energy into the storage pin, J
    up:         bool         # ZCS comparator's answer


def packet_faults(packet, nominal_energy, v_rail=1.5, band=0.025):
    """Reasons a packet is not good; an empty list means it is.

    A good packet fired, went where HI said, moved at least half the nominal
    energy into that node, and came from a decision that agreed with the rail
    wherever the rail was more than band from v_rail.
    """
    faults = []
    if packet.peak <= 0:
        faults.append("did not fire")
    wanted = "sto" if packet.hi else "out"
    if packet.path != wanted:
        faults.append(f"went to {packet.path}, HI said {wanted}")
    moved = packet.energy_sto if packet.path == "sto" else packet.energy_out
    if moved < nominal_energy / 2:
        faults.append(f"moved {moved * 1e9:.3f} nJ, under half of {nominal_energy * 1e9:.3f} nJ")
    if packet.rail > v_rail + band and not packet.hi:
        faults.append(f"HI low with the rail at {packet.rail:.4f} V")
    if packet.rail < v_rail - band and packet.hi:
        faults.append(f"HI high with the rail at {packet.rail:.4f} V")
    return faults


def worst_turn_off(packets):
    """Largest |current at PMOS turn-off| as a share of that packet's peak."""
    if not packets:
        raise MeasureError("no packet")
    shares = []
    for packet in packets:
        if packet.peak <= 0:
            raise MeasureError(f"packet at {packet.fire} has no peak current")
        shares.append(abs(packet.turn_off) / packet.peak)
    return max(shares)


def turn_off_by_path(packets):
    """Worst share of peak at turn-off for each path that carried a packet."""
    return {path: worst_turn_off([p for p in packets if p.path == path])
            for path in sorted({p.path for p in packets})}


def pulse_widths(time, values, level):
    """Width of every complete high pulse, in order."""
    rises = crossings(time, values, level, "rise")
    falls = crossings(time, values, level, "fall")
    widths = []
    for rise in rises:
        later = falls[falls > rise]
        if len(later) == 0:
            raise MeasureError(f"pulse rising at {rise} never falls")
        widths.append(float(later[0] - rise))
    return widths


# ---------------------------------------------------------------------------
# Packets of a converter run
# ---------------------------------------------------------------------------
PACKET_SPAN = 5e-6      # FIRE to the controller's UP sample
GATE_START  = 0.2       # share of the rail at which a PMOS gate starts to open it


def find_packets(wave, rail, fire, decision, select, hi, up, rail_node, coil,
                 gate_out, gate_sto, node_out, current_out, node_sto, current_sto):
    """One Packet record for every FIRE rising edge of the run."""
    time = wave["time"]
    half = rail / 2
    decisions = crossings(time, wave[decision], half, "rise")
    packets = []
    for start in crossings(time, wave[fire], half, "rise"):
        earlier = decisions[decisions < start]
        if len(earlier) == 0:
            raise MeasureError(f"FIRE at {start} has no decision before it")
        stop = start + PACKET_SPAN
        if stop > time[-1]:
            raise MeasureError(f"FIRE at {start} too close to the end of the run")

        path = "sto" if value_at(time, wave[select], start) > half else "out"
        gate = gate_sto if path == "sto" else gate_out
        # The switch is taken as open where its gate edge starts, because the
        # storage switch, with only VSTO of drive, is off well before mid-rail.
        openings = crossings(time, wave[gate], GATE_START * rail, "rise")
        openings = openings[(openings > start) & (openings < stop)]
        if len(openings) == 0:
            raise MeasureError(f"packet at {start}: the {path} switch never opened")

        inside = (time >= start) & (time <= stop)
        coil_current = wave[coil]
        packets.append(Packet(
            fire=float(start),
            decision=float(earlier[-1]),
            path=path,
            hi=value_at(time, wave[hi], start) > half,
            rail=value_at(time, wave[rail_node], float(earlier[-1])),
            peak=float(coil_current[inside].max()),
            turn_off=value_at(time, coil_current, float(openings[0])),
            energy_out=integral(time, wave[node_out] * wave[current_out], start, stop),
            energy_sto=integral(time, wave[node_sto] * wave[current_sto], start, stop),
            up=value_at(time, wave[up], stop - 0.2e-6) > half,
        ))
    return packets


def lx_until_strobe(wave, packets, rail):
    """LX highest from each packet's FIRE to the STROBE that follows it."""
    time = wave["time"]
    strobes = crossings(time, wave["v(xcore.strobe)"], rail / 2, "rise")
    highest = []
    for packet in packets:
        strobe = strobes[(strobes > packet.fire) & (strobes < packet.fire + PACKET_SPAN)]
        if len(strobe) == 0:
            raise MeasureError(f"packet at {packet.fire}: no STROBE")
        highest.append(extreme(time, wave["v(lx)"], packet.fire, strobe[0], "max"))
    return highest


def lx_range(wave, start, stop):
    """LX lowest and highest against the chip's own VSS over [start, stop]."""
    lx = wave["v(lx)"] - wave["v(vss)"]
    return (extreme(wave["time"], lx, start, stop, "min"),
            extreme(wave["time"], lx, start, stop, "max"))


def terminal_pairs(wave, devices, start, stop):
    """Largest voltage across any two terminals of any device over [start, stop].

    devices maps a device name to the columns of its terminals. Returns the
    voltage and the device and pair that set it.
    """
    time = wave["time"]
    _window(time, start, stop)
    inside = (time >= start) & (time <= stop)
    if not np.any(inside):
        raise MeasureError(f"no sample between {start} and {stop}")
    worst, where = -1.0, ""
    for device, nodes in devices.items():
        if len(nodes) < 2:
            raise MeasureError(f"{device}: fewer than two terminals")
        for index, first in enumerate(nodes):
            for second in nodes[index + 1:]:
                across = float(np.max(np.abs(wave[first][inside] - wave[second][inside])))
                if across > worst:
                    worst, where = across, f"{device} {first} to {second}"
    return worst, where


def damping_margin(wave, packets, rail, decided, up, gate, v_in, turn_on=0.2):
    """Least time from the ZCS decision, and from UP where it rose, to the
    damping switch's gate passing v_in + turn_on, over every packet."""
    time = wave["time"]
    half = rail / 2
    decisions = crossings(time, wave[decided], half, "rise")
    ups = crossings(time, wave[up], half, "rise")
    opens = crossings(time, wave[gate] - wave[v_in], turn_on, "rise")
    margins = []
    for packet in packets:
        span = (packet.fire, packet.fire + PACKET_SPAN)
        decision = decisions[(decisions > span[0]) & (decisions < span[1])]
        if len(decision) == 0:
            raise MeasureError(f"packet at {packet.fire}: no ZCS decision")
        latched = decision[0]
        rose = ups[(ups > span[0]) & (ups < span[1])]
        if len(rose):
            latched = max(latched, rose[0])
        closing = opens[(opens > span[0]) & (opens < span[1])]
        if len(closing) == 0:
            raise MeasureError(f"packet at {packet.fire}: the damping switch never closed")
        margins.append(float(closing[0] - latched))
    return min(margins)


# columns that converter_figures reads
CONVERTER_COLUMNS = ["v(vin_ext)", "i(l1)", "i(lpin1)", "v(vout)", "i(vm_out)", "v(vsto)",
                     "i(vm_sto)", "v(vdd)", "v(vout_ext)", "v(zrst)", "v(lx)", "v(vin)",
                     "v(vss)", "v(xcore.strobe)"]


def converter_figures(wave, packets, start, stop, parts, p_logic, control_pins,
                      expected_packets=8, devices=None):
    """Figures of an eight-packet run over the window [start, stop].

    devices, when given, maps each switch and driver stage to its terminal
    columns for the largest terminal-pair voltage.
    """
    needed = CONVERTER_COLUMNS + [f"i(vm_{pin})" for pin in control_pins]
    needed += [node for nodes in (devices or {}).values() for node in nodes]
    missing = [name for name in needed if name not in wave]
    if missing:
        raise MeasureError(f"no column {', '.join(missing)}")
    time = wave["time"]
    duration = stop - start
    mean = lambda values: average(time, values, start, stop)            # noqa: E731

    inside = [p for p in packets if start <= p.fire <= stop]
    if len(inside) != expected_packets:
        raise MeasureError(f"{len(inside)} packets in the window, expected {expected_packets}")

    # input side
    v_in = wave["v(vin_ext)"]
    i_in = wave["i(l1)"] + wave["i(lpin1)"]
    v_in_avg = mean(v_in)
    p_in = mean(v_in * i_in)
    p_source = mean((parts.voc - v_in) / parts.r_source * v_in)
    p_borrowed = borrowed_power(parts.c_in, value_at(time, v_in, start),
                                value_at(time, v_in, stop), duration)

    # delivered and control power
    p_out = mean(wave["v(vout)"] * wave["i(vm_out)"])
    p_sto = mean(wave["v(vsto)"] * wave["i(vm_sto)"])
    p_blocks = {pin: mean(wave["v(vdd)"] * wave[f"i(vm_{pin})"]) for pin in control_pins}
    p_ctrl = sum(p_blocks.values()) + p_logic
    p_delivered = corrected_delivery(p_out + p_sto, p_source, p_borrowed)
    p_net = p_delivered - p_ctrl

    good = [p for p in inside if not packet_faults(p, parts.p_available / parts.frame_rate)]
    rail = wave["v(vout_ext)"]
    half = parts.v_rail / 2

    # LX before STROBE, and the ring left when ZRST releases
    lx_peak = max(lx_until_strobe(wave, inside, parts.v_rail))
    releases = crossings(time, wave["v(zrst)"], half, "fall")
    ring = 0.0
    for packet in inside:
        release = releases[(releases < packet.fire) & (releases > packet.fire - PACKET_SPAN - 1e-6)]
        if len(release) == 0:
            raise MeasureError(f"packet at {packet.fire}: no ZRST release before it")
        ring = max(ring, abs(value_at(time, wave["v(lx)"] - wave["v(vin)"], release[-1])))

    figures = {
        "vin_avg_mV": v_in_avg * 1e3,
        "vin_eq_mV": equilibrium_input(v_in_avg, mean(i_in), parts.voc, parts.r_source) * 1e3,
        "pin_uW": p_in * 1e6,
        "pcin_uW": p_borrowed * 1e6,
        "pout_uW": p_out * 1e6,
        "psto_uW": p_sto * 1e6,
        "pnet_uW": p_net * 1e6,
        "pnet_raw_uW": (p_out + p_sto - p_ctrl) * 1e6,
        "eff_pct": 100 * p_net / parts.p_available,
        "vout_min_V": extreme(time, rail, start, stop, "min"),
        "vout_max_V": extreme(time, rail, start, stop, "max"),
        "izcs_pct": 100 * worst_turn_off(inside),
        **{f"izcs_{path}_pct": 100 * share for path, share in turn_off_by_path(inside).items()},
        "packets_ok": len(good),
        "packets_out": sum(p.path == "out" for p in inside),
        "paths_used": len({p.path for p in inside}),
        "pctrl_nW": p_ctrl * 1e9,
        "lx_max_V": lx_peak,
        "lx_ring_mV": ring * 1e3,
    }
    figures["lx_min_V"], figures["lx_max_all_V"] = lx_range(wave, start, stop)
    if devices:
        figures["vpair_max_V"], _ = terminal_pairs(wave, devices, start, stop)
    for pin, power in p_blocks.items():
        figures[f"pctrl_{pin}_nW"] = power * 1e9
    figures["pctrl_logic_nW"] = p_logic * 1e9
    return figures
