#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_packet.py  One packet's LX and inductor current, for the datasheet
# ---------------------------------------------------------------------------
"""Usage: plot_packet.py WAVE PNG TITLE

WAVE is the wave.txt of a converter testbench's eight-packet run (the
packets folder under the bench's run folder), PNG the picture to write.
The first packet to each node is drawn from FIRE to 1.6 us after it.
"""
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt                      # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import converter                                     # noqa: E402
import measure                                       # noqa: E402

SPAN = 1.6e-6


def main(wave_path, png_path, title):
    wave = measure.read_wrdata(wave_path, converter.PROBES)
    packets = converter.packets_of(wave, converter.PARTS.v_rail)
    chosen = {}
    for packet in packets:
        chosen.setdefault(packet.path, packet)
    if not chosen:
        sys.exit(f"{wave_path}: no packet")

    figure, axes = plt.subplots(2, len(chosen), figsize=(3.4 * len(chosen), 3.6),
                                sharex=True, squeeze=False)
    names = {"out": "to the rail", "sto": "to storage"}
    time = wave["time"]
    for column, (path, packet) in enumerate(sorted(chosen.items())):
        inside = (time >= packet.fire) & (time <= packet.fire + SPAN)
        shifted = (time[inside] - packet.fire) * 1e9
        axes[0][column].plot(shifted, wave["v(lx)"][inside], linewidth=0.8)
        axes[0][column].set_title(f"{names[path]}, peak {packet.peak * 1e3:.1f} mA", fontsize=8)
        axes[1][column].plot(shifted, wave["i(l1)"][inside] * 1e3, linewidth=0.8, color="C1")
        axes[1][column].set_xlabel("time after FIRE (ns)", fontsize=8)
        for axis in axes[:, column]:
            axis.grid(linewidth=0.3)
            axis.tick_params(labelsize=7)
    axes[0][0].set_ylabel("LX (V)", fontsize=8)
    axes[1][0].set_ylabel("inductor (mA)", fontsize=8)
    figure.suptitle(title, fontsize=8)
    figure.tight_layout()
    figure.savefig(png_path, dpi=110)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    main(*sys.argv[1:])
