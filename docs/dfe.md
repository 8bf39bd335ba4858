# Half-rate direct DFE: dfe_sum and sa_slicer

Each phase (even on `clk_e`, odd on `clk_o`, 7 GHz, complementary) has one `dfe_sum` driving two
`sa_slicer`s, the data slicer and the error slicer, both clocked by that phase. The data slicer's
outputs drive the other phase's tap pair directly, with no retiming. Schematics: `cells/dfe_sum.sch`,
`cells/sa_slicer.sch`. Benches: `benches/dfe.py` (running `benches/dfe_taps.sp`, then `benches/dfe.sp`),
`benches/slicer.sp`.

## Ports

| cell | port | dir | level | note |
|---|---|---|---|---|
| dfe_sum | inp, inn | in | CM 0.48..0.53 V (ctle output) | nmos_slvt 4 fins x 10 each side |
| dfe_sum | fbp, fbn | in | CMOS on vdd | the other phase's data slicer q, qb; fbp high pulls outp down |
| dfe_sum | outp, outn | out | CM 0.60 V at tt, top code | outp rises with inp; 550 ohm * rs loads |
| dfe_sum | tap0..tap4 | in | CMOS on vdd | binary code 0..31, tap0 the least significant |
| dfe_sum | nb | in | | bias reference gate (Design conventions, Bias); input tail about 7.2 I_u, tap 31 units of 0.1 I_u, local bias 3 I_u |
| dfe_sum | vdd, vss | supply | | VDD_RX |
| sa_slicer | inp, inn | in | from dfe_sum | nmos_lvt 4 fins x 2 each side |
| sa_slicer | clk | in | CMOS | high: evaluate; low: precharge. About 12 fins nmos + 16 fins pmos of gate |
| sa_slicer | q, qb | out | CMOS | held output latch; q high when inp - inn exceeds the threshold; change only after a rising clk |
| sa_slicer | thr0..thr4 | in | CMOS | threshold magnitude, binary, thr0 the least significant |
| sa_slicer | thr5 | in | CMOS | threshold sign: high raises the threshold (adds current on the inn side) |
| sa_slicer | vdd, vss | supply | | VDD_RX |

## Circuit

