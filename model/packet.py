# ---------------------------------------------------------------------------
# packet.py  Energy, charge and losses of one packet
# ---------------------------------------------------------------------------
from dataclasses import dataclass, field

import numpy as np

from model.parts import Outside

GRID = 400                  # current points a phase
SMALL_CURRENT = 0.25e-3     # A, below this the well table is a floating node, not a diode
REVERSE_LIMIT = 0.3         # V, reverse drop at which a PMOS is taken as pinched off


@dataclass
class Switches:
    """Switch drops against current, as the power stage's block run gives them.

    Every drop is LX less the node that the switch ties it to, for a current
    into LX; mps holds one table for each storage voltage of the sweep.
    """
    current:  np.ndarray
    mn:       np.ndarray
    mpo:      np.ndarray
    mps:      dict
    well:     np.ndarray
    c_lx:     float                 # F on LX, pad included

    def drop(self, path, current, v_sto=None):
        if path == "mn":
            table = self.mn
        elif path == "out":
            table = self.mpo
        else:
            table = self.mps_table(v_sto)
        return np.interp(current, self.current, table)

    def mps_table(self, v_sto):
        grid = sorted(self.mps)
        if v_sto <= grid[0]:
            return self.mps[grid[0]]
        if v_sto >= grid[-1]:
            return self.mps[grid[-1]]
        upper = next(index for index, value in enumerate(grid) if value >= v_sto)
        low, high = grid[upper - 1], grid[upper]
        weight = (v_sto - low) / (high - low)
        return (1 - weight) * self.mps[low] + weight * self.mps[high]

    def diode(self, current):
        """Well diode of both PMOS switches, LX above the rail."""
        clamp = np.interp(SMALL_CURRENT, self.current, self.well)
        forward = np.interp(current, self.current, self.well)
        return np.where(current < SMALL_CURRENT, clamp, forward)


@dataclass
class Packet:
    path:          str
    v_in:          float        # V, input while the packet flows
    v_node:        float        # V, node served
    i_peak:        float        # A
    i_off:         float        # A, inductor current when the PMOS opens
    t_zero:        float        # s, from NMOS off to zero current
    charge_in:     float        # C drawn from the input node
    energy_in:     float        # J drawn from the input node
    energy_node:   float        # J into the node served, PMOS phase
    energy_rail:   float        # J into the rail through the well diode after turn-off
    losses:        dict = field(default_factory=dict)
    pinched:       bool = False     # the PMOS stopped carrying before it was opened

    @property
    def energy_delivered(self):
        return self.energy_node + self.energy_rail


def _cumulative(values, points):
    """Running trapezoidal integral of values over points, from the first point."""
    steps = (values[1:] + values[:-1]) * np.diff(points) / 2
    return np.concatenate(([0.0], np.cumsum(steps)))


def charge_phase(v_in, t_n, switches, parts=Outside()):
    """NMOS on for t_n: L di/dt = Vin - (R_L + 3 R_pin) i - V_MN(i).

    Integrated over current, dt = L di / (Vin - R i - V_MN(i)), so the peak is
    where the running time reaches t_n.
    """
    resistance = parts.r_coil + 3 * parts.r_pin
    top = 1.5 * v_in * t_n / parts.inductance + 1e-4
    current = np.linspace(0.0, top, GRID)
    across = v_in - resistance * current - switches.drop("mn", current)
    if np.any(across <= 0):
        raise ValueError(f"the NMOS phase cannot reach {top} A from {v_in} V")
    time = _cumulative(parts.inductance / across, current)
    if time[-1] < t_n:
        raise ValueError("current grid too short for the on-time")
    peak = float(np.interp(t_n, time, current))
    inside = current <= peak
    grid = np.concatenate((current[inside], [peak]))
    dt = parts.inductance / np.interp(grid, current, across)
    charge = _cumulative(grid * dt, grid)[-1]
    loss_coil = _cumulative(resistance * grid ** 2 * dt, grid)[-1]
    loss_mn = _cumulative(switches.drop("mn", grid) * grid * dt, grid)[-1]
    return peak, charge, loss_coil, loss_mn


