#!/usr/bin/env python3
"""The dfe bench at the corner that signoff gives, in two decks:

- benches/dfe_taps.sp: the tap staircase, two static copies of dfe_sum on the CTLE with their
  feedback held low and high, stepped through codes 0..31 in one transient (tap_range_mv,
  tap_steps, tap_top_mv, step_min_mv);
- benches/dfe.sp: one half-rate slice clocked by ck_split with its real loads, the summer's gain and
  tail headroom from a dc search, then the loop's settling at the other phase's summing node, the
  step taken as twice the top code's amplitude from the first deck (settle_ps and the rest).

The staircase needs 32 codes of 250 ps and the loop about 1 ns, so the whole slice runs only for the
loop."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
TAPS = ["tap_range_mv", "tap_steps", "tap_top_mv", "step_min_mv", "tap_margin_mv"]
LOOP = ["gain", "dneg", "dpos", "tail_margin_mv", "tail_vdsat_mv", "cm_in_mv", "sum_cm_mv", "settle_ps",
        "settle_fall_ps", "settle_rise_ps", "tap_ps", "residual_pct", "residual_mv", "odd_edge_ps", "slicer_in_mv"]
MINUTES = 20


def main():
    try:
        header, netlist, folder = spice.environment("dfe")
        text = spice.run(folder, "dfe_taps", spice.deck(ROOT / "benches/dfe_taps.sp", header, netlist), MINUTES)
        found = spice.figures(text, TAPS, "dfe_taps.sp")
        if found["tap_top_mv"] <= 0:
            raise spice.SpiceError(f"the top code's tap amplitude is {found['tap_top_mv']} mV, so the loop has no step to settle")
        deck = spice.deck(ROOT / "benches/dfe.sp", header, netlist, tap_top=found["tap_top_mv"] * 1e-3)
        found |= spice.figures(spice.run(folder, "dfe_loop", deck, MINUTES), LOOP, "dfe.sp")
    except spice.SpiceError as error:
        print(f"dfe: {error}", file=sys.stderr)
        return 1
    for name in TAPS + LOOP:
        print(f"{name} = {found[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
