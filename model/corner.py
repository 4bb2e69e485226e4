# ---------------------------------------------------------------------------
# corner.py  Model parameters of one corner, from block runs
# ---------------------------------------------------------------------------
import json
from dataclasses import asdict, dataclass, field, replace
from functools import cached_property
from pathlib import Path

import numpy as np

from model import blocks, ideal
from model.packet import Switches, packet
from model.parts import Outside

TRIM_STORAGE = 1.0          # V, nominal mix of the one trim


@dataclass
class Corner:
    ncode:           int
    t_n_trim:        float          # s, at 27 C and 1.5 V
    t_n:             float          # s, at the corner
    pmos_table:      list           # s for each PCODE
    start_table:     dict           # NCODE: s, with START high
    strobe_delay:    float          # s, PON falling to STROBE
    oneshot_energy:  float          # J a frame
    switches:        dict           # Switches fields, as lists
    leakage:         list           # [storage voltages, W]
    driver_energy:   dict           # path: J a packet
    driver_idle:     float          # W
    off_delay:       dict           # path: s
    coupling:        dict           # path: V at LX
    extra_n:         float          # s
    extra_p:         dict           # path: s
    rail_threshold:  float          # V
    cmp_energy:      float          # J a frame
    divider_energy:  float          # J a frame
    noise_rail_cmp:  float          # V rms between the rail comparator's gates
    zcs_out:         float          # V at LX, rail path
    zcs_sto:         list           # [[storage voltage, V at LX], ...]
    zcs_energy:      float          # J a frame
    noise_zcs:       float          # V rms between the ZCS comparator's gates
    zcs_gain:        float
    logic_power:     float          # W
    parts:           dict = field(default_factory=lambda: asdict(Outside()))

    # -----------------------------------------------------------------------
    # Derived
    # -----------------------------------------------------------------------
    @property
    def outside(self):
        return Outside(**self.parts)

    def with_parts(self, parts):
        return replace(self, parts=asdict(parts))

    @cached_property
    def switches_cached(self):
        return self.switch_tables()

    def switch_tables(self):
        fields = dict(self.switches)
        fields["mps"] = {float(v): np.array(table) for v, table in fields["mps"]}
        for name in ("current", "mn", "mpo", "well"):
            fields[name] = np.array(fields[name])
        return Switches(**fields)

    def leakage_power(self, v_sto):
        return float(np.interp(v_sto, self.leakage[0], self.leakage[1]))

    def zcs_threshold(self, path, v_sto):
        if path == "out":
            return self.zcs_out
        grid = np.array(self.zcs_sto)
        return float(np.interp(v_sto, grid[:, 0], grid[:, 1]))

    def sense_window(self, path):
        """Time from the PMOS opening to STROBE."""
        return self.strobe_delay - self.off_delay[path]

    def zcs_current(self, path, v_sto):
        """Current at turn-off above which the comparator answers UP.

        LX moves by coupling + i t / C between the PMOS opening and STROBE,
        and UP is set where that passes the comparator's threshold at LX.
        """
        c_total = self.switches["c_lx"]
        step = self.zcs_threshold(path, v_sto) - self.coupling[path]
        return step * c_total / self.sense_window(path)

    def zcs_noise_current(self, path):
        c_total = self.switches["c_lx"]
        return self.noise_zcs / self.zcs_gain * c_total / self.sense_window(path)

    def control_energy(self, path, v_sto):
        """Energy from the rail for one frame whose packet went to path."""
        frame = self.outside.frame
        return (self.oneshot_energy + self.cmp_energy + self.divider_energy + self.zcs_energy
                + self.driver_energy[path] + (self.driver_idle + self.logic_power
                                              + self.leakage_power(v_sto)) * frame)

    # -----------------------------------------------------------------------
    # Storage
    # -----------------------------------------------------------------------
    def save(self, path):
        Path(path).write_text(json.dumps(asdict(self), indent=1))

    @classmethod
    def load(cls, path):
        data = json.loads(Path(path).read_text())
        data["start_table"] = {int(code): value for code, value in data["start_table"].items()}
        return cls(**data)


