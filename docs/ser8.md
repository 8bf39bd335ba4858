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
  and `qp/qn` (slave) just after it falls. `rst` (CMOS, active high) pulls `in` and `qn` low against
  the tails (both latches high), so in reset the master follows the clock and the divider's phase
  after the release is set by the release. `tck` is the master's inverse as a CMOS word clock. In
  reset it is none: it follows ck3p5 at tt and ff 0 C and stays high at ss 110 C (where its first
  edge after the release is a fall), so logic on tck must be held in reset until `rst` falls.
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
bound txd at the pins: a change must come after the latches close (the early edge, at most 10 ps
after the rise) and before `ss1` closes on `txd0`/`txd1` (the late edge, 314 to 369 ps). The latches'
outputs settle well within the 5 UI before their selects close, so x1 cells serve. The eight CML
paths are unchanged and alike; the latches sit in front of the first stage's CMOS inputs.

**ser8.** It holds 3 cml_ckbuf, 13 sel_gen (two selects and one hold buffer at 14 Gb/s; four
selects and one hold buffer at each lower stage), 7 mux_latch, ck_div, 4 kit DLLx1 latches and 8 kit
inverters. The nets between blocks carry `{cw*cs}`.

## Figures

Bench `ser` (`benches/ser.sp`) sends PRBS7 cut into 8-bit words (txd0 first) from the logic's word
register as the flow places it: eight kit DFFHQNx1 on `tck` through one BUFx4, each driving its txd
pin through an INVx3, their D inputs changing midway between two tck rises. The clocks are 0.3 V
differential trapezoids with 10 ps edges through 50 ohm, all from one time base. `nb` comes from
`bias`, fed with 10 uA from `iref_steady`. The deck starts at power-up (`uic`, every node at 0 V but
the register's slaves and the converters' cross-coupled inverters, `docs/failures.md`); `tx_en` rises
at the start and the reset, the words and the compared bits follow 56 UI (4 ns) later, when the bias
has settled at every corner. Five words (40 bits) are compared at each UI centre. `dp/dn` drives the
post-tap flip-flop (two `cml_latch` on `c14p/c14n`) and the main converter, the flip-flop drives the
post converter, and both converters drive copies of the driver's input inverters, as in `tx_path`.

The tail margin is V_DS - vdssat of every tail from half a UI before the first compared bit to the
end. The settled figure is, for each tail, the best margin within each UI, the lowest of those over
the 40 UI, and the table gives the worst tail of each kind. The dip is the lowest instant of any tail.

All figures from the schematic, `signoff sim signoff/pilmux.toml ser` at each point on commit
0b8bd81 (cw = 0.15 fF). x1 is ss 0 C at 0.665 V with rs = cs = 1.2, x2 ff 110 C at 0.665 V with
rs = cs = 0.8, x3 ss 110 C with rs = cs = 0.8, x4 ff 0 C with rs = cs = 1.2, x5 tt at vdd 0.665 V and
vddq 0.735 V, x6 tt at vdd 0.735 V and vddq 0.665 V.

| figure | tt | ss 110 C | ff 0 C | x1 | x2 | x3 | x4 | x5 | x6 |
|---|---|---|---|---|---|---|---|---|---|
| bit errors of 40 (`ser_errors`) | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| inner eye height, differential, mV (`ser_eye_mv`) | 447 | 373 | 497 | 412 | 442 | 444 | 392 | 428 | 467 |
| dp single-ended swing, mV (`ser_swing_mv`) | 327 | 298 | 349 | 306 | 305 | 296 | 352 | 309 | 346 |
| DCD, UI (`ser_dcd_ui`) | 0.0007 | 0.0003 | 0.0013 | 0.0003 | 0.0001 | 0.0005 | 0.0072 | 0.0000 | 0.0010 |
| power incl. the three clock buffers, mW (`ser_power_mw`) | 4.82 | 3.65 | 6.65 | 3.55 | 5.65 | 5.37 | 4.51 | 4.32 | 5.34 |
| settled tail margin, mux_latch, mV (`tail_mux_mv`) | 155 | 107 | 176 | 142 | 103 | 39 | 221 | 139 | 169 |
| settled tail margin, sel_gen, mV (`tail_sel_mv`) | 156 | 108 | 176 | 142 | 102 | 36 | 225 | 140 | 171 |
| settled tail margin, cml_ckbuf, mV (`tail_ckbuf_mv`) | 221 | 172 | 251 | 190 | 175 | 82 | 313 | 195 | 246 |
| settled tail margin, ck_div, mV (`tail_div_mv`) | 159 | 114 | 181 | 146 | 110 | 43 | 230 | 143 | 176 |
| settled tail margin, post-tap latches, mV (`tail_latch_mv`) | 157 | 109 | 179 | 146 | 105 | 39 | 228 | 141 | 172 |
| lowest instant of any tail, mV (`tail_dip_mv`) | 128 | 86 | 152 | 95 | 83 | 18 | 189 | 104 | 146 |
| `nb`, mV (`nb_mv`) | 428 | 433 | 429 | 433 | 420 | 508 | 384 | 422 | 434 |
| tck rise after the bench's expected phase, ps (`ser_tck_ps`) | 25 | 27 | 16 | 47 | 7 | 16 | 30 | 29 | 22 |
| word register's launch after the tck rise, ps (`ser_launch_min_ps` to `ser_launch_ps`) | 97-101 | 136-139 | 73-76 | 129-132 | 91-94 | 135-138 | 74-77 | 107-110 | 90-93 |

