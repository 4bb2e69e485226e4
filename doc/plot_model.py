#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_model.py  Efficiency and start-from-reset curves of the model
# ---------------------------------------------------------------------------
"""Usage: plot_model.py PARAMETERS.json OUTPUT_FOLDER

Writes model_efficiency.png and model_start.png, the small PNGs committed in
doc/, from the block parameters that the model bench saves in its run folder
(build/signoff/osstegdrive.sim.model/spec/model/tt/parameters.json).
"""
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt                     # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import frames                            # noqa: E402
from model.corner import Corner                     # noqa: E402
from model.steady import CODE_MAX, steady_state, with_source  # noqa: E402

SOURCES      = np.linspace(0.2, 0.8, 13)
STORAGES     = np.linspace(0.8, 1.4, 13)
STORAGE_SET  = [0.8, 1.0, 1.4]
START_FRAMES = 250
SIZE         = (7.0, 3.2)


def efficiency(corner, folder):
    parts = corner.outside
    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE, sharey=True)
    for v_sto in STORAGE_SET:
        values = [steady_state(corner, v_sto, parts=with_source(parts, voc)).efficiency(
                  with_source(parts, voc)) for voc in SOURCES]
        left.plot(SOURCES * 1e3, values, marker="o", markersize=3, label=f"storage {v_sto:.1f} V")
    left.set_xlabel("source open-circuit voltage (mV)")
    left.set_ylabel("net efficiency (%)")
    left.legend(fontsize=7)
    left.grid(alpha=0.3)

    values = [steady_state(corner, v_sto).efficiency(parts) for v_sto in STORAGES]
    right.plot(STORAGES, values, marker="o", markersize=3, color="black")
    right.set_xlabel("storage voltage (V), 600 mV source")
    right.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(folder / "model_efficiency.png", dpi=90)


def start(corner, folder):
    figure, axes = plt.subplots(3, 1, figsize=(SIZE[0], 5.0), sharex=True)
    for v_sto in STORAGE_SET:
        settled = steady_state(corner, v_sto)
        init_sto = settled.code_sto if 0 < settled.code_sto < CODE_MAX else settled.zero_code["sto"]
        controller = frames.StartController(corner, init_sto)
        record = frames.run_frames(corner, controller, START_FRAMES, 0.600, 1.495, v_sto)
        count = np.arange(len(record.v_in))
        axes[0].plot(count, record.array("v_in_mean") * 1e3, label=f"storage {v_sto:.1f} V")
        axes[1].plot(count, record.array("v_out_high"), label=f"storage {v_sto:.1f} V")
        line, = axes[2].plot(count, record.array("code_sto"), label=f"storage code, {v_sto:.1f} V")
        if v_sto == STORAGE_SET[1]:
            axes[2].plot(count, record.array("code_out"), color="black", linestyle="--",
                         label="rail code, 1.0 V")
    axes[0].set_ylabel("VIN (mV)")
    axes[1].set_ylabel("rail peak (V)")
    axes[1].axhline(1.56, color="red", linewidth=0.8)
    axes[2].set_ylabel("PMOS code")
    axes[2].set_xlabel("frame after reset")
    for axis in axes:
        axis.grid(alpha=0.3)
        axis.legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(folder / "model_start.png", dpi=90)


def main(parameters, folder):
    corner = Corner.load(parameters)
    folder = Path(folder)
    efficiency(corner, folder)
    start(corner, folder)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(*sys.argv[1:])
