# ---------------------------------------------------------------------------
# steady.py  Steady state of the converter at one corner
# ---------------------------------------------------------------------------
from dataclasses import dataclass, field, replace

import numpy as np

from model.packet import packet

CODE_MAX = 127


@dataclass
class SteadyState:
    v_in:        float          # V, input equilibrium
    v_out:       float          # V, rail just before a decision
    v_sto:       float
    share_out:   float          # packets to the rail
    i_peak:      float          # A, mean of both paths
    code_out:    int            # lowest code that answers DOWN
    code_sto:    int
    p_source:    float          # W from the generator
    p_out:       float          # W into the rail pin
    p_sto:       float          # W into the storage pin
    p_ctrl:      float          # W from the rail for control, drivers, logic and leakage
    zero_code:   dict = field(default_factory=dict)      # path: lowest code past zero current
    losses:      dict = field(default_factory=dict)      # W by cause
    i_off:       dict = field(default_factory=dict)      # path: worst A at turn-off
    share_off:   dict = field(default_factory=dict)      # path: worst share of peak

    charge_in:   float = 0.0    # C, mean charge a packet
    share_clamped: bool = False  # the load wants more than every packet to the rail

    def v_in_after(self, parts, elapsed):
        """Input on its sawtooth, elapsed seconds after a packet.

        The packet drops CIN by Q / CIN at once, and the generator recharges
        it towards VOC over the frame, about the mean v_in.
        """
        tau = parts.r_source * parts.c_in
        drop = self.charge_in / parts.c_in
        recovery = np.exp(-parts.frame / tau)
        low = parts.voc - drop / (1 - recovery)
        mean = parts.voc + (low - parts.voc) * tau / parts.frame * (1 - recovery)
        low += self.v_in - mean
        return parts.voc + (low - parts.voc) * np.exp(-elapsed / tau)

    @property
    def p_net(self):
        return self.p_out + self.p_sto - self.p_ctrl

    def efficiency(self, parts):
        return 100 * self.p_net / parts.p_available


def ontimes(corner, path, code):
    """NMOS and PMOS conduction times of a packet, driver delays included."""
    return corner.t_n + corner.extra_n, corner.pmos_table[code] + corner.extra_p[path]


def path_packet(corner, path, code, v_in, v_out, v_sto, t_n=None):
    """Packet at the input's mean over the frame, which is its mean while the packet flows."""
    parts, switches = corner.outside, corner.switches_cached
    t_n_default, t_p = ontimes(corner, path, code)
    node = v_out if path == "out" else v_sto
    return packet(v_in, node, v_out, t_n_default if t_n is None else t_n, t_p, path,
                  switches, v_sto, parts)


def settled_code(corner, path, v_in, v_out, v_sto, t_n=None):
    """Lowest code whose packet answers DOWN.

    The search then alternates between this code and the one below, so a
    packet of each stands for the path in steady state.
    """
    threshold = corner.zcs_current(path, v_sto)

    def up(code):
        return path_packet(corner, path, code, v_in, v_out, v_sto, t_n).i_off > threshold

    if not up(0):
        return 0
    if up(CODE_MAX):
        return CODE_MAX
    low, high = 0, CODE_MAX
    while high - low > 1:
        middle = (low + high) // 2
        if up(middle):
            low = middle
        else:
            high = middle
    return high


def zero_current_code(corner, path, v_in, v_out, v_sto, t_n=None):
    """Lowest code whose packet ends at or past zero current."""
    def reverse(code):
        return path_packet(corner, path, code, v_in, v_out, v_sto, t_n).i_off <= 0

    if reverse(0):
        return 0
    if not reverse(CODE_MAX):
        return CODE_MAX
    low, high = 0, CODE_MAX
    while high - low > 1:
        middle = (low + high) // 2
        if reverse(middle):
            high = middle
        else:
            low = middle
    return high


def limit_cycle(corner, path, code, v_in, v_out, v_sto, t_n=None):
    codes = [max(code - 1, 0), code]
    return [path_packet(corner, path, c, v_in, v_out, v_sto, t_n) for c in codes]


