#!/usr/bin/env python3
"""Training trace of the logic bench (build/logic/training_trace.csv) to docs/plots/training_trace.png."""
import csv
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[2]
TRACE = ROOT / "build" / "logic" / "training_trace.csv"
PLOT = ROOT / "docs" / "plots" / "training_trace.png"
STATES = {1: "GRANT", 2: "BIAS", 3: "CAL", 4: "PHASE", 5: "PERIOD", 6: "LOCK", 7: "ADAPT", 8: "CENTRE",
          9: "TRIM", 10: "RUN", 11: "GAP", 12: "CHECK", 13: "SCAN", 14: "REGRANT", 15: "FAIL"}


def signed(code):
    """Slicer DAC code (sign and magnitude) in threshold steps."""
    return code - 32 if code >= 32 else -code


def main():
    if not TRACE.exists():
        sys.exit(f"plot_trace: no {TRACE}; run benches/logic/run.py first")
    with TRACE.open() as handle:
        rows = [{key: int(value) for key, value in row.items()} for row in csv.DictReader(handle)]
    rows = [row for row in rows if row["cycle"] > 0]
    end = next((i for i, row in enumerate(rows) if row["state"] == 10), len(rows) - 1)
    rows = rows[:end + 1]
    cycles = [row["cycle"] / 1000.0 for row in rows]

    figure, axes = plt.subplots(5, 1, sharex=True, figsize=(9, 9))
    axes[0].step(cycles, [row["state"] for row in rows], where="post")
    axes[0].set_yticks(sorted({row["state"] for row in rows}))
    axes[0].set_yticklabels([STATES.get(s, str(s)) for s in sorted({row["state"] for row in rows})], fontsize=7)
    axes[0].set_ylabel("state")
    axes[1].step(cycles, [row["boost"] for row in rows], where="post", label="boost")
    axes[1].step(cycles, [row["trim"] for row in rows], where="post", label="trim")
    axes[1].set_ylabel("code")
    axes[1].legend(loc="upper right", fontsize=8)
    axes[2].step(cycles, [row["tap"] for row in rows], where="post")
    axes[2].set_ylabel("tap")
    for name in ("thr_de", "thr_do", "thr_ee", "thr_eo"):
        axes[3].step(cycles, [signed(row[name]) for row in rows], where="post", label=name)
    axes[3].set_ylabel("threshold, steps")
    axes[3].legend(loc="lower right", fontsize=8, ncol=4)
    axes[4].step(cycles, [row["dly"] for row in rows], where="post", label="dly")
    axes[4].step(cycles, [64 * row["swap"] for row in rows], where="post", label="swap x 64")
    axes[4].set_ylabel("dly")
    axes[4].legend(loc="upper right", fontsize=8)
    axes[4].set_xlabel("wclk cycles (thousands)")
    axes[0].set_title("Training on the model, 9 dB channel, tt (logic)")
    figure.tight_layout()
    PLOT.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(PLOT, dpi=110)
    print(f"wrote {PLOT}")


if __name__ == "__main__":
    main()
