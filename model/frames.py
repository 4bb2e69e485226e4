# ---------------------------------------------------------------------------
# frames.py  Frame-by-frame records of the converter
# ---------------------------------------------------------------------------
from dataclasses import dataclass, field

import numpy as np

from model.packet import packet_with_droop
from model.steady import CODE_MAX

SEED = 1


# ---------------------------------------------------------------------------
# Controller rules
# ---------------------------------------------------------------------------
class TodayController:
    """SEL from HI, the trimmed NMOS on-time, one PMOS code per path stepped by UP."""

    def __init__(self, corner, code_out, code_sto):
        self.corner = corner
        self.codes = {"out": code_out, "sto": code_sto}
        self.starting = {"out": False, "sto": False}

    def nmos_time(self, path):
        return self.corner.t_n

    def plan(self, hi):
        path = "sto" if hi else "out"
        t_n = self.nmos_time(path) + self.corner.extra_n
        t_p = self.corner.pmos_table[self.codes[path]] + self.corner.extra_p[path]
        return path, t_n, t_p

    def update(self, path, up):
        step = 1 if up else -1
        self.codes[path] = min(CODE_MAX, max(0, self.codes[path] + step))


class StartController(TodayController):
    """The start mode after a reset with COLD high.

    Each path starts from a short pair of on-times and lets them grow: UP
    adds one PMOS code, or takes a unit off the start length once the code
    is at its top; no UP adds a unit to the start length, until the length
    reaches the trimmed NMOS on-time and the path leaves the start mode.
    Below BASE_UNITS the one-shot runs with START high and the binary
    capacitors alone; from there the base capacitor stands for BASE_UNITS.
    """

    BASE_UNITS = 19
    FIRST      = {"out": (8, 24)}       # start length, PMOS code

    def __init__(self, corner, init_sto):
        super().__init__(corner, self.FIRST["out"][1], init_sto // 2)
        self.lengths = {"out": self.FIRST["out"][0], "sto": 0}
        self.starting = {"out": True, "sto": True}
        self.end = self.BASE_UNITS + corner.ncode

        # The binary capacitors are the same in both modes, so the unit of
        # the START table serves the trimmed side too.
        table = corner.start_table
        self.floor = table[0]
        self.steps = [table[1 << bit] - table[0] for bit in range(5)]
        self.unit = (table[16] - table[0]) / 16

    def start_time(self, length):
        if length < self.BASE_UNITS:
            return self.floor + sum(step for bit, step in enumerate(self.steps) if length >> bit & 1)
        return self.corner.t_n - (self.end - length) * self.unit

    def nmos_time(self, path):
        if self.starting[path]:
            return self.start_time(self.lengths[path])
        return self.corner.t_n

    def update(self, path, up):
        if not self.starting[path]:
            super().update(path, up)
        elif up and self.codes[path] < CODE_MAX:
            self.codes[path] += 1
        elif up:
            self.lengths[path] = max(0, self.lengths[path] - 1)
        elif self.lengths[path] >= self.end:
            self.starting[path] = False
        else:
            self.lengths[path] += 1


# ---------------------------------------------------------------------------
# Records
# ---------------------------------------------------------------------------
@dataclass
class Record:
    v_in:        list = field(default_factory=list)     # V at each packet
    v_in_mean:   list = field(default_factory=list)     # V over each frame
    v_out_low:   list = field(default_factory=list)     # V at each decision
    v_out_high:  list = field(default_factory=list)     # V just after each packet
    v_sto:       list = field(default_factory=list)
    path:        list = field(default_factory=list)
    code_out:    list = field(default_factory=list)
    code_sto:    list = field(default_factory=list)
    starting:    list = field(default_factory=list)     # paths still in the start mode
    i_peak:      list = field(default_factory=list)
    i_off:       list = field(default_factory=list)
    up:          list = field(default_factory=list)
    energy_out:  list = field(default_factory=list)     # J into the rail pin
    energy_sto:  list = field(default_factory=list)     # J into the storage pin
    energy_ctrl: list = field(default_factory=list)     # J from the rail for control

    def array(self, name):
        return np.array(getattr(self, name))

    def efficiency(self, parts):
        """Net power over the record against the power available."""
        net = sum(self.energy_out) + sum(self.energy_sto) - sum(self.energy_ctrl)
        return 100 * net * parts.frame_rate / len(self.v_in) / parts.p_available


def run_frames(corner, controller, frames, v_in, v_out, v_sto, load=None, seed=SEED,
               stop_storage=None):
    """One packet a frame: decision, packet, UP, then the frame's own drain and recharge.

    load(frame) gives the rail load in W at the nominal rail, else the parts'
    own. Noise from both comparators is drawn from a fixed seed.
    """
    parts = corner.outside
    switches = corner.switches_cached
    random = np.random.default_rng(seed)
    frame = parts.frame
    recharge = np.exp(-frame / (parts.r_source * parts.c_in))
    rail_noise = 2 * corner.noise_rail_cmp
    record = Record()

    for index in range(frames):
        p_load = parts.p_load if load is None else load(index)
        r_load = parts.v_rail ** 2 / p_load

        # decision and packet
        hi = v_out + rail_noise * random.standard_normal() > corner.rail_threshold
        path, t_n, t_p = controller.plan(hi)
        node = v_out if path == "out" else v_sto
        shot = packet_with_droop(v_in, node, v_out, t_n, t_p, path, switches, v_sto, parts)
        # A PMOS that pinched off before it was opened leaves LX ringing down
        # towards VIN by STROBE, which the comparator reads as a fall.
        sensed = shot.i_off + corner.zcs_noise_current(path) * random.standard_normal()
        up = sensed > corner.zcs_current(path, v_sto) and not shot.pinched
        controller.update(path, up)

        record.v_in.append(v_in)
        record.v_out_low.append(v_out)
        record.path.append(path)
        record.code_out.append(controller.codes["out"])
        record.code_sto.append(controller.codes["sto"])
        record.starting.append(sum(controller.starting.values()))
        record.i_peak.append(shot.i_peak)
        record.i_off.append(shot.i_off)
        record.up.append(up)

        # node energies
        v_in -= shot.charge_in / parts.c_in
        to_rail = shot.energy_rail + (shot.energy_node if path == "out" else 0.0)
        v_out = np.sqrt(v_out ** 2 + 2 * to_rail / parts.c_out)
        if path == "sto":
            v_sto += shot.energy_node / (parts.c_sto * v_sto)
        record.v_out_high.append(v_out)
        record.v_sto.append(v_sto)
        record.energy_out.append(to_rail)
        record.energy_sto.append(shot.energy_node if path == "sto" else 0.0)

        # rest of the frame
        control = corner.control_energy(path, v_sto)
        record.energy_ctrl.append(control)
        v_after = v_in
        v_in = parts.voc + (v_in - parts.voc) * recharge
        record.v_in_mean.append(parts.voc + (v_after - parts.voc) * (1 - recharge)
                                / (frame / (parts.r_source * parts.c_in)))
        v_out = np.sqrt(max(v_out ** 2 - 2 * control / parts.c_out, 0.0))
        v_out *= np.exp(-frame / (r_load * parts.c_out))
        if stop_storage is not None and v_sto >= stop_storage:
            break
    return record


# ---------------------------------------------------------------------------
# Figures of a record
# ---------------------------------------------------------------------------
def settling_frame(values, target, band):
    """First frame from which every value stays within band of target."""
    outside = np.nonzero(np.abs(np.asarray(values) - target) > band)[0]
    if len(outside) == 0:
        return 0
    if outside[-1] == len(values) - 1:
        raise ValueError(f"record ends still outside {band} of {target}")
    return int(outside[-1] + 1)


def turn_off_extremes(record):
    """Worst forward and worst reverse current at PMOS turn-off, with their peaks."""
    current = record.array("i_off")
    peak = record.array("i_peak")
    forward = int(np.argmax(current))
    reverse = int(np.argmin(current))
    return {
        "forward": (current[forward], current[forward] / peak[forward], forward),
        "reverse": (current[reverse], current[reverse] / peak[reverse], reverse),
    }


def lx_before_strobe(corner, record, index):
    """LX at STROBE for the packet at index: the current left charges LX alone.

    Returns the capacitance-only estimate and the same with LX held by the
    PMOS well diode at the rail.
    """
    path = record.path[index]
    node = record.v_out_low[index] if path == "out" else record.v_sto[index]
    current = max(record.i_off[index], 0.0)
    c_lx = corner.switches["c_lx"]
    estimate = node + corner.coupling[path] + current * corner.sense_window(path) / c_lx
    clamp = record.v_out_high[index] + float(corner.switches_cached.diode(np.array(current)))
    return estimate, min(estimate, clamp)
