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
  and `qp/qn` (slave) just after it falls. `rst` (CMOS, active high) pulls both high against the
  tails, so in reset the master follows the clock and the divider's phase after the release is set
  by the release. `tck` is the master's inverse as a CMOS word clock: low in reset.
- `ser8`: `txd0` is sent first. `dp/dn` is the 14 Gb/s output. `c14p/c14n` is the buffered 14 GHz
  clock, the same net that times the last stage. `tck` rises 16 to 27 ps (tt, ss 110 C, ff 0 C) after
  the bench's expected phase, about 50 ps after the 3.5 GHz edge that closes the select of `txd2` and
  `txd3` and opens that of `txd4` and `txd5`. The logic launches a word on that rise: `txd0` to `txd3`
  enter the first stage directly, `txd4` to `txd7` through kit latches that are open while `tck` is
  low and close on its rise. txd may change from 25 ps to 300 ps after the rise (the window below).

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

Every tail is a multiple of the bias unit (`nmos_lvt nfin=4`, one finger for I_u), and every
device stacked on it has a fixed number of fingers a unit, the same as the replica stack in `bias`:
4 for a select or clock device whose gate sits at vdd when on, 3 for a data or storage pair above it,
2 for a pair standing directly on its tail. A tail then sits at the replica's drain voltage and
carries its multiple of I_u, and at ss 110 C with fast passives (I_u 1.25 times its tt value) it
stays saturated by 35 mV or more with its inputs settled (see the figures).

**mux_latch.** One 6 I_u tail (`nf=6`) feeds three 96-fin slvt switches gated by `s1`, `s2` and
`h`. Each switch feeds a 72-fin slvt pair, the storage pair too, onto 1 kohm loads. The switches are
slvt because the tail node now sits near 0.3 V: an off switch's gate, 0.3 V below the on switch's,
has no drive above the tail node (the former rvt switches held the tail node near 0.15 V, under
vdssat). The first stage's data pairs take `txd` and its complement from a kit inverter at full CMOS
swing, which makes them the CMOS-to-CML converters as well.

**sel_gen.** A 4 I_u tail, a 64-fin slvt bottom pair (`b`) and a 48-fin slvt top pair (`a`), with
1.5 kohm loads, so the selects swing 0.3 V like every other CML signal. A larger swing cannot be had
with a saturated tail: the top pair's drains sit at the output low level, and at ss 110 C with fast
passives vdd - 0.38 V is below the node that the tail needs above it.

**cml_ckbuf.** One pair, a 12 I_u tail, 96-fin slvt devices and 500 ohm loads. The ck14 buffer drives
three sel_gen tops and the post-tap latches' two clock pairs.

**ck_div.** Two 2 I_u CML latches with 3 kohm loads, 32-fin slvt clock pairs and 24-fin slvt data
and storage pairs. The word clock comes from a 32-fin slvt pmos gated by `ip`, against a half-I_u
pull-down, and then two inverters, so `tck` is the master's inverse. The pmos has 0.3 V of gate
drive. That is slow, but tck only runs at 1.75 GHz.

**Word interface.** The first stage takes `txd0`/`txd1` when `ss1` closes, `txd2`/`txd3` when `sm1`
closes, `txd4`/`txd5` when `ss2` closes and `txd6`/`txd7` when `sm2` closes, 2 UI apart. A word
whose eight bits all went straight to the first stage could change only in the 2 UI between the
last select of the word before and the first of its own: about 130 ps, 65 ps either side of the
former tck rise, which kit flip-flops on tck (72 to 150 ps after the rise) missed at tt and ss.
Now `tck` rises about 50 ps after the ck3p5 edge that closes `sm1`, and `txd4` to `txd7` pass four
kit DLLx1 latches, open while `tck` is low: a latch opens after `sm2` has taken the word before's
`txd6`/`txd7` and closes on the rise that launches the next word, while `ss2` and `sm2` still
select this word's second half (about 1.3 and 3.3 UI after the rise). So only `txd0` to `txd3`
bound txd at the pins: a change must come after the latches close (the early edge, 0 to 14 ps after
the rise) and before `ss1` closes on `txd0`/`txd1` (the late edge, 314 to 358 ps). The latches'
outputs settle well within the 5 UI before their selects close, so x1 cells serve. The eight CML
paths are unchanged and alike; the latches sit in front of the first stage's CMOS inputs.

