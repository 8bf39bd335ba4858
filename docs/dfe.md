# Half-rate direct DFE: dfe_sum and sa_slicer

Each phase (even on `clk_e`, odd on `clk_o`, 7 GHz, complementary) has one `dfe_sum` driving two
`sa_slicer`s, the data slicer and the error slicer, both clocked by that phase. The data slicer's
outputs drive the other phase's tap pair directly, with no retiming. Schematics: `cells/dfe_sum.sch`,
`cells/sa_slicer.sch`. Benches: `benches/dfe.sp`, `benches/slicer.sp`; both build the whole half-rate
slice (two summers, four slicers) so that every block carries its real load.

## Ports

| cell | port | dir | level | note |
|---|---|---|---|---|
| dfe_sum | inp, inn | in | CM 0.49..0.53 V (ctle output) | nmos_lvt 4 fins x 4 each side |
| dfe_sum | fbp, fbn | in | CMOS on vdd | the other phase's data slicer q, qb; fbp high pulls outp down |
| dfe_sum | outp, outn | out | CM about 0.5 V at tt | outp rises with inp; 420 ohm * rs loads |
| dfe_sum | tap0..tap4 | in | CMOS on vdd | binary code 0..31, tap0 the least significant |
| dfe_sum | nb | in | | tail bias (Design conventions, Bias): input tail 14 I_u, tap 31 units |
| dfe_sum | vdd, vss | supply | | VDD_RX |
| sa_slicer | inp, inn | in | from dfe_sum | nmos_lvt 4 fins x 2 each side |
| sa_slicer | clk | in | CMOS | high: evaluate; low: precharge. About 12 fins nmos + 16 fins pmos of gate |
| sa_slicer | q, qb | out | CMOS | held output latch; q high when inp - inn exceeds the threshold; change only after a rising clk |
| sa_slicer | thr0..thr4 | in | CMOS | threshold magnitude, binary, thr0 the least significant |
| sa_slicer | thr5 | in | CMOS | threshold sign: high raises the threshold (adds current on the inn side) |
| sa_slicer | vdd, vss | supply | | VDD_RX |

## Circuit

**dfe_sum.** A CML summer: input pair (4 fins x 4, the size the ctle was budgeted to drive) on a tail of
14 I_u, and a tap pair (4 fins x 2) steered by fbp/fbn at CMOS levels, both into 420 ohm * rs loads. The
tap current is the sum of 31 identical unit cells. Each unit is a stack of two 1-fin mirrors on `nb`
(about 0.12 I_u, measured against the 4-fin reference), so the tap amplitude is 31 * 0.12 * I_u * 420 ohm,
which follows vdd and holds over the resistor spread like every other CML swing.

The code is thermometer-decoded with static CMOS in two levels. Rows: r1 = tap3 | tap4, r2 = tap4,
r3 = tap3 & tap4. Columns: c_k = (tap2..tap0 >= k), k = 1..7. Unit k = 8r + c (c = 1..8) is on when its
row is full (row r+1 line high) or when the row is the partial one and its column is reached (row r and
column c), through nmos switches in series with the unit. Every code step therefore adds one whole unit
and removes none: the steps are monotonic by construction, not by matching.

A dummy branch to hold the output common mode constant over the code was left out: the common mode
falls by half the tap amplitude, about 33 mV, at the top code.

**sa_slicer.** A StrongARM latch: clocked tail (4 fins x 3), input pair (4 fins x 2; 10 mV / sqrt(8) =
3.5 mV sigma), cross-coupled nmos (2 x 2) and pmos (2), precharge of the outputs (6 fins) and of the
integration nodes x, y (2 fins). Its outputs on, op drive the held output stage, whose q, qb drive the
other phase's 8-fin tap pair: on pulls q up through a 4-fin pmos and, through an inverter (ra), pulls qb
down through a 4-fin nmos; op does the same for qb and q. Both outputs therefore move one gate after
the StrongARM decides, not one after the other as in a NAND SR latch. While clk is low on and op are
high, all four drivers are off, and a pair of 1-fin cross-coupled inverters keeps q, qb.

Threshold DAC: sign and magnitude. For each magnitude bit b and each side, a nand and inverter make the
enable (thr_b and sign, or thr_b and not sign), which switches a bank of 2^b parallel stacks of six
1-fin devices from x (sign low) or y (sign high) to the tail. The long stacks make the least
significant step a small fraction of the input pair's current; they carry current only while clk is
high. Code 0 in either sign leaves both sides equal.

## Figures

Bench dfe, schematic netlists, one half-rate slice:

| corner point | tap range, mV | monotonic tap steps | tap settled within 10 %, ps | residual at the other phase's edge (67.5 ps), % / mV |
|---|---|---|---|---|
| ss 110 C, 2x wires | 60.7 | 31 | 40.4 | -0.25 / -0.30 |
| ss 0 C, 2x wires | 64.0 | 31 | 36.0 | 0.42 / 0.53 |
| tt 0 C, 2x wires | 70.7 | 31 | 28.6 | 0.97 / 1.37 |
| tt 110 C | 67.3 | 31 | 28.1 | 1.12 / 1.51 |
| ff 0 C, 2x wires | 75.4 | 31 | 23.3 | 1.33 / 2.00 |
| ff 110 C, 2x wires | 72.1 | 31 | 26.1 | 1.01 / 1.45 |
| row | >= 60 | >= 16 | <= 71 | DR1 |