# ---------------------------------------------------------------------------
# Block runs
# ---------------------------------------------------------------------------
def collect(setup, logic_power, log=print):
    """Run every block at the setup's corner and gather the model's parameters.

    The logic's supply power comes from the bench, which makes the gate-level
    run (blocks.logic_run) itself, beside these runs or at its own codes.
    """
    parts = setup.parts
    rail = parts.v_rail
    header = setup.corner()

    # one trim at 27 C and 1.5 V
    target = ideal.matched_ontime(TRIM_STORAGE, parts.p_load, parts)
    ncode, t_n_trim = blocks.trim_ncode(setup, target)
    log(f"trim: target {target * 1e9:.1f} ns, NCODE {ncode} gives {t_n_trim * 1e9:.1f} ns")

    # on-times at the corner
    weights = [0] + [1 << bit for bit in range(7)]
    pcode_run = blocks.oneshot_run(setup.netlist, header, rail, "pcode", weights, ncode,
                                   setup.folder, "pcode_bits")
    pmos_table = blocks.superposed(pcode_run.widths, 7)
    ncode_run = blocks.oneshot_run(setup.netlist, header, rail, "ncode", [ncode], 40,
                                   setup.folder, "ncode")
    start_run = blocks.oneshot_run(setup.netlist, header, rail, "ncode", blocks.START_CODES, 40,
                                   setup.folder, "start", start=True)
    t_n = ncode_run.widths[0]
    oneshot_energy = ncode_run.energy + ncode_run.idle_current * rail * (parts.frame - blocks.FIRE_SLOT)
    log(f"one-shot: tN {t_n * 1e9:.1f} ns, tP {pmos_table[0] * 1e9:.1f} to "
        f"{pmos_table[-1] * 1e9:.1f} ns, START codes {start_run.widths[0] * 1e9:.1f} to "
        f"{start_run.widths[-1] * 1e9:.1f} ns")

    # switches
    stage = blocks.power_stage_run(setup)
    switches = Switches(stage.current, stage.mn, stage.mpo, stage.mps, stage.well,
                        stage.c_lx + parts.c_pad)
    v_in = blocks.VIN_NOMINAL
    zero = {}
    for path, node in [("out", rail), ("sto", TRIM_STORAGE)]:
        trial = packet(v_in, node, rail, t_n, 1e-9, path, switches, TRIM_STORAGE, parts)
        zero[path] = trial.t_zero
    drivers = blocks.drivers_run(setup, TRIM_STORAGE, t_n, zero["out"], zero["sto"],
                                 max(ncode_run.strobe_delay, pcode_run.strobe_delay), stage.c_lx)
    log(f"drivers: {drivers.energy_out * 1e12:.2f} / {drivers.energy_sto * 1e12:.2f} pJ a packet, "
        f"turn-off {drivers.turn_off['out'] * 1e3:.2f} / {drivers.turn_off['sto'] * 1e3:.2f} mA")

    # comparators and divider
    rail_cmp = blocks.cmp_out_run(setup)
    zcs = blocks.cmp_zcs_run(setup)
    return Corner(
        ncode=ncode, t_n_trim=t_n_trim, t_n=t_n, pmos_table=list(pmos_table),
        start_table=dict(zip(blocks.START_CODES, start_run.widths)),
        strobe_delay=max(ncode_run.strobe_delay, pcode_run.strobe_delay),
        oneshot_energy=oneshot_energy,
        switches={"current": stage.current.tolist(), "mn": stage.mn.tolist(),
                  "mpo": stage.mpo.tolist(),
                  "mps": [[v, table.tolist()] for v, table in stage.mps.items()],
                  "well": stage.well.tolist(), "c_lx": stage.c_lx + parts.c_pad},
        leakage=[list(stage.leakage[0]), list(stage.leakage[1])],
        driver_energy={"out": drivers.energy_out, "sto": drivers.energy_sto},
        driver_idle=drivers.idle_power, off_delay=drivers.off_delay, coupling=drivers.coupling,
        extra_n=drivers.extra_n, extra_p=drivers.extra_p,
        rail_threshold=rail_cmp.threshold, cmp_energy=rail_cmp.energy_cmp,
        divider_energy=rail_cmp.energy_div, noise_rail_cmp=rail_cmp.noise,
        zcs_out=zcs.threshold[("out", 1.0)],
        zcs_sto=[[v, value] for (path, v), value in sorted(zcs.threshold.items()) if path == "sto"],
        zcs_energy=zcs.energy, noise_zcs=zcs.noise, zcs_gain=zcs.gain,
        logic_power=logic_power, parts=asdict(parts),
    )