**ser8.** It holds 3 cml_ckbuf, 13 sel_gen (two selects and one hold buffer at 14 Gb/s; four
selects and one hold buffer at each lower stage), 7 mux_latch, ck_div, 4 kit DLLx1 latches and 8 kit
inverters. The nets between blocks carry `{cw*cs}`.

## Figures

Bench `ser` (`benches/ser.sp`) sends PRBS7 cut into 8-bit words (txd0 first) from PWL sources through
two INVx2 each. The clocks are 0.3 V differential trapezoids with 10 ps edges through 50 ohm, all from
one time base. `nb` comes from `bias`, fed with 10 uA from `iref_steady`; `tx_en` rises at the start
and the reset, the words and the compared bits follow 56 UI (4 ns) later, when the bias has settled
at every corner. Words 0 and 1 cover the reset, and words 2 to 6 (40 bits) are compared at each UI
centre. `dp/dn` drives the post-tap flip-flop (two `cml_latch` on `c14p/c14n`) and the main
converter, the flip-flop drives the post converter, and both converters drive copies of the driver's
input inverters, as in `tx_path`. `tck` drives two INVx2.

The tail margin is V_DS - vdssat of every tail from half a UI before the first compared bit to the
end. The settled figure is, for each tail, the best margin within each UI, the lowest of those over
the 40 UI, and the table gives the worst tail of each kind. The dip is the lowest instant of any tail.

All figures from the schematic, run `ser` at each point (cw = 0.15 fF). x2 is ff 110 C at 0.665 V
with rs = cs = 0.8, x3 ss 110 C with rs = cs = 0.8, x4 ff 0 C with rs = cs = 1.2, x5 tt at vdd
0.665 V and vddq 0.735 V, x6 tt at vdd 0.735 V and vddq 0.665 V; ss 0 C is the first crossing.

| figure | tt | ss 110 C | ff 0 C | ss 0 C | ff 110 C | x2 | x3 | x4 | x5 | x6 |
|---|---|---|---|---|---|---|---|---|---|---|
| bit errors of 40 (`ser_errors`) | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| inner eye height, differential, mV (`ser_eye_mv`) | 448 | 380 | 497 | 414 | 492 | 443 | 450 | 391 | 429 | 467 |
| dp single-ended swing, mV (`ser_swing_mv`) | 327 | 301 | 349 | 308 | 344 | 306 | 298 | 351 | 309 | 345 |
| swing against tt, % | 0 | -7.9 | +6.9 | -5.8 | +5.4 | -6.4 | -8.7 | +7.3 | -5.4 | +5.7 |
| DCD, UI (`ser_dcd_ui`) | 0.0007 | 0.0001 | 0.0012 | 0.0001 | 0.0001 | 0.0002 | 0.0012 | 0.0082 | 0.0001 | 0.0012 |
| power incl. the three clock buffers, mW (`ser_power_mw`) | 4.81 | 3.68 | 6.64 | 3.56 | 6.98 | 5.64 | 5.40 | 4.49 | 4.31 | 5.33 |
| settled tail margin, mux_latch, mV (`tail_mux_mv`) | 155 | 106 | 176 | 142 | 127 | 103 | 38 | 222 | 139 | 170 |
| settled tail margin, sel_gen, mV (`tail_sel_mv`) | 156 | 107 | 177 | 142 | 131 | 102 | 35 | 225 | 140 | 171 |
| settled tail margin, cml_ckbuf, mV (`tail_ckbuf_mv`) | 221 | 171 | 251 | 190 | 220 | 175 | 82 | 313 | 195 | 246 |
| settled tail margin, ck_div, mV (`tail_div_mv`) | 158 | 113 | 181 | 146 | 137 | 110 | 42 | 230 | 143 | 175 |
| settled tail margin, post-tap latches, mV (`tail_latch_mv`) | 157 | 108 | 179 | 145 | 132 | 105 | 39 | 228 | 141 | 173 |
| lowest instant of any tail, mV (`tail_dip_mv`) | -4 | -22 | 10 | -26 | 1 | -15 | -78 | 58 | -14 | 7 |
| `nb`, mV (`nb_mv`) | 428 | 433 | 429 | 433 | 435 | 420 | 508 | 384 | 422 | 434 |
| txd launch after the tck rise, ps (`ser_launch_ps`) | 30 | 34 | 37 | 13 | 49 | 47 | 45 | 22 | 28 | 33 |

