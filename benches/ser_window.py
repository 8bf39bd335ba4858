#!/usr/bin/env python3
"""The txd window of ser8: the earliest and latest change of txd after the tck rise at ser8's pins
with no wrong bit, at the corner that signoff gives.

One transient of ser8 on the bias cell, with the ser bench's clocks, reset and loads, from power-up
(uic) as benches/ser.sp starts. After the bias has woken, each word's eight txd bits change together,
through two INVx2 each, at an offset from the tck rise that the bench expects; every bit changes at
every word (a word and its complement in turn). The scan alternates a late offset (a change that may
come after ser8 has selected the word's first bits) with an early one (a change that may overwrite the
word before it while ser8 still holds that word's second half). Each word is compared bit by bit at
the UI centres of dp - dn, with the latency that ser8 has by design: a wrong bit among a word's first
two fails the late offset at which it arrived, a wrong bit among the other six the early offset at
which the next word arrived. The offsets printed are measured in the run, from the tck rise at ser8's
pin to the first (early) or last (late) of the eight txd pins crossing vdd/2.
"""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import spice  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
UI = 1 / 14e9
WORD = 8 * UI
# the bias wakes for 56 UI before the reset and the words, as in benches/ser.sp
SHIFT = 56 * UI
# the first tck rise after the reset's release (tt), and the first bit of the word launched after it
TCK0 = 918.8e-12 + SHIFT + 4 * UI
# bit 0 of the word launched on the tck rise at TCK0 + (k - 1) * WORD is at dp at FIRST_BIT + (k - 1) * WORD
FIRST_BIT = 1704.2e-12 + SHIFT
VECTORS = ["vd", "tck"] + [f"txd{bit}" for bit in range(8)]
MINUTES = 30


def pwl(times, levels, edge=20e-12):
    """A PWL string that moves to each level over edge, centred on its time."""
    points = [(0.0, levels[0])]
    for when, level, before in zip(times[1:], levels[1:], levels[:-1]):
        if level != before:
            points += [(when - edge / 2, before), (when + edge / 2, level)]
    return " ".join(f"{t:.5e} {v}" for t, v in points)


def words(count):
    """Every bit changes at every word, so a bit taken a word early or late is wrong: PRBS7's ninth to
    sixteenth bits and their complement in turn."""
    first = [int(b) for b in measure.prbs7(16)[8:]]
    return [first if k % 2 == 0 else [1 - b for b in first] for k in range(count)]


