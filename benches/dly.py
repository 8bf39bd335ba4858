#!/usr/bin/env python3
"""The strobe delay bench: benches/dly.sp (the lane's strobe through its channel ladders and strobe_rx
into dly_line, loaded by ck_split's front, all 128 codes in one transient, each code set once the
edge timed at the one before has left the line) at the corner that signoff gives, printing range_ps,
step_max_ps, step_min_ps and monotonic.

The deck steps at most 2 ps by the trapezoidal rule; a transient that gives up fails the bench. Every
code's delay, and how long after the code was set its edge entered the line, are written to codes.txt
in the run folder."""

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches/dly.sp"
FIGURES = ["range_ps", "step_max_ps", "step_min_ps", "monotonic"]


# ck_split's nets ahead of its swap latches: the devices that drive them are the line's load
FRONT = {"ta", "t0", "ca", "c0", "tb", "t", "cb", "c"}


def ck_split_front(netlist):
    """A subcircuit of ck_split's devices that drive its front nets, and their wire loads, taken from
    ck_split's netlist as built."""
    text = re.sub(r"\n\+", " ", Path(netlist).read_text())
    match = re.search(r"(?ims)^\.subckt\s+ck_split\s+(.*?)$(.*?)^\.ends", text)
    if not match:
        raise spice.SpiceError(f"{netlist} has no .subckt ck_split")
    ports = match[1].split()
    if ports[0] != "in" or ports[-2:] != ["vdd", "vss"]:
        raise spice.SpiceError(f"ck_split's ports are {ports}, not in ... vdd vss")
    kept = []
    for line in match[2].splitlines():
        words = line.split()
        if not words or words[0][0] not in "NnCc":
            continue
        nets = words[1:5] if words[0][0] in "Nn" else words[1:3]
        if nets[0] in FRONT:
            kept.append(line)
            outside = set(nets) - FRONT - {"in", "vdd", "vss"}
            if outside:
                raise spice.SpiceError(f"ck_split's front device {words[0]} reaches {sorted(outside)}")
    devices = [line for line in kept if line[0] in "Nn"]
    drains = {line.split()[1] for line in devices}
    if drains != FRONT:
        raise spice.SpiceError(f"ck_split's front drives {sorted(drains)}, not {sorted(FRONT)}")
    return "\n".join(["* ck_split's front, from its netlist (benches/dly.py)", ".subckt ck_split_front in vdd vss",
                      *kept, ".ends ck_split_front"])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--minutes", type=float, default=90.0, help="time-out of the ngspice run")
    args = parser.parse_args()
    try:
        header, netlist, folder = spice.environment("dly")
        deck = spice.deck(DECK, header, netlist, front=ck_split_front(netlist))
        text = spice.run(folder, "dly", deck, args.minutes)
        codes = re.findall(r"(?m)^code (\d+) delay (\S+) ps, entered (\S+) ps after the code was set$", text)
        if len(codes) != 128:
            raise spice.SpiceError(f"the deck printed {len(codes)} code delays, not 128")
        (folder / "codes.txt").write_text("".join(f"{c} {d} {n}\n" for c, d, n in codes))
        found = spice.figures(text, FIGURES, "dly.sp")
    except spice.SpiceError as error:
        print(f"dly: {error}", file=sys.stderr)
        return 1
    for name in FIGURES:
        print(f"{name} = {found[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
