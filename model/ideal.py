# ---------------------------------------------------------------------------
# ideal.py  Packet equations with ideal switches
# ---------------------------------------------------------------------------
from model.parts import Outside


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