The swing stays within 10% of tt at every point, because `bias` holds it at 0.3 V x vdd / 0.7 V
(plus the overshoot that `ser_swing_mv` includes) over process, temperature and rs. The lowest
instants below zero all come from the first stage: while a 3.5 Gb/s latch is open, its full-swing
txd input crosses mid-rail and pulls the tail node down for about 40 ps (x3: -78 mV at 6.70 ns, xl3b,
as txd1 falls). A clock pair's crossing takes the clock buffers' and the dividers' tails to about
17 mV at x3 and no lower. With the inputs settled every tail keeps at least 35 mV.

The runs were not repeated with doubled wire loads. The edge rates, the selects' widths and the
txd window were not measured again on the new stacks. `ser_tck_ps` shows the tck rise 4-47 ps
later than the former design's tt rise, which the bench's `tck0` still carries, so the launch falls
13-49 ps after tck instead of the former 45-56 ps, inside the former -40 to +100 ps window.

Former design, for reference (bench current into a reference device, 2x wires where marked): eye
438 / 175 / 489 mV and swing 275 / 196 / 305 mV at tt / ss 110 C / ff 0 C. The plots below are of
that design and were not redrawn.

![txd launch scan at tt, former stacks](plots/ser8_launch_tt.png)

![ser8 output eye at tt, former stacks](plots/ser8_eye_tt.png)

![ser8 output eye at ss 110 C, former stacks](plots/ser8_eye_ss110.png)

## For the next blocks

- `dp/dn` swings 0.3 V x vdd / 0.7 V single-ended below vdd, within 10% of tt at every corner and
  crossing.
- `tck` is CMOS. The core must launch `txd` inside the window above, counted from the tck rise at
  the ser8 pins.
- The stacks' devices grew to keep the tails saturated (see Design), so each stage loads the one
  before with about three to four times the gate area of the former design.

## Not met or not run

- The txd window, the edge rates and the doubled wire loads were not run on the new stacks.
- The settled margin is the design criterion. At the crossings named above a tail leaves saturation
  for a few ps, as in any CML stage.
- ck_div's own power was not separated from the total.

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
- **Tails in triode at ss 110 C with fast passives.** With rvt switches the tail node sat at vdd
  less an rvt gate-source voltage, about 0.14 V, while a unit tail needs 0.22 V there. One latch on
  the real bias and sel_gen sat 68 mV under vdssat and ser8 lost 12 of 40 bits. Fix: slvt switches
  and clock pairs at 4 fingers a unit, slvt pairs at 3 fingers a unit, the clock buffers' pairs at 2,
  and 0.3 V selects (1.5 kohm), which a saturated sel_gen tail can give. The slvt switches do not
  bring back the hold failure above: the tail node now sits 0.26-0.36 V high, so an off select's
  gate, 0.3 V under the on select's, is at most about 0.12 V above it, under the slvt threshold, and
  every point of the table keeps all 40 bits.