def _mean(packets, name):
    return float(np.mean([getattr(p, name) for p in packets]))


def steady_state(corner, v_sto, parts=None, t_n=None, codes=None, iterations=5):
    """Input equilibrium, path mix and codes, with the search in its limit cycle.

    The rail sits at the rail comparator's threshold. The share of packets
    to the rail is what carries the load and the control power, and the
    input settles where the generator's current (VOC - Vin) / Rs equals the
    packets' mean charge times the frame rate. codes, when given, hold each
    path's search at that code instead of the one the model finds.
    """
    parts = corner.outside if parts is None else parts
    corner = corner.with_parts(parts)
    v_out = corner.rail_threshold
    frame_rate = parts.frame_rate
    load = v_out ** 2 / parts.r_load
    v_in = parts.voc / 2
    share = 0.5
    fixed = codes

    for _ in range(iterations):
        if fixed is None:
            codes = {path: settled_code(corner, path, v_in, v_out, v_sto, t_n)
                     for path in ("out", "sto")}

        def mix(v_in):
            packets = {path: limit_cycle(corner, path, codes[path], v_in, v_out, v_sto, t_n)
                       for path in ("out", "sto")}
            to_rail = {path: _mean(packets[path], "energy_rail") for path in packets}
            to_rail["out"] += _mean(packets["out"], "energy_node")
            control = {path: corner.control_energy(path, v_sto) for path in packets}
            denominator = to_rail["out"] - to_rail["sto"] - control["out"] + control["sto"]
            wanted = load / frame_rate + control["sto"] - to_rail["sto"]
            clamped = denominator <= 0 or wanted > denominator
            share = 1.0 if clamped else max(0.0, wanted / denominator)
            charge = (share * _mean(packets["out"], "charge_in")
                      + (1 - share) * _mean(packets["sto"], "charge_in"))
            return share, charge, packets, clamped

        low, high = 0.02, parts.voc * 0.98
        for _ in range(30):
            middle = (low + high) / 2
            share, charge, _, _ = mix(middle)
            if (parts.voc - middle) / parts.r_source > frame_rate * charge:
                low = middle
            else:
                high = middle
        v_in = (low + high) / 2

    share, charge, packets, clamped = mix(v_in)
    weights = {"out": share, "sto": 1 - share}
    p_out = frame_rate * (share * (_mean(packets["out"], "energy_node")
                                   + _mean(packets["out"], "energy_rail"))
                          + (1 - share) * _mean(packets["sto"], "energy_rail"))
    p_sto = frame_rate * (1 - share) * _mean(packets["sto"], "energy_node")
    p_ctrl = frame_rate * sum(weights[path] * corner.control_energy(path, v_sto) for path in weights)

    losses = {}
    for name in packets["out"][0].losses:
        losses[name] = frame_rate * sum(
            weights[path] * float(np.mean([p.losses[name] for p in packets[path]]))
            for path in weights)
    p_source = (parts.voc - v_in) * v_in / parts.r_source
    losses["mismatch"] = parts.p_available - p_source

    sag = load / (frame_rate * parts.c_out * v_out)
    state = SteadyState(
        v_in=v_in, v_out=v_out - sag / 2, v_sto=v_sto, share_out=share,
        i_peak=float(np.mean([p.i_peak for path in packets for p in packets[path]])),
        code_out=codes["out"], code_sto=codes["sto"], p_source=p_source, p_out=p_out,
        p_sto=p_sto, p_ctrl=p_ctrl, losses=losses, charge_in=charge, share_clamped=clamped)
    for path in packets:
        state.zero_code[path] = zero_current_code(corner, path, v_in, v_out, v_sto, t_n)
        worst = max(packets[path], key=lambda p: abs(p.i_off))
        state.i_off[path] = worst.i_off
        state.share_off[path] = abs(worst.i_off) / worst.i_peak
    return state


def with_source(parts, voc, p_load=None):
    """Parts with another generator voltage, and the load scaled with the power available."""
    scale = (voc / parts.voc) ** 2
    return replace(parts, voc=voc, p_load=parts.p_load * scale if p_load is None else p_load)
