# ---------------------------------------------------------------------------
# steady.py  Steady-state packet model of the converter
# ---------------------------------------------------------------------------
"""Discontinuous-conduction packet equations, with ideal switches.

Each frame fires one packet: the NMOS stores it for tN, a PMOS empties it
into the node the output comparator chose for tP.
"""

from dataclasses import dataclass, field
import math


@dataclass(frozen=True)
class Outside:
    """Lumped parts outside the IP, as in the converter testbench."""
    voc:         float = 0.600       # V, generator open-circuit voltage
    r_source:    float = 20e3        # Ohm, generator resistance
    inductance:  float = 22e-6       # H
    c_in:        float = 220e-9      # F
    c_out:       float = 47e-9       # F
    frame_rate:  float = 100e3 / 32  # Hz, one packet a frame
    v_rail:      float = 1.5         # V, regulated output
    p_load:      float = 1e-6        # W, load on the rail

    @property
    def p_available(self):
        return self.voc ** 2 / (4 * self.r_source)


# ---------------------------------------------------------------------------
# One packet
# ---------------------------------------------------------------------------
def peak_current(v_in, t_n, parts=Outside()):
    return v_in * t_n / parts.inductance


def pmos_time(v_in, v_node, i_peak, parts=Outside()):
    """Time for the inductor current to fall from i_peak to zero into v_node."""
    return parts.inductance * i_peak / (v_node - v_in)


def packet_charge(v_in, v_node, t_n, parts=Outside()):
    """Charge drawn from the input node during one packet."""
    i_peak = peak_current(v_in, t_n, parts)
    return i_peak * (t_n + pmos_time(v_in, v_node, i_peak, parts)) / 2


def packet_energy(v_in, v_node, t_n, parts=Outside()):
    """Energy delivered into v_node by one packet."""
    i_peak = peak_current(v_in, t_n, parts)
    return v_node * i_peak * pmos_time(v_in, v_node, i_peak, parts) / 2


def input_resistance(v_in, v_node, t_n, parts=Outside()):
    """Rin = 2 L (1 - Vin/Vnode) / (tN^2 f)."""
    return 2 * parts.inductance * (1 - v_in / v_node) / (t_n ** 2 * parts.frame_rate)


# ---------------------------------------------------------------------------
# Path mix and equilibrium
# ---------------------------------------------------------------------------
def output_share(v_in, v_sto, t_n, p_rail, parts=Outside()):
    """Share of packets the rail needs to carry p_rail, the rest to storage."""
    per_packet = packet_energy(v_in, parts.v_rail, t_n, parts) * parts.frame_rate
    return min(1.0, p_rail / per_packet)


def mean_charge(v_in, v_sto, t_n, p_rail, parts=Outside()):
    share = output_share(v_in, v_sto, t_n, p_rail, parts)
    return (share * packet_charge(v_in, parts.v_rail, t_n, parts)
            + (1 - share) * packet_charge(v_in, v_sto, t_n, parts))


def equilibrium_input(v_sto, t_n, p_rail, parts=Outside()):
    """Input voltage where the generator current equals the packets' mean current.

    (VOC - Vin) / Rs = f Q(Vin), solved by bisection: the left side falls and
    the right side rises with Vin.
    """
    def excess(v_in):
        supplied = (parts.voc - v_in) / parts.r_source
        drawn = parts.frame_rate * mean_charge(v_in, v_sto, t_n, p_rail, parts)
        return supplied - drawn

    low, high = 1e-3, parts.voc
    for _ in range(60):
        middle = (low + high) / 2
        if excess(middle) > 0:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def matched_ontime(v_sto, p_rail, parts=Outside()):
    """NMOS on-time that puts the equilibrium input at VOC / 2."""
    v_in = parts.voc / 2
    wanted = (parts.voc - v_in) / parts.r_source / parts.frame_rate

    low, high = 50e-9, 5e-6
    for _ in range(60):
        middle = (low + high) / 2
        if mean_charge(v_in, v_sto, middle, p_rail, parts) < wanted:
            low = middle
        else:
            high = middle
    return (low + high) / 2


# ---------------------------------------------------------------------------
# Codes and starting point for a transistor run
# ---------------------------------------------------------------------------
def nearest_code(table, target):
    """Code whose measured time is nearest the target; table[code] in seconds."""
    return min(range(len(table)), key=lambda code: abs(table[code] - target))


@dataclass
class SteadyState:
    v_in:       float
    v_out:      float
    i_peak:     float
    share_out:  float
    t_p_out:    float
    t_p_sto:    float
    code_out:   int = 0
    code_sto:   int = 0
    extra:      dict = field(default_factory=dict)


def steady_state(v_sto, t_n, p_rail, pmos_table=None, sto_drop=0.0, parts=Outside()):
    """Equilibrium of one corner: input, codes and a rail value to start from.

    sto_drop is the extra voltage the storage switch holds across itself while
    it conducts, which shortens the storage packet's tP.
    """
    v_in = equilibrium_input(v_sto, t_n, p_rail, parts)
    i_peak = peak_current(v_in, t_n, parts)
    t_p_out = pmos_time(v_in, parts.v_rail, i_peak, parts)
    t_p_sto = pmos_time(v_in, v_sto + sto_drop, i_peak, parts)
    share = output_share(v_in, v_sto, t_n, p_rail, parts)

    # rail sawtooth: it sags each frame and an output packet lifts it
    sag = p_rail / (parts.frame_rate * parts.c_out * parts.v_rail)
    v_out = parts.v_rail - sag / 2

    state = SteadyState(v_in, v_out, i_peak, share, t_p_out, t_p_sto)
    if pmos_table is not None:
        state.code_out = nearest_code(pmos_table, t_p_out)
        state.code_sto = nearest_code(pmos_table, t_p_sto)
    return state