Bench slicer, slicer resolves 20 mV at the summer input, ps (row <= 45), and slicer supply power at
7 GHz:

| corner | 0 C | 110 C | 0 C, 2x wires | 110 C, 2x wires | supply, uW |
|---|---|---|---|---|---|
| tt | 21.6 | 24.1 | 24.4 | 27.1 | 55-61 |
| ss | 26.5 | 29.2 | 30.8 | 35.1 | 42-47 |
| ff | 18.1 | 20.5 | 19.9 | 22.4 | 71-79 |

At ss 110 C with 2x wires the StrongARM output crosses vdd/2 at 18.5 ps and q, qb at 30.7 and 35.1 ps.
The other dfe corner points (tt 110 C with 2x wires, the three corners at 1x wires and the other
temperature) were not run with this slicer.

Definitions. Tap amplitude: half the differential summing-node voltage between the two feedback
states, with the summer input at zero; tap range is the top code's amplitude minus code 0's. The tap
settle time runs from the deciding slicer's clock edge (50 %) to the other phase's summing node crossing
within 10 % of its step; the step and its end levels are the settled top-code levels of the static copy
in the same deck. The later of the two decisions (0 to 1 and 1 to 0) is reported. The residual is the
part of the step left at the other phase's own clock edge, placed 67.5 ps after the deciding edge (48 %
strobe duty and 1 ps skew, pilmux design review of the plan, finding DR1). Slicer resolve time: clock
edge (50 %) to the later of q and qb crossing vdd/2, for 20 mV differential at the summer input, worst of
both decisions.

The summer input is 20 mV through 400 ohm per side at the ctle's output common mode (0.73 vdd). At
that common mode the summer's tail node sits at only 77 mV at ss 110 C, the 14 I_u tail leaves
saturation and carries about half its current, and the gain is 0.55 (11 mV at the slicer for 20 mV in).
slvt input devices raise the tail node only to 106 mV (gain 0.57).

Supply: dfe_sum draws the input tail (14 I_u nominal, 0.7 mA at tt when saturated, less at the ctle's
common mode) and up to 31 tap units (about 0.17 mA), at most about 0.6 mW at tt; each slicer 55-61 uW
at 7 GHz and tt (5 % more than with the NAND SR latch). Two summers and four slicers stay within the 2.0 mW of the read budget.

## Not met and open

- The summer still starves at the ctle's common mode: at ss 110 C its gain is 0.55, so the slicer sees
  about 11 mV for 20 mV in. The slicer resolve row holds in spite of it (35.1 ps at ss 110 C, 2x wires);
  the slicer's sensitivity and noise margin are what it costs. More summer headroom (a higher ctle
  common mode, or a pmos-loaded input with a lower tail) is still open.
- The tap settles well inside the loop budget (40.4 ps from the deciding edge at ss 110 C, 2x wires,
  against 62), because q and qb now both move about 31-35 ps after the clock.
- The slicer's budget in the plan splits 38 ps for the StrongARM and 8 ps for the SR latch. At ss 110 C
  with 2x wires the StrongARM output crosses vdd/2 18.5 ps after the clock and the output stage takes
  another 16.6 ps to the later of q and qb (8-fin tap pair and wires on each); the sum, 35.1 ps, is
  inside both the row and the plan's total, but the output stage alone exceeds its 8 ps share.
- Tap range at ss 110 C, 2x wires, is 60.7 mV, 0.7 mV over its row. It fell 0.4 mV when the bench's
  feedback driver stand-in went from 2 to 4 fins to match the new output stage.
- The threshold DAC's step and range were not measured; the input offset to cover is about 5 mV sigma
  (input pair 3.5 mV, latch pairs referred to the input), 3 sigma about 15 mV.

## Design failures

- **Summer loads came out at 1 k.** The resistor value was written without escaped braces, so xschem
  dropped it and used its default. Values are now written `\{420*rs\}`.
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
  risen, and each 2-fin nand drove the 8-fin tap pair: 15 ps for q and 12 ps more for qb, 49.7 ps in
  all at ss 110 C with 2x wires (the second attempt at the row; bigger nands had loaded the StrongARM).
  The output stage now drives q and qb at once from on and op through 4-fin devices, held by 1-fin
  keepers: 35.1 ps.
- **dfe bench found no operating point at ss 0 C.** The nodeset on the static copy's slicers, whose
  clock is held low, made every operating-point method fail at ss 0 C (with the old and new slicer
  alike). Those outputs load nothing measured; the nodeset is gone from them and the bench converges.
- **Tap steps at 8, 16 and 24 looked non-monotonic at ss 110 C.** The static copy was read 55 ps after a
  code change, before the row switches had settled; with 95 ps every step is monotonic.
- **Control loop lost its vectors.** Repeated `op` analyses each open a new plot, so the tap array
  built in the first one vanished, and each op needed 30 s of stepping. The static copy now steps the
  code and the feedback in one transient.
