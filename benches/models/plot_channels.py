#!/usr/bin/env python3
"""Plot the channels' insertion loss and pulse responses from a channel bench run.

python3 benches/models/plot_channels.py [RUN_FOLDER]
The default folder is the one `signoff sim signoff/pilmux.toml channel --corner tt` leaves.
"""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import channel_pulse  # noqa: E402

DEFAULT_RUN = os.path.join(ROOT, "build", "signoff", "pilmux.sim.channel", "spec", "channel", "tt")
LABELS = {"3": "25 mm", "9": "60 mm, via stubs", "11": "72 mm, via stubs (stretch)"}


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else DEFAULT_RUN
    freq, response = channel_pulse.read_ac(os.path.join(folder, "channel_ac.txt"))
    time, source, outputs = channel_pulse.read_tran(os.path.join(folder, "channel_tran.txt"))
    plots = os.path.join(ROOT, "docs", "plots")
    os.makedirs(plots, exist_ok=True)

    band = freq <= 20e9
    fig, ax = plt.subplots(figsize=(6, 3.6), dpi=100)
    for key in ("3", "9", "11"):
        loss = -20 * np.log10(2 * np.abs(response[key][band]))
        ax.plot(freq[band] / 1e9, loss, label=f"{LABELS[key]}: {channel_pulse.insertion_loss_db(freq, response[key]):.2f} dB")
    ax.axvline(7, color="grey", lw=0.8, ls="--")
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("insertion loss (dB)")
    ax.set_xlim(0, 20)
    ax.set_ylim(0, 40)
    ax.invert_yaxis()
    ax.grid(alpha=0.3)
    ax.legend(title="loss at 7 GHz", fontsize=8)
    fig.tight_layout()
    fig.savefig(os.path.join(plots, "channel_loss.png"))

    sample = channel_pulse.SAMPLE
    window = 1 / (freq[1] - freq[0])
    grid = np.arange(int(round(window / sample))) * sample
    source_grid = np.interp(grid, time, source)
    show = grid <= 1.2e-9
    fig, ax = plt.subplots(figsize=(6, 3.6), dpi=100)
    for key in ("3", "9", "11"):
        reference = channel_pulse.reference_pulse(freq, response[key], source_grid, sample)
        line, = ax.plot(grid[show] * 1e12, np.interp(grid, time, outputs[key])[show] * 1e3, label=LABELS[key])
        ax.plot(grid[show] * 1e12, reference[show] * 1e3, ls=":", color="black", lw=1)
    ax.plot([], [], ls=":", color="black", lw=1, label="inverse FFT of s21")
    ax.set_xlabel("time (ps)")
    ax.set_ylabel("far end (mV), 1 V 71.4 ps pulse")
    ax.grid(alpha=0.3)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(os.path.join(plots, "channel_pulse.png"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