**dfe_sum.** A CML summer: an input pair and a tap pair steered by fbp/fbn at CMOS levels, both into
550 ohm * rs loads. Every current in the cell is mirrored from `nb` by one device like the bias
reference (`N6`, 4 fins), whose I_u a pmos mirror of three fingers copies into two local diodes:
`nbl` (16 fins) for the input tail and `nbt` (20 fins) for the tap cells. The tail and the cells
therefore run at a quarter and a fifth of the reference's current density, and their saturation
voltage (BSIM-CMG's vdssat) is about 0.12 V at ss 110 C, against 0.19 V for a device mirrored
straight from `nb` there. The pmos fingers keep `pb` about 0.1 V above N6's own vdssat at ss 110 C
with rs 0.8. With one finger N6 left saturation there and the cell lost 18% of I_u.

The ctle's output common mode is 0.48 V at ss 110 C, so the input pair is slvt (4 fins x 10) and its
tail (`N3`, 29 fingers of 4 fins) carries about 7.2 I_u. A wider pair loads the ctle (see Design
failures). The 550 ohm loads set a gain of at least 0.9 from the ctle output at every corner and
crossing, with the summing node's common mode where the 450 ohm loads and an 8.5 I_u tail had it.

The tap current is the sum of 31 identical unit cells. Each is one 2-fin device on `nbt` carrying
0.1 I_u, so the tap amplitude is 31 * 0.1 * I_u * 550 ohm * rs, which follows vdd and holds over
the resistor spread like every other CML swing. The tap pair is slvt (4 fins x 3). At the top code
and ss 110 C with rs 0.8 it takes 0.42 V of gate drive for its 160 uA, which leaves the common
source `ts` at 0.25 V. Below `ts` a cell needs its switches (2 fins each, 55 mV for the two of a
partial row) and its own vdssat. A larger tap pair would give more room but slows the other phase's
slicer, which drives it.

The code is thermometer-decoded with static CMOS in two levels. Rows: r1 = tap3 | tap4, r2 = tap4,
r3 = tap3 & tap4. Columns: c_k = (tap2..tap0 >= k), k = 1..7. Unit k = 8r + c (c = 1..8) is on when its
row is full (row r+1 line high) or when the row is the partial one and its column is reached (row r and
column c), through nmos switches between `ts` and the unit's drain. Every code step therefore adds
one whole unit and removes none: the steps are monotonic by construction, not by matching.

A dummy branch to hold the output common mode constant over the code was left out: the common mode
falls by half the tap amplitude, about 42 mV at tt, at the top code.

**sa_slicer.** A StrongARM latch: clocked tail (4 fins x 3), input pair (4 fins x 2; 10 mV / sqrt(8) =
3.5 mV sigma), cross-coupled nmos (2 x 2) and pmos (2), precharge of the outputs (6 fins) and of the
integration nodes x, y (2 fins). Its outputs on, op drive the held output stage, whose q, qb drive the
other phase's 12-fin tap pair: on pulls q up through a 4-fin pmos and, through an inverter (ra), pulls qb
down through a 4-fin nmos; op does the same for qb and q. Both outputs therefore move one gate after
the StrongARM decides. While clk is low on and op are high, all four drivers are off, and a pair of
1-fin cross-coupled inverters keeps q, qb.

Threshold DAC: sign and magnitude. For each magnitude bit b and each side, a nand and inverter make the
enable (thr_b and sign, or thr_b and not sign), which switches a bank of 2^b parallel stacks of six
1-fin devices from x (sign low) or y (sign high) to the tail. The long stacks make the least
significant step a small fraction of the input pair's current; they carry current only while clk is
high. Code 0 in either sign leaves both sides equal.

## Benches

Both benches build one half-rate slice with every block on its real neighbours:

- Each summer is fed by its own `ctle` (code 0) from a pad-like source: 30 ohm and the `pad` cell's
  150 fF, around the POD mid level 0.7 VDDQ, against a vref of 0.7 VDDQ behind 6 kohm and 2 pF (the
  `vref_dac`'s output). The even pad carries the data and the odd pad sits at vref, so the odd
  summing node carries the tap alone. Each ctle drives two summers, as in `rx_path`.
- The slicers are clocked by `ck_split` (trim code 4, swap low), whose input is the strobe through a
  copy of `dly_line`'s last stages (its 2-fin input buffer, two 6-fin line stages loaded with the 64
  unit loads of a mid code, and its 4-fin output buffer). `clk_e` drives two slicers, `rx_div` and both
  `deser4` (one as clk, one as ckw); `clk_o` drives two slicers and the odd `deser4`'s clk.
- Every net between blocks carries `{cw*cs}`.
- `nb` comes from the `bias` cell, fed by a 10 uA reference current with 1 Mohm output resistance
  (`iref_steady` of `benches/models/sources.spice`, already flowing at the operating point), both
  enables at the supply. The ctles and every summer share it, as in `rx_path`.
- A dc search before the transient sweeps the odd pad's offset and reads the summer on the odd ctle
  at code 0, the even summer's twin: it gives the summer's gain and the even pad offsets that put
  -20 mV and +20 mV at the even slicer's input. The transient then uses them, and prints the input it
  actually found 10 ps before each deciding edge (`slicer_in_mv`).
- The even slicer decides 0, 0, 0, 1, 0 at clk_e edges 0 to 4; edges 3 and 4 are measured. The even
  data moves 100 ps - 1 UI after each strobe edge, which gives each level 55 ps (ff 0 C) to 110 ps
  (ss 110 C) to settle before the edge that samples it.

The dfe bench's strobe has 48% duty, so clk_o rises 66.6 to 68.4 ps after clk_e, about the 67.5 ps
of the design review's case DR1; the slicer bench's has 50%. The tap staircase has a deck of its own,
`benches/dfe_taps.sp`: the odd pad at vref into a ctle whose two summers are static copies with their
feedback held low and high, stepping through codes 0 to 31 in one transient, 250 ps a code, each read
5 ps before the next code. `benches/dfe.py` runs it first, then the slice (`benches/dfe.sp`) for 1.05 ns,
with the top code's amplitude as the loop's step; the slice runs only as long as the loop needs.
The transients' steps are capped at 10 ps in the staircase, 3 ps in the loop and 2 ps in the slicer
bench. Each sat at its cap for most points with the former 2, 2 and 1 ps (`docs/failures.md`, Bench
run time).

The operating points start from nodesets: the slicers, `ck_split`'s latches and `rx_div` in the
state that the strobe and `rst` give at time zero, and each summer's local bias chain (`pb`, `nbl`,
`nbt`) near its own level. The tap cells are read in the staircase deck because the loop's own
feedback comes from slicers, which have no defined state at dc: the even data slicer's outputs were
found both near 0.1 V there, with the odd summer's tap pair off.

