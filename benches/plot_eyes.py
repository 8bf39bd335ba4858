#!/usr/bin/env python3
"""Eye plots from a lane run folder: the write eye at the DRAM pad, and the read eye at the even
summing node folded on the even slicer clock. Usage: plot_eyes.py RUN_FOLDER OUT_FOLDER CORNER"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from lane import READ_PROBES, READ_VECTORS, WRITE_VECTORS  # noqa: E402

UI = 1 / 14e9


def fold(axis, time, value, period, start, stop, offset):
    keep = (time >= start) & (time <= stop)
    phase = ((time[keep] - offset) % period) / UI
    order = np.argsort(time[keep])
    trace, wave = phase[order], value[keep][order] * 1000
    breaks = np.nonzero(np.diff(trace) < 0)[0] + 1
    for piece_time, piece_value in zip(np.split(trace, breaks), np.split(wave, breaks)):
        axis.plot(piece_time, piece_value, color="tab:blue", linewidth=0.4, alpha=0.5)


def main():
    run, out, corner = Path(sys.argv[1]), Path(sys.argv[2]), sys.argv[3]
    out.mkdir(parents=True, exist_ok=True)
    time, wave = measure.read_wrdata(run / "write.txt", list(WRITE_VECTORS))
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    fold(axis, time, wave["pad"], 2 * UI, time[-1] * 0.4, time[-1], 0.0)
    axis.set(xlabel="UI", ylabel="mV", title=f"write eye at the DRAM pad, 9 dB channel, {corner} (schematic)")
    axis.title.set_fontsize(8)
    figure.tight_layout()
    figure.savefig(out / f"write_eye_{corner}.png")

    time, wave = measure.read_wrdata(run / "read.txt", list(READ_VECTORS | READ_PROBES))
    edges, _ = measure.sample_on_edges(time, wave["clk_e"], {}, float(np.median(wave["clk_e"])), 0.0, rising=True,
                                       after=time[-1] * 0.4)
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    fold(axis, time, wave["sep"] - wave["sen"], 2 * UI, time[-1] * 0.4, time[-1], edges[0] - UI)
    axis.axvline(1.0, color="tab:red", linewidth=0.8)
    axis.set(xlabel="UI (clk_e rising edge at 1)", ylabel="mV",
             title=f"read eye at the even summing node, 9 dB channel, {corner} (schematic)")
    axis.title.set_fontsize(8)
    figure.tight_layout()
    figure.savefig(out / f"read_eye_{corner}.png")


if __name__ == "__main__":
    main()