The swing stays within 10% of tt at every point, because `bias` holds it at 0.3 V x vdd / 0.7 V
(plus the overshoot that `ser_swing_mv` includes) over process, temperature and rs. The first
stage's tails no longer dip below zero: txd4 to txd7 now change while their latches are closed, and
txd0 to txd3 while their own latches hold. A clock pair's crossing takes the clock buffers' and the
dividers' tails lowest, to 18 mV at x3. With the inputs settled every tail keeps at least 36 mV.

### txd window

Bench `ser_window` (`benches/ser_window.py`) runs ser8 as the ser bench does, with txd from sources
through two INVx2 each, and moves every word's eight bits together to a new offset from the tck rise:
late offsets of 300 to 440 ps (20 ps apart) in turn with early offsets of -30 to +40 ps (10 ps
apart), every bit changing at every word. Each word is compared bit by bit at the UI centres with
ser8's latency: a wrong txd0 or txd1 fails the late offset at which the word arrived, a wrong bit of
the other six the early offset at which the next word arrived. The offsets are measured in the run,
from the tck rise at ser8's pin to the first (early) or last (late) txd pin crossing vdd/2. The rows
`txd_window_early` and `txd_window_late` hold the window around the datasheet's 25 to 300 ps at every
corner; the lane's word register launches inside it (rows `txd_launch_early`, `txd_launch_late`,
`docs/lane.md`). Schematic, `signoff sim signoff/pilmux.toml ser_window` on commit 0b8bd81, 16 words a
run; the launch and margins are the ser bench's register against this window.

| figure | tt | ss 110 C | ff 0 C | x1 | x2 | x3 | x4 | x5 | x6 |
|---|---|---|---|---|---|---|---|---|---|
| earliest change with no wrong bit, ps (`txd_early_ps`; failing probe before it) | 6.9 (-3.3) | -1.0 (-11.1) | 3.8 (-6.3) | -1.0 (-11.5) | 4.0 (-6.1) | -0.2 (-10.5) | 9.6 (-0.3) | 3.9 (-6.4) | 9.3 (-0.8) |
| latest change with no wrong bit, ps (`txd_late_ps`; failing probe after it) | 351.8 (371.9) | 335.5 (355.6) | 358.1 (378.1) | 314.0 (334.1) | 369.2 (389.3) | 346.3 (366.5) | 343.8 (363.9) | 349.1 (369.2) | 354.0 (374.1) |
| word register's launch (ser bench), ps | 97-101 | 136-139 | 73-76 | 129-132 | 91-94 | 135-138 | 74-77 | 107-110 | 90-93 |
| margin before the launch, ps | 90 | 137 | 69 | 130 | 87 | 135 | 64 | 103 | 80 |
| margin after the launch, ps | 251 | 196 | 282 | 182 | 275 | 209 | 267 | 239 | 261 |

The window opens when the latches close, a few ps after the tck rise, and closes when `ss1` takes
txd0 and txd1, 314 to 369 ps after it; it is narrowest at x1 (slow devices and slow passives at
0 C), whose late edge is 14 ps past the datasheet's 300 ps. The word register's launch keeps at
least 64 ps from the early edge (x4) and 182 ps from the late edge (x1). With the former tck (the
master itself) and no latches, the window was about 130 ps wide and centred on the rise, and the
register lost bits at tt and ss (`docs/failures.md`). The edge rates, the selects' widths and the
doubled wire loads were not run on these stacks.

Former design, for reference (bench current into a reference device, 2x wires where marked): eye
438 / 175 / 489 mV and swing 275 / 196 / 305 mV at tt / ss 110 C / ff 0 C. The eye plots below are
of that design and were not redrawn.

![ser8 output eye at tt, former stacks](plots/ser8_eye_tt.png)

![ser8 output eye at ss 110 C, former stacks](plots/ser8_eye_ss110.png)

## For the next blocks

- `dp/dn` swings 0.3 V x vdd / 0.7 V single-ended below vdd, within 10% of tt at every corner and
  crossing.
- `tck` is CMOS and a word clock only once `ser_rst` has fallen (the ck_div port note). The logic
  launches `txd` on its rise; txd must change from 25 ps to 300 ps after the rise at ser8's pin (the
  window above holds at least from 10 to 314 ps).
- The stacks' devices grew to keep the tails saturated (see Design), so each stage loads the one
  before with about three to four times the gate area of the former design.

## Not met or not run

- The edge rates, the selects' widths and the doubled wire loads were not run on the new stacks; the
  window was measured with 10 ps (early) and 20 ps (late) steps, so each edge is known to that step.
- The settled margin is the design criterion. At the crossings named above a tail leaves saturation
  for a few ps, as in any CML stage.
- ck_div's own power was not separated from the total.

## Design failures

- **txd from flip-flops on tck lost bits.** With tck from the master and every txd bit straight into
  the first stage, the window was about 130 ps around the rise, and kit flip-flops launch 72 to
  150 ps after it. Fix: tck from the master's inverse and latches on txd4 to txd7 (Word interface;
  `docs/failures.md`).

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