Figure definitions:

| figure | bench | definition |
|---|---|---|
| tap_range_mv | dfe | top code's tap amplitude minus code 0's; the amplitude is half the summing-node difference between the two feedback states, summer input at zero |
| tap_steps | dfe | codes 1..31 whose amplitude exceeds the code below |
| settle_ps | dfe | deciding clk_e edge (50%) to the odd summing node crossing within 10% of its step (the static copies' top-code levels), later of the two decisions |
| tap_ps | dfe | the later of q, qb (vdd/2) to that crossing |
| residual_pct, residual_mv | dfe | the step left at clk_o's own edge, later decision; negative is overshoot |
| odd_edge_ps | dfe | clk_e to clk_o rising edges |
| gain | dfe | differential dc gain from the ctle output to the summing node, over +-10 mV of pad |
| tail_margin_mv | dfe | V_DS - vdssat of the input tail, worse of the two loop summers, at the dc search's centre (odd pad at vref, even pad 15 mV below); vdssat is BSIM-CMG's own, read through @device |
| tap_margin_mv | dfe | V_DS - vdssat of the worst of the 31 tap cells of the static copy whose fbn is high, at the staircase's last time point (top code, every cell on, pad at vref) |
| resolve_ps | slicer | clk_e edge (50%) to the later of q and qb crossing vdd/2, worse of both decisions, 20 mV at the slicer's input |
| strongarm_ps, latch_ps | slicer | clk_e edge to the falling StrongARM output (vdd/2), and from there to the later of q, qb |
| slicer_uw | slicer | the data slicer's own supply over one 7 GHz period |

## Figures

All figures are from the schematic netlists, with every device's junction areas and the
switched-capacitor loads of dly_line and ck_split, the bias cell fed from its 10 uA reference, one
ngspice run for each bench, corner, temperature and wire load, with the decks as committed
(`signoff sim signoff/pilmux.toml dfe -j 1` and the same for `slicer`, every point of their rows). A dfe point took 78 CPU-seconds on average (19 points, 1,475 s) on a machine where
`tools/cpuref` prints 26 s, with no shunt, no raised gmin and no rerun at 1 ps.

Bench dfe, doubled wire loads (cw 0.30 fF):

| corner | tap range, mV | monotonic steps | settle, ps | tap, ps | residual at clk_o, % / mV | clk_o after clk_e, ps | gain | tail margin, mV | tap cell margin, mV | ctle output CM, mV | slicer input, mV |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss 110 C | 82.9 | 31 | 56.9 | 13.2 | -3.0 / -5.0 | 68.5 | 1.22 | 80 | 112 | 453 | 20.0 |
| ss 0 C | 78.3 | 31 | 55.2 | 12.7 | -7.4 / -11.7 | 68.6 | 1.44 | 98 | 147 | 469 | 20.2 |
| tt 25 C | 86.9 | 31 | 40.8 | 10.3 | -5.5 / -9.6 | 68.2 | 1.45 | 112 | 167 | 480 | 19.8 |
| tt 0 C | 85.9 | 31 | 40.1 | 10.2 | -5.7 / -9.8 | 68.3 | 1.51 | 117 | 176 | 484 | 19.8 |
| tt 110 C | 91.4 | 31 | 43.2 | 10.3 | -5.0 / -9.1 | 68.3 | 1.29 | 94 | 135 | 464 | 19.9 |
| ff 0 C | 93.4 | 31 | 31.9 | 8.3 | -3.8 / -7.1 | 68.9 | 1.56 | 129 | 196 | 498 | 19.2 |
| ff 110 C | 99.5 | 31 | 34.2 | 8.3 | -3.2 / -6.3 | 68.9 | 1.33 | 100 | 146 | 476 | 19.5 |
| row | >= 60 | >= 16 | <= 71 | | | | >= 0.8 | > 0 | > 0 | | |

Bench dfe, cw 0.15 fF (gain and the margins are dc figures and the same as above):

| corner | tap range, mV | monotonic steps | settle, ps | tap, ps | residual at clk_o, % / mV | clk_o after clk_e, ps |
|---|---|---|---|---|---|---|
| ss 110 C | 82.9 | 31 | 49.0 | 11.7 | -6.7 / -11.1 | 67.5 |
| ss 0 C | 78.3 | 31 | 45.3 | 11.2 | -7.2 / -11.3 | 67.6 |
| tt 25 C | 86.9 | 31 | 35.9 | 8.9 | -5.1 / -8.9 | 68.2 |
| tt 0 C | 85.9 | 31 | 35.4 | 8.8 | -5.4 / -9.2 | 68.5 |
| tt 110 C | 91.4 | 31 | 38.0 | 9.3 | -4.4 / -8.1 | 67.9 |
| ff 0 C | 93.4 | 31 | 29.4 | 7.2 | -3.4 / -6.4 | 68.2 |
| ff 110 C | 99.5 | 31 | 31.6 | 7.6 | -2.7 / -5.4 | 68.7 |

Bench slicer, 20 mV at the slicer's input; resolve time (row <= 45 ps), its two parts, the data
slicer's supply power at 7 GHz, and the smallest input the transient found 10 ps before a deciding
edge. A point took 71 CPU-seconds on average (12 points, 846 s) on a machine where
`tools/cpuref` prints 26 s.

| corner | resolve, 2x wires, ps | StrongARM, ps | output stage, ps | resolve, cw 0.15 fF, ps | supply, 2x / 1x wires, uW | slicer input, mV |
|---|---|---|---|---|---|---|
| ss 110 C | 42.6 | 21.6 | 22.1 | 36.7 | 52 / 50 | 19.9 |
| ss 0 C | 38.3 | 17.7 | 21.1 | 33.5 | 55 / 52 | 20.0 |
| tt 0 C | 29.7 | 15.1 | 15.3 | 26.9 | 75 / 71 | 19.4 |
| tt 110 C | 32.7 | 17.3 | 16.1 | 29.2 | 72 / 69 | 19.8 |
| ff 0 C | 24.0 | 12.7 | 11.4 | 22.5 | 98 / 93 | 18.0 |
| ff 110 C | 26.2 | 14.2 | 12.1 | 24.4 | 95 / 91 | 19.0 |

Against the former summer (8-fin lvt tap pair, fed from a bench current), the slicer resolves 0.4 ps
later at ss 110 C with doubled wires (42.6 against 42.2 ps), most of it in the output stage that
drives the tap pair (22.1 against 21.6 ps). At ff 0 C with cw 0.15 fF the transient found 18.0 mV
at the slicer input, so that resolve time is for a smaller input than the row's.

The tap cells keep at least 111 mV above their vdssat and the input tail at least 80 mV at the
locked corners. In an operating-point run of one summer pair on its ctle (not a bench), with the
bias cell's output replaced by a reference device carrying 1.25 x 47.5 uA (the unit current of
0.665 V with rs 0.8) at ss 110 C and rs = cs = 0.8, the worst tap cell keeps 65 mV and the input tail
97 mV; with 10% more current still, 50 and 79 mV.

