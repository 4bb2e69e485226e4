# ---------------------------------------------------------------------------
# parts.py  Parts outside the IP
# ---------------------------------------------------------------------------
from dataclasses import dataclass


@dataclass(frozen=True)
class Outside:
    voc:         float = 0.600       # V, generator open-circuit voltage
    r_source:    float = 20e3        # Ohm, generator resistance
    inductance:  float = 22e-6       # H
    r_coil:      float = 0.22        # Ohm, inductor series resistance
    r_pin:       float = 0.05        # Ohm, each package pin
    c_in:        float = 220e-9      # F
    c_out:       float = 47e-9       # F
    c_sto:       float = 10e-6       # F
    c_pad:       float = 2e-12       # F, LX pad
    frame_rate:  float = 100e3 / 32  # Hz, one packet a frame
    clock:       float = 100e3       # Hz
    v_rail:      float = 1.5         # V, regulated output
    v_ref:       float = 0.75        # V, rail comparator reference
    p_load:      float = 1e-6        # W, at v_rail, resistive

    @property
    def p_available(self):
        return self.voc ** 2 / (4 * self.r_source)

    @property
    def r_load(self):
        return self.v_rail ** 2 / self.p_load

    @property
    def frame(self):
        return 1 / self.frame_rate