def discharge_phase(v_in, v_node, i_start, t_p, path, switches, v_sto, parts=Outside()):
    """PMOS on for t_p: L di/dt = -(Vnode - Vin + V_P(i) + R i), through zero if t_p runs on.

    Returns the current at turn-off, the time to zero current, the charge
    drawn, the node energy and losses up to turn-off, and whether the switch
    pinched off before it was opened.
    """
    resistance = parts.r_coil + 3 * parts.r_pin
    current = np.linspace(i_start, -i_start, GRID)
    drop = switches.drop(path, current, v_sto)
    across = v_node - v_in + drop + resistance * current

    # A PMOS whose reverse current pulls LX more than REVERSE_LIMIT under its
    # node has pinched off. The current then stays where it stopped until
    # the switch opens, so the grid ends there.
    carried = (across > 0) & (drop > -REVERSE_LIMIT)
    if not carried[0] or not np.all(carried[current >= 0]):
        raise ValueError(f"the {path} switch cannot reset the inductor into {v_node} V")
    last = np.argmin(carried) if not np.all(carried) else len(current)
    cut = last < len(current)
    current, across = current[:last], across[:last]
    time = _cumulative(parts.inductance / across, -current)
    pinched = bool(cut and t_p >= time[-1])
    t_zero = float(np.interp(0.0, -current, time))
    i_off = float(np.interp(t_p, time, current)) if t_p < time[-1] else float(current[-1])
    inside = current >= i_off
    grid = np.concatenate((current[inside], [i_off]))
    dt = parts.inductance / np.interp(-grid, -current, across)
    charge = -_cumulative(grid * dt, grid)[-1]
    loss_coil = -_cumulative(resistance * grid ** 2 * dt, grid)[-1]
    loss_switch = -_cumulative(switches.drop(path, grid, v_sto) * grid * dt, grid)[-1]
    return i_off, t_zero, charge, v_node * charge, loss_coil, loss_switch, pinched


def diode_phase(v_in, v_rail, i_off, switches, parts=Outside()):
    """Forward current left at turn-off lifts LX onto the well diode into the rail."""
    if i_off <= 0:
        return 0.0, 0.0, 0.0
    current = np.linspace(i_off, 0.0, GRID // 4)
    across = v_rail - v_in + switches.diode(current) + parts.r_coil * current
    dt = parts.inductance / across
    charge = -_cumulative(current * dt, current)[-1]
    loss = -_cumulative(switches.diode(current) * current * dt, current)[-1]
    return charge, v_rail * charge, loss


def packet(v_in, v_node, v_rail, t_n, t_p, path, switches, v_sto=None, parts=Outside()):
    """One packet from an input at v_in into v_node ('out' or 'sto').

    The LX capacitance takes C Vnode^2 / 2 from the coil as LX rises, gives
    C (Vend - Vin)^2 / 2 to the damping switch and C Vin^2 / 2 to the NMOS at
    the next packet, and returns C (Vend - Vin) of charge to the input.
    """
    c_lx = switches.c_lx
    peak, charge_n, coil_n, loss_mn = charge_phase(v_in, t_n, switches, parts)
    stored = parts.inductance * peak ** 2 / 2
    lift = c_lx * v_node ** 2 / 2
    i_start = np.sqrt(max(stored - lift, 0.0) * 2 / parts.inductance)
    i_off, t_zero, charge_p, energy_node, coil_p, loss_p, pinched = discharge_phase(
        v_in, v_node, i_start, t_p, path, switches, v_sto, parts)
    charge_d, energy_rail, loss_diode = diode_phase(v_in, v_rail, i_off, switches, parts)

    v_end = v_rail + float(switches.diode(np.array(SMALL_CURRENT))) if i_off > 0 else v_node
    returned = c_lx * (v_end - v_in)
    charge_in = charge_n + charge_p + charge_d - returned
    losses = {
        "coil":     coil_n + coil_p,
        "nmos":     loss_mn,
        "pmos":     loss_p,
        "diode":    loss_diode,
        "lx":       c_lx * ((v_end - v_in) ** 2 + v_in ** 2) / 2,
        "residual": parts.inductance * i_off ** 2 / 2 if i_off < 0 else 0.0,
    }
    return Packet(path, v_in, v_node, peak, i_off, t_zero, charge_in, v_in * charge_in,
                  energy_node, energy_rail, losses, pinched)


def packet_with_droop(v_in, v_node, v_rail, t_n, t_p, path, switches, v_sto=None, parts=Outside()):
    """Packet at the mean input over its own charge: CIN sags by Q / CIN while it flows."""
    first = packet(v_in, v_node, v_rail, t_n, t_p, path, switches, v_sto, parts)
    mean_input = v_in - first.charge_in / (2 * parts.c_in)
    return packet(mean_input, v_node, v_rail, t_n, t_p, path, switches, v_sto, parts)


def ideal_ontime(v_in, v_node, t_n, parts=Outside()):
    """PMOS time to zero current with ideal switches and no resistance."""
    return t_n * v_in / (v_node - v_in)