The odd summer's common mode at the top code is 0.57 V at ss 110 C and 0.58 V at ff 0 C (the sweep's
centre, `sum_cm_mv`). The ctle bench, which loads the ctle with two summers, was not rerun with this
summer.

Supply: each dfe_sum draws its input tail (about 7.2 I_u, 0.36 mA at tt), its local bias (3 I_u) and
up to 31 tap cells (0.16 mA at the top code), about 0.46 mW at tt (operating-point run, not a
bench). Two summers and four slicers stay within the 2.0 mW of the read budget.

### Crossed corners

Both benches were run at the six crossings of `tools/crossed_corners.py` (`docs/crossed_corners.md`
gives them; cw 0.15 fF, each crossing's own temperature) by `python3 tools/crossed_corners.py WORK
--jobs 2 --benches dfe,slicer`, with the decks as committed. Every run worked, and the tt rerun
agreed with signoff's tt figures.

| figure | x1 | x2 | x3 | x4 | x5 | x6 | row or budget |
|---|---|---|---|---|---|---|---|
| tap range, mV | 74.3 | 81.2 | 67.6 | 97.8 | 76.8 | 90.6 | >= 60 |
| monotonic steps | 31 | 31 | 31 | 31 | 31 | 31 | >= 16 |
| tap cell margin, mV | 156 | 126 | 75 | 250 | 156 | 192 | > 0 |
| tail margin, mV | 120 | 123 | 109 | 180 | 119 | 162 | > 0 |
| gain | 1.40 | 1.21 | 0.91 | 1.95 | 1.37 | 1.49 | >= 0.8 |
| ctle output CM, mV | 487 | 481 | 508 | 519 | 477 | 536 | |
| settle, ps | 45.5 | 34.1 | 44.6 | 32.4 | 38.0 | 34.8 | <= 71 |
| tap, ps | 11.4 | 8.1 | 9.7 | 9.1 | 9.7 | 8.9 | |
| residual at clk_o, % / mV | -7.7 / -11.5 | -3.8 / -6.2 | -5.8 / -7.9 | -4.4 / -8.7 | -5.9 / -9.1 | -4.6 / -8.4 | |
| slicer resolve, ps | 33.4 | 26.3 | 35.3 | 23.7 | 28.6 | 26.1 | <= 45 |
| slicer input found, mV | 20.0 | 19.6 | 20.0 | 14.9 | 19.7 | 19.2 | |

At x3 (ss 110 C with rs = cs = 0.8) the dc searches now find their levels at -22.6 and +22.9 mV of
pad. At x4 the transient found only 14.9 mV at the slicer input, against the 20 mV that the dc
search set, so that resolve time is for a smaller input than the row's. The crossings were not run
with doubled wire loads.

## Not met and open

- The plan splits the slicer's budget into 38 ps for the StrongARM and 8 ps for its output latch at
  ss 110 C with doubled wires. The output stage (the 12-fin tap pair, the deserialiser's input and
  wires on q and qb) takes about as long as the StrongARM, so the total is inside the row (45 ps) and
  the plan's sum, but the output stage alone exceeds its share.
- At clk_o's own edge the odd summing node has overshot its final level by 2.7 to 7.4% of the step
  (5.0 to 11.7 mV), more than with the former summer (at most 4.3%, 5.7 mV). The tap settles within
  10% at most 57 ps after the deciding edge, 11 ps before the other phase samples.
- The tap amplitude at tt went from 73 to 84 mV (2.7 mV a code), since the range has to hold 60 mV at
  ss 110 C with rs 0.8. The model's typed tap figures and the lane's tap code, trained on the model,
  date from the former summer.
- The threshold DAC's step and range were not measured; the input offset to cover is about 5 mV sigma
  (input pair 3.5 mV, latch pairs referred to the input), 3 sigma about 15 mV.
- The operating points at 0 C rest on nodesets and are fragile: a change of the summer's switch size
  or of its pmos mirror moved the dc search at ss 0 C from converging to failing and back, the solver
  reporting singular nodes in `deser4`, `ck_split` and the slicers. The transient's own operating
  point is found at the sources' dc values (odd pad at vref, even pad at its searched level); the
  pads' waveforms then start 26 and 15 mV below vref at time zero and return by 50 ps, hundreds of
  picoseconds before the measured edges. A deck that rearranges the slice may need its nodesets
  renewed.

## Design failures

- **Summer loads came out at 1 k.** The resistor value was written without escaped braces, so xschem
  dropped it and used its default. Values are now written `\{450*rs\}`.
- **Tap pair starved the unit mirrors.** With a 4-fin tap pair the tap source node sat at 0.1 V and
  the unit stacks left saturation. The tap pair is 8 fins.
- **No operating point with the threshold code at 0.** Series sign and magnitude switches left a
  floating node between two off devices beside the tail, and ngspice found no operating point. Each
  bank now has one enable from a nand and inverter, and the always-on stack devices sit below it.
- **Slicer decided with memory of the last bit.** 2-fin precharge devices needed over 60 ps to
  restore the outputs through the SR latch's load, longer than the 71 ps precharge phase, so the
  previous decision won over 10 mV inputs. Output precharge is 6 fins, x and y 2 fins.
- **Bigger SR nands stopped the slicer.** 3-fin nands loaded the StrongARM outputs until they no longer
  resolved 20 mV at ss 110 C; reverted to 2-fin nands.
- **The SR latch's second nand set the slicer's delay.** In the NAND SR latch qb moved only after q had
  risen, and each 2-fin nand drove the 8-fin tap pair: 49.7 ps in all at ss 110 C with 2x wires. The
  output stage now drives q and qb at once from on and op through 4-fin devices, held by 1-fin keepers.
- **Tap steps at 8, 16 and 24 looked non-monotonic at ss 110 C.** The static copy was read 55 ps after a
  code change, before the row switches had settled; with 95 ps every step is monotonic.
- **Summer tail in triode at the ctle's common mode.** At ss 110 C the 14 I_u tail under a 4 x 4 lvt
  pair sat at 77 mV, and the gain from the ctle output was 0.55. The pair is slvt 4 x 10 and the tail
  runs at a quarter density from a local mirror: 0.1 V of margin and a gain of 1.06 there.
- **Wider input pair loaded the ctle.** slvt 4 x 16 on a tail straight from `nb` gave the headroom but
  brought the ctle's code-0 droop to -0.92 dB at ss 110 C (limit -1 dB). The low-density tail gives the
  headroom with 4 x 10.
- **Tap range fell below 60 mV.** With the tail saturated the summing node sits lower, and the top-code
  tap came to 59.2 mV at ss 110 C with 2x wires. The loads went from 420 to 450 ohm * rs: 63.2 mV.
- **Slices clocked by ck_split had no operating point.** rx_div's divide loop has no dc solution with
  its clock high, a slicer evaluating a zero input has only its metastable one, and ck_split's
  decoupling devices leave singular internal nodes. The benches hold rx_div in reset through the
  operating point, start the strobe high with a firm input on the evaluating slicers, shunt every node
  with 1 Tohm and start from nodesets of that state.
- **A dc code sweep stepped gmin at every point.** Each logic step of the code failed plain newton on
  the whole slice, so 64 dc points took longer than the transient. The tap staircase is read in the
  transient from two static copies, one for each feedback state.
- **Tap cells in triode at ss 110 C with rs = cs = 0.8, tap range 49 mV.** Units of two stacked 1-fin
  devices on `nb` ran at the reference's overdrive (vdssat 0.19 V), the 8-fin lvt tap pair left `ts`
  at 0.14 V, and a partial row's 1-fin switches took 60 mV: the worst unit sat 147 mV below vdssat.
  Units are one 2-fin device on the 20-fin `nbt` diode, the switches 2 fins, the tap pair slvt 4 x 3
  and the loads 550 ohm.
- **The local mirror lost 18% of I_u there.** A 1-finger pmos diode pulled `pb` to 0.2 V and N6 left
  saturation; the pmos has three fingers.
- **A 16-fin slvt tap pair on 450 ohm slowed the slicer by 0.9 ps** (43.1 ps at ss 110 C with 2x wires).
  With 550 ohm loads a 12-fin pair is enough and costs 0.5 ps.
- **No +-20 mV found at the slicer input at ss 110 C with rs 0.8.** The gain from the ctle output was
  0.79, and +-26 mV at the pad gave about 20.2 mV. With 550 ohm loads the gain is 0.91.
- **No operating point at 0 C once the bias cell fed the decks.** Gmin and source stepping failed in the
  dc search and in the transient's own operating point. Nodesets on each summer's `pb`, `nbl` and `nbt`
  bring the search through. The transient's operating point converged once the pads' waveforms started
  at the search's first point, an empirical fix (see Not met and open).
