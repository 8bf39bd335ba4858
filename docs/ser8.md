# Serialiser: cml_ckbuf, ck_div, sel_gen, mux_latch, ser8

`ser8` turns eight CMOS bits at 1.75 Gb/s into one 14 Gb/s CML stream. It is built of MUX-latches
("A Novel MUX-FF Circuit for Low Power and High Speed Serial Link Interfaces", sections III.A and
III.B). Four latches run at 3.5 Gb/s, two at 7 Gb/s and one at 14 Gb/s. A MUX-latch has two selected
input pairs and a storage pair on one load. Each stage selects a bit only while the storage loop of
the stage before holds it, so no sequencing latches are needed and all eight paths are alike.

## Ports

```
.subckt cml_ckbuf inp inn outp outn nb vdd vss
.subckt ck_div ckp ckn rst ip in qp qn tck nb vdd vss
.subckt sel_gen ap an bp bn yp yn nb vdd vss
.subckt mux_latch d1p d1n d2p d2n s1 s2 h qp qn nb vdd vss
.subckt ser8 txd0 txd1 txd2 txd3 txd4 txd5 txd6 txd7 ck14p ck14n ck7p ck7n
+ ck3p5p ck3p5n rst dp dn c14p c14n tck nb vdd vss
```

- `mux_latch`: `q = d1` while `s1` is high, `q = d2` while `s2` is high, hold while `h` is high.
  Exactly one of the three is high at a time. They are single-ended CML levels from `sel_gen`.
- `sel_gen`: `y = a AND b`. `a` (top pair) sets both edges of the pulse. `b` (bottom pair) must
  change while `a` is low. With `bp = vdd` and `bn = vss`, the gate is a buffer with the same delay,
  which makes the hold signals.
- `ck_div`: a divide-by-two of the 3.5 GHz clock. `ip/in` (master) changes just after `ckp` rises,
  and `qp/qn` (slave) just after it falls. `rst` (CMOS, active high) sets both high. `tck` is the
  master as a CMOS word clock.
- `ser8`: `txd0` is sent first. `dp/dn` is the 14 Gb/s output. `c14p/c14n` is the buffered 14 GHz
  clock, the same net that times the last stage. `tck` rises about 70 ps after the 3.5 GHz edge that
  opens the window for `txd0` and `txd1`.

## Clock phases (input requirement)

All three clocks come from one source, with 0.3 V swing. The `ck7` edges lag the `ck14` falling edges
by 0.25 UI (18 ps), and the `ck3p5` edges lag the `ck7` rising edges by 0.25 UI. This is what a divider
triggered on those edges gives, with its clk-q delay. The lag has two jobs. It keeps every `b` input of
a `sel_gen` still while its `a` is high, so no select glitches. It is also the hold margin between a
stage's select closing and the stage before it reopening. Both margins are 18 ps in the bench.

Stage by stage (`s` is the select of input 1 and 2, `h` the hold):

| stage | latch | s1 | s2 | h | inputs |
|---|---|---|---|---|---|---|
| 14 Gb/s | out | ck14.ck7 | ck14.ck7b | ck14b | A, B |
| 7 Gb/s | A | ck7b.ck3p5 | ck7b.ck3p5b | ck7 | C1, C2 |
| 7 Gb/s | B | ck7.ck3p5 | ck7.ck3p5b | ck7b | C3, C4 |
| 3.5 Gb/s | C1, C3 | ck3p5b.i | ck3p5b.ib | ck3p5 | txd3/txd7, txd2/txd6 |
| 3.5 Gb/s | C2, C4 | ck3p5.qb | ck3p5.q | ck3p5b | txd1/txd5, txd0/txd4 |

At the 7 Gb/s stage, the `ck3p5` edge falls inside B's open phase. B's selects then begin with a
runt of the other input. That input is still the bit B is already holding, so the output does not
move. The runts never fall in a hold phase.

## Design

**mux_latch.** One 6 I_u tail (`nfin=4 nf=6`) feeds three 32-fin rvt switches, gated by `s1`, `s2`
and `h`. Each switch feeds a 20-fin slvt pair (the storage pair has 16 fins) onto 1 kohm loads. The
switches are rvt because a hot lvt switch that is off still leaks past the hold pair (see the
failures below). The first stage's data pairs take `txd` and its complement from a kit inverter at
full CMOS swing, which makes them the CMOS-to-CML converters as well.

**sel_gen.** A 4 I_u tail, a 24-fin rvt bottom pair (`b`) and a 12-fin slvt top pair (`a`), with
2 kohm loads. The larger load pulls the off selects about 0.35 V below vdd, well below the latch
tail node, and so keeps the off switches off. The pulses at the 14 Gb/s stage are 36.2-36.7 ps wide
at tt.

**cml_ckbuf.** One pair, a 12 I_u tail, 32-fin slvt devices and 500 ohm loads. The ck14 buffer drives
three sel_gen tops and the post-tap latches' two clock pairs.

**ck_div.** Two 2 I_u CML latches with 3 kohm loads. The word clock comes from a 32-fin slvt pmos
gated by `in`, against a half-I_u pull-down, and then two inverters. The pmos has 0.3 V of gate drive.
That is slow, but tck only runs at 1.75 GHz.

**ser8.** It holds 3 cml_ckbuf, 13 sel_gen (two selects and one hold buffer at 14 Gb/s; four
selects and one hold buffer at each lower stage), 7 mux_latch, ck_div and 8 kit inverters. The
nets between blocks carry `{cw*cs}`.

## Figures