def deck(header, netlist, offsets, step):
    """The window deck's text, the words sent (two before the probes) and the transient's end."""
    count = len(offsets) + 2
    sent = words(count)
    # word k changes the pins at TCK0 + (k - 1) * WORD + offset; words 0 and 1 cover the reset
    times = [0.0] + [TCK0 + (k - 1) * WORD + (offsets[k - 2] if k >= 2 else 150e-12) for k in range(1, count)]
    stop = FIRST_BIT + (count - 1) * WORD + WORD
    lines = [f"ser window: txd changes at stepped offsets from the tck rise, {len(offsets)} words",
             f'.include "{header}"', f'.include "{netlist}"',
             f'.include "{ROOT / "spice/ser8.spice"}"', f'.include "{ROOT / "benches/models/sources.spice"}"',
             ".param ui=71.4286p",
             "vdd vdd 0 {vdd}", "vdl vdl 0 {vdd}", "vdb vdb 0 {vdd}",
             "xiref vdb iref iref_steady current=10u",
             "vten tens 0 pwl(0 0 20p {vdd})",
             "xe1 0 vdl tens tenm INVx2_ASAP7_75t_R", "xe2 0 vdl tenm ten INVx2_ASAP7_75t_R",
             "xbias iref ten 0 nb nb_rx vdb vdb 0 bias", "cw_iref iref 0 {cw*cs}", "cw_nbrx nb_rx 0 {cw*cs}",
             "vk14p k14p 0 pulse({vdd-0.3} {vdd} {1.25*ui-5p} 10p 10p {ui/2-10p} {ui})",
             "vk14n k14n 0 pulse({vdd} {vdd-0.3} {1.25*ui-5p} 10p 10p {ui/2-10p} {ui})",
             "rk14p k14p ck14p 50", "rk14n k14n ck14n 50",
             "vk7p k7p 0 pulse({vdd-0.3} {vdd} {2*ui-5p} 10p 10p {2*ui/2-10p} {2*ui})",
             "vk7n k7n 0 pulse({vdd} {vdd-0.3} {2*ui-5p} 10p 10p {2*ui/2-10p} {2*ui})",
             "rk7p k7p ck7p 50", "rk7n k7n ck7n 50",
             "vk3p5p k3p5p 0 pulse({vdd-0.3} {vdd} {4.25*ui-5p} 10p 10p {4*ui/2-10p} {4*ui})",
             "vk3p5n k3p5n 0 pulse({vdd} {vdd-0.3} {4.25*ui-5p} 10p 10p {4*ui/2-10p} {4*ui})",
             "rk3p5p k3p5p ck3p5p 50", "rk3p5n k3p5n ck3p5n 50",
             f"vrst rsts 0 pwl(0 {{vdd}} {0.6e-9 + SHIFT:.5e} {{vdd}} {0.62e-9 + SHIFT:.5e} 0)",
             "xr1 0 vdl rsts rstm INVx2_ASAP7_75t_R", "xr2 0 vdl rstm rst INVx2_ASAP7_75t_R"]
    for bit in range(8):
        levels = [0] + [f"{{vdd}}" if sent[k][bit] else 0 for k in range(1, count)]
        lines += [f"vtx{bit} txs{bit} 0 pwl({pwl(times, levels)})",
                  f"xt{bit}a 0 vdl txs{bit} txm{bit} INVx2_ASAP7_75t_R",
                  f"xt{bit}b 0 vdl txm{bit} txd{bit} INVx2_ASAP7_75t_R"]
    lines += ["xdut txd0 txd1 txd2 txd3 txd4 txd5 txd6 txd7 ck14p ck14n ck7p ck7n ck3p5p ck3p5n rst dp dn c14p c14n tck nb vdd 0 ser8",
              "xpm dp dn c14n c14p mp mn nb vdl 0 cml_latch", "xps mp mn c14p c14n pp pn nb vdl 0 cml_latch",
              "xmain dp dn main nb vdl 0 cml2cmos", "xpost pn pp post nb vdl 0 cml2cmos",
              "Nmp mb main vdl vdl pmos_lvt nfin=3 nf=2", "Nmn mb main 0 0 nmos_lvt nfin=4 nf=1",
              "Npp pb post vdl vdl pmos_lvt nfin=3 nf=2", "Npn pb post 0 0 nmos_lvt nfin=4 nf=1",
              # tck's load: the logic's clock buffer, as in benches/ser.sp
              "xckb 0 vdl tck tckc BUFx4_ASAP7_75t_R"]
    lines += [f"cwl{n} {net} 0 {{cw*cs}}" for n, net in enumerate(["mp", "mn", "pp", "pn", "main", "post", "mb", "pb", "dp", "dn", "tckc"])]
    lines += ["bvd vd 0 v=v(dp)-v(dn)", ".save " + " ".join(f"v({v})" for v in VECTORS),
              ".ic v(xmain.a2)={vdd} v(xmain.b2)=0 v(xmain.b3)={vdd} v(main)=0 v(xpost.a2)=0 v(xpost.b2)={vdd} v(xpost.b3)=0 v(post)={vdd}",
              ".option method=gear", f".tran 1p {stop:.5e} 0 {step:.3e} uic", ".control", "set num_threads=1", "run",
              "rusage totiter traniter tranpoints cputime",
              "let transient_end = time[length(time) - 1]", "echo transient_end $&transient_end",
              "linearize " + " ".join(VECTORS), "wrdata window.txt " + " ".join(VECTORS), "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", sent, stop


def crossings(time, wave, level, after, before):
    """Times at which wave crosses level, by linear interpolation, within (after, before)."""
    t = measure.crossings(time, wave, level)[0]
    return t[(t > after) & (t < before)]


def schedule(early, late):
    """Offsets of each word's change from the tck rise, late and early probes in turn: the word that
    arrives at a late offset leaves at the next early one, so every probe is judged by a compared
    word."""
    if len(early) != len(late):
        raise measure.MeasureError("the scan needs as many early probes as late ones")
    offsets, kinds = [], []
    for a, b in zip(late, early):
        offsets += [a, b]
        kinds += ["late", "early"]
    return offsets, kinds


def analyse(path, sent, offsets, kinds, vdd):
    """Each probe's measured offset and whether it failed: a wrong bit among the first two of a word
    fails the offset at which the word arrived, a wrong bit among the other six the offset at which
    the next word arrived."""
    time, wave = measure.read_wrdata(path, VECTORS)
    at, up = measure.crossings(time, wave["tck"], vdd / 2)
    rises = list(at[up])
    probes = []
    for k in range(2, len(sent)):
        expected = TCK0 + (k - 1) * WORD
        nominal = expected + offsets[k - 2]
        near = [t for t in rises if abs(t - expected) < 150e-12]
        if len(near) != 1:
            raise measure.MeasureError(f"{len(near)} tck rises within 150 ps of {expected:.4e} s, where word {k}'s rise is expected")
        tck = near[0]
        pins = []
        for bit in range(8):
            found = crossings(time, wave[f"txd{bit}"], vdd / 2, nominal - 100e-12, nominal + 150e-12)
            if len(found) != 1:
                raise measure.MeasureError(f"txd{bit} crosses vdd/2 {len(found)} times near word {k}'s change")
            pins.append(found[0] - tck)
        at = FIRST_BIT + (k - 1) * WORD + np.arange(8) * UI
        got = (np.interp(at, time, wave["vd"]) > 0).astype(int)
        wrong = [int(g != s) for g, s in zip(got, sent[k])]
        measured = min(pins) if kinds[k - 2] == "early" else max(pins)
        probes.append({"word": k, "kind": kinds[k - 2], "offset": measured, "wrong": wrong, "fail": False})
    for n, probe in enumerate(probes):
        if any(probe["wrong"][:2]):
            probe["fail"] = True
        if any(probe["wrong"][2:]):
            if n + 1 < len(probes):
                probes[n + 1]["fail"] = True
            else:
                raise measure.MeasureError(f"the last word, {probe['word']}, has a wrong bit among its last six")
    return probes


def edges(probes):
    """The window: the earliest early probe from which every later one passes, and the latest late
    probe up to which every earlier one passes, with the failing probe next to each."""
    early = sorted((p["offset"], p["fail"]) for p in probes if p["kind"] == "early")
    late = sorted((p["offset"], p["fail"]) for p in probes if p["kind"] == "late")
    if early[-1][1] or late[0][1]:
        raise measure.MeasureError("the latest early probe or the earliest late probe failed: the scan does not reach into the window")
    k = len(early) - 1
    while k > 0 and not early[k - 1][1]:
        k -= 1
    j = 0
    while j + 1 < len(late) and not late[j + 1][1]:
        j += 1
    found = {"txd_early_ps": early[k][0] * 1e12, "txd_late_ps": late[j][0] * 1e12}
    if k > 0:
        found["txd_early_fail_ps"] = early[k - 1][0] * 1e12
    if j + 1 < len(late):
        found["txd_late_fail_ps"] = late[j + 1][0] * 1e12
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--early", type=float, nargs=3, default=[-30, 40, 10], metavar=("FIRST", "LAST", "STEP"),
                        help="early probes, ps after the tck rise the bench expects")
    parser.add_argument("--late", type=float, nargs=3, default=[300, 440, 20], metavar=("FIRST", "LAST", "STEP"),
                        help="late probes, ps after the tck rise the bench expects")
    parser.add_argument("--step-ps", type=float, default=2.0, help="largest time step")
    args = parser.parse_args()
    try:
        header, netlist, folder = spice.environment("ser_window")
        vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
        if not np.isfinite(vdd):
            raise spice.SpiceError("$SIGNOFF_VDD is not set: run the bench through signoff")
        early = list(np.arange(args.early[0], args.early[1] + 1e-9, args.early[2]) * 1e-12)
        late = list(np.arange(args.late[0], args.late[1] + 1e-9, args.late[2]) * 1e-12)
        offsets, kinds = schedule(early, late)
        text, sent, stop = deck(header, netlist, offsets, args.step_ps * 1e-12)
        log = spice.run(folder, "window", text, MINUTES)
        ends = re.findall(r"(?m)^transient_end (\S+)", log)
        if len(ends) != 1 or float(ends[0]) < stop * (1 - 1e-6):
            raise spice.SpiceError(f"the window run stopped at {ends[0] if ends else 'an unknown time'} s, short of {stop:.4g} s")
        probes = analyse(Path(folder) / "window.txt", sent, offsets, kinds, vdd)
        found = edges(probes)
    except (spice.SpiceError, measure.MeasureError) as error:
        print(f"ser_window: {error}", file=sys.stderr)
        return 1
    for probe in probes:
        print(f"word {probe['word']:2d}: {probe['kind']:5s} change {probe['offset'] * 1e12:7.1f} ps after tck, "
              f"wrong bits {''.join(map(str, probe['wrong']))}, {'fails' if probe['fail'] else 'passes'}")
    for name, value in found.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