Bench `ser` (`benches/ser.sp`) sends PRBS7 cut into 8-bit words (txd0 first) from PWL sources through
two INVx2 each. Words 0 and 1 cover the reset, and words 2 to 6 (40 bits) are compared at each UI
centre. The clocks are 0.3 V differential trapezoids with 10 ps edges through 50 ohm, all from one
time base. `nb` comes from a bench current into the reference device. `rst` is pulsed at the start.
`dp/dn` is loaded by two 16-fin CML pairs (the post-tap latches' inputs), `c14p/c14n` by two 32-fin
rvt clock pairs, and `tck` by two INVx2.

| figure | tt | ss 110 C | ff 0 C | tt, 2x wires | ss 110 C, 2x wires |
|---|---|---|---|---|---|
| bit errors of 40 (`ser_errors`) | 0 | 0 | 0 | 0 | 0 |
| inner eye height at UI centre, differential (`ser_eye_mv`) | 438 mV | 175 mV | 489 mV | 437 mV | 171 mV |
| dp single-ended swing (`ser_swing_mv`) | 275 mV | 196 mV | 305 mV | 273 mV | 195 mV |
| DCD (`ser_dcd_ui`) | 0.0010 UI | 0.0012 UI | 0.0007 UI | 0.0010 UI | 0.0013 UI |
| ser8 power incl. the three clock buffers (`ser_power_mw`) | 4.19 mW | 3.00 mW | 5.89 mW | 4.19 mW | 3.00 mW |

At ff 0 C with 2x wires: no errors, a 489 mV eye, 303 mV swing, 5.89 mW and 0.0007 UI DCD.

At tt, the 20-80% edges are 7.5-8 ps on `dp` single-ended (5.7-6.0 ps on dp-dn), and 6.5 ps on
`c14p` (swing 0.27 V). At ss 110 C, the dp-dn edges have a median of 8 ps. The slowest is 47 ps, a
transition that starts from a partly settled level after a long run of one value.
The 14 Gb/s selects swing 0.35 V with 8.5 ps edges. The tails carry about 6 mA in all. By design
share, the clock buffers take about 1.2 mW and the rest about 3 mW, against budgets of 3.0 and
5.0 mW.

**txd timing window at tt.** The launch is the txd change at the ser8 pins, counted from the tck rise
at vdd/2 (`ser_launch_ps`). All 40 bits arrived right from -35 ps to +96 ps. The run at -44 ps had
3 errors, and the run at +106 ps had 7. The window is therefore about -40 to +100 ps, or 140 ps (two
UI). It is the 3.5 Gb/s stage's 143 ps window for `txd0` and `txd1`, less setup and hold. The bench
launches at +50 ps, near the centre.

![txd launch scan at tt](plots/ser8_launch_tt.png)

![ser8 output eye at tt](plots/ser8_eye_tt.png)

![ser8 output eye at ss 110 C](plots/ser8_eye_ss110.png)

## For the next blocks

- `dp/dn` crosses 7.5 ps after the `c14p/c14n` rising crossing at tt. The post-tap flip-flop's first
  latch closes on that edge and needs at least about 3 ps, so the margin at tt is about 4.5 ps. It
  was not measured at ss or with 2x wires.
- `dp/dn` swings 0.26-0.28 V single-ended at tt and 0.20 V at ss 110 C, centred below vdd.
- `tck` is CMOS, and its rise is about 70 ps after the 3.5 GHz edge. The core must launch `txd`
  inside the window above, counted from the tck rise at the ser8 pins.

## Not met or not run

- dp swing is 0.26-0.28 V at tt against the 0.3 V budget, and 0.20 V at ss 110 C. The tails sit
  at 0.15-0.2 V in the three-high stack and carry less than their nominal current. The eye at ss is
  still 175 mV.
- The clock buffers swing 0.27 V at tt and 0.24 V at ss 110 C, short of 0.3 V for the same reason.
  Their edges hold the budget. ck14 has 6.5 ps at tt and 6.0-6.5 ps at ss 110 C, and the more heavily
  loaded ck3p5 has 7.5-8.5 ps at ss. The 14 Gb/s selects are 37.2 ps wide at ss.
- The txd window was scanned at tt only. The bench's `tck0` is the tt tck rise. At the other corners
  tck moves by up to 7 ps, and `ser_launch_ps` reports where the launch then falls: 45-56 ps, with
  no errors.
- ck_div's own power was not separated from the total. By design it is two 2 I_u tails plus the
  half-I_u converter, about 0.16 mW, plus tck's switching.

## Design failures

- **Pairs starved (first cut).** The first cut used lvt pairs with about 37 uA a fin. The tails sat
  at 0.13 V, the buffer swung 0.2 V, and the divider never toggled. Fix: slvt pairs at about 15-19 uA
  a fin, and lvt bottom switches. The tail node then sits near 0.25 V.
- **Word clock stuck low.** A 16-fin lvt pmos with 0.3 V of gate drive could not beat a 1 I_u
  pull-down. Fix: 32-fin slvt pmos and a half-I_u pull-down.
- **Holding first-stage latch flipped at tt.** The selects swung only 0.28 V (1.5 kohm), so each off
  switch kept 0.2 V of gate drive above the tail node. When both unselected CMOS inputs rose, the
  two leaking pairs outweighed the hold pair (one bit wrong in 40). Fix: 2 kohm select loads.
- **Latches lost their hold at ss 110 C.** The lvt switches leaked past the hold pair, and the
  7 Gb/s outputs drifted during hold (6 errors in 40, inner eye -368 mV). Fix: rvt switches in
  mux_latch (32 fins) and an rvt bottom pair in sel_gen. ss 110 C then had no errors and a
  175 mV eye.
