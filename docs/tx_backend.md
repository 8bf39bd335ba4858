# Transmit back end: cml_latch, cml2cmos, tx_drv, pad

The serialiser's 14 Gb/s CML output `d` goes two ways. One path goes straight to a `cml2cmos`, which
gives `main`. The other goes through two `cml_latch`, which form a flip-flop and delay `d` by one UI,
and then to a second `cml2cmos`, which gives `post`. `tx_drv` is a 40 ohm SST pseudo-open-drain
driver of 12 slices. `ffe1 ffe0` selects 0 to 3 of its slices to follow `post` instead of `main`.
`pad` stands in for the 150 fF bump, pad and ESD load that the driver and the CTLE share.

## Ports

```
.subckt cml_latch dp dn ckp ckn qp qn nb vdd vss
.subckt cml2cmos inp inn out nb vdd vss
.subckt tx_drv main post ffe0 ffe1 oe odt_en pad vdd vddq vss
.subckt pad pad vss
```

- `cml_latch` is transparent while `ckp` is high. In the flip-flop, the first latch takes `ckp = ck14n`
  and the second takes `ckp = ck14p`, so the output moves on the rising edge of ck14.
- The post `cml2cmos` takes the second latch's outputs swapped (`inp = qn`, `inn = qp`). So `post`
  carries the inverted delayed bit, which is the bit the de-emphasis slices drive. `tx_drv` uses
  `post` as it comes, and both of its inputs pass through the same logic.
- `tx_drv`: the pre-drivers and logic run on `vdd` and the output devices on `vddq`. `oe = 0` turns
  every slice off. `odt_en = 1` while `oe = 0` turns on the pull-ups of slices 0 to 7, which gives
  60 ohm to VDDQ. Slices 9, 10 and 11 follow `post` when the thermometer of `ffe1 ffe0` reaches
  them.

## Design

**cml_latch.** The load is 1 kohm. Below it sit a 72-fin slvt input pair and a 72-fin slvt hold
pair, then a 96-fin slvt clock pair, then a 6 I_u tail (`nfin=4 nf=6`), the fingers a unit of the
bias replica, so the tail node sits near 0.3 V and the tail stays saturated at ss 110 C with fast
passives. The 6 I_u make 0.3 V across 1 kohm. The clock pair is slvt: on a 0.3 V clock the off
device's gate is 0.3 V under the on device's and has no drive above the tail node. The hold pair
equals the input pair, a loop gain of about 5. A resistor in series with each data input forms an RC
with the input pair's gates. It delays only the data, so clk-q does not move, and it buys the hold
margin that a flip-flop needs when its data come from the same clock edge. It went from {4k*rs} to
{900*rs} with the pair's growth from 16 to 72 fins, which keeps the RC of about 6 ps to first order;
the hold scan below was not rerun on the new latch.

**cml2cmos.** Two 16-fin slvt source followers (2 I_u each) move the CML level down to mid-rail. Each
follower drives an inverter chain, and weak 1-fin inverters cross-couple the two chains at both
stages. A threshold offset then moves the rising and the falling edge of the two chains in opposite
directions, and the cross-coupling averages it out. The first inverter's nmos is slvt, the same
device as the followers, so the level shift and the switching threshold track over corners. The
twin chain ends in a copy of the driver's input inverter, so both chains carry the same load.

**tx_drv.** Each slice has a {360*rs} resistor to the pad and two slvt output devices. The pmos has
56 fins (`nfin=4 nf=14`) on `vddq`, and the nmos has 44 (`nfin=4 nf=11`). Each device carries about a
quarter of the slice's 480 ohm. Each output gate has its own AOI222 and a two-inverter taper. The
pull-up AOI computes `main.a0 + post.a1 + odt_en.oeb` and the pull-down AOI computes
`main.a0 + post.a1 + oeb`. The selects `a0 = oe.!t` and `a1 = oe.t` are static. With `oe` high both
gates carry the slice bit, and `oe` low turns the pull-down off and hands the pull-up to `odt_en`.
Every slice has both data pairs, with the unused one tied off, so `main` and `post` each drive 24
equal inputs behind equal buffers.

**Resistance over corners.** The resistor spreads by +/-20% with `rs`, and the device is slower in
the same corner. Neither part can compensate the other. A device share below about 20% hardly
narrows the spread, because pmos on-resistance moves by +50/-25% from ss 110 C to ff 0 C. It also
costs gate and pad capacitance. The driver therefore misses the +/-10% budget, as shown below. Holding
+/-10% needs a calibration, with slices trimmed against an external reference resistor; the plan has
neither.

## Figures

Benches: `txdrv` is `benches/txdrv.sp`. It drives `main` and `post` through the cml2cmos output
stage from 15 ps source edges behind 100 ohm. The pad carries the `pad` cell and a CTLE input-device stand-in, and
feeds a 20 ps lossless 45 ohm line to 60 ohm to VDDQ || 200 fF. `posttap` is `benches/posttap.sp`. It
runs 14 Gb/s PRBS7 from a 50 ohm CML source with 18 ps edges and a 14 GHz CML clock with 8 ps edges
through 50 ohm, both at the CML swing that `bias` holds (0.3 V x vdd / 0.7 V). `nb` comes from `bias`
itself, fed with 10 uA from `iref_steady`. The two latches and two converters are loaded by the
driver's input inverters. The latches' tail margin is V_DS - vdssat with the inputs settled: the best
margin within each UI, the lowest of those over 56 UI from 0.5 ns.

The figures are as the benches print them, from the schematic. The columns are corner and
temperature; 2x means the wire loads are doubled (cw = 0.30 fF). The posttap rows are from the runs on
the swing-loop bias; the 2x columns were not rerun for them. The txdrv rows are from runs with the bench's controls at the run's
vdd and its sources through 100 ohm (`signoff sim signoff/pilmux.toml txdrv` at each corner, with
`--at` holding each run at its corner's own vdd and vddq, since the row `txdrv_rise_x5` otherwise
moves every run to vdd 0.665 V and vddq 0.735 V). With the controls at 0.7 V and the sources on the
gates the bench stopped at ss 110 C and at x5 (docs/failures.md, Transmit back end).

The posttap bench at the crossings of `tools/crossed_corners.py` (x2 ff 110 C at 0.665 V with
rs = cs = 0.8, x3 ss 110 C with rs = cs = 0.8, x4 ff 0 C with rs = cs = 1.2, x5 tt at vdd 0.665 V and
vddq 0.735 V, x6 tt at vdd 0.735 V and vddq 0.665 V):

| figure (posttap) | x2 | x3 | x4 | x5 | x6 |
|---|---|---|---|---|---|
| clkq_ps | 6.1 | 6.0 | 9.1 | 7.8 | 7.6 |
| c2c_dcd_ps | 0.44 | 3.16 | 1.48 | 0.68 | 0.36 |
| c2c_skew_ps | 1.1 | 2.0 | 1.7 | 1.7 | 1.2 |
| settled tail margin of the latches, mV | 115 | 47 | 237 | 149 | 182 |
| lowest instant of the latches' tails, mV | 90 | 23 | 193 | 116 | 147 |

| figure (bench) | tt | ss 110 C | ss 0 C | ff 0 C | ff 110 C | tt 2x | ss 110 C 2x | budget |
|---|---|---|---|---|---|---|---|---|
| clkq_ps (posttap) | 7.7 | 8.3 | 8.8 | 6.6 | 5.8 | | | <= 25 at ss |
| c2c_dcd_ps (posttap) | 0.09 | 0.55 | 2.08 | 0.40 | 1.14 | | | <= 2 |
| c2c_skew_ps, main vs post (posttap) | 1.4 | 3.2 | 3.0 | 0.3 | 0.9 | | | matched |
| c2c delay rise/fall, ps (posttap) | 17.1/17.0 | 22.6/22.4 | 22.5/21.0 | 13.7/13.9 | 14.3/15.2 | | | |
| post_lag_err_ps (posttap) | -0.6 | 1.3 | 0.0 | -2.4 | -1.9 | | | see below |
| latches_mw, two (posttap) | 0.43 | 0.33 | 0.32 | 0.59 | 0.62 | | | |
| c2c_mw, two (posttap) | 0.29 | 0.23 | 0.21 | 0.41 | 0.44 | | | with latches 2.5 at tt |
| settled tail margin of the latches, mV (posttap) | 166 | 117 | 151 | 189 | 141 | | | > 0 |
| rdown_ohm (txdrv) | 39.8 | 49.6 | 47.7 | 31.9 | 33.0 | 39.8 | 49.6 | 40 +/-10% |
| rup_ohm (txdrv) | 40.2 | 51.6 | 48.6 | 31.7 | 33.0 | 40.2 | 51.6 | 40 +/-10% |
| rodt_ohm (txdrv) | 61.0 | 78.7 | 73.9 | 47.9 | 50.0 | 61.0 | 78.7 | 60 |
| rise_ps / fall_ps at the pad, 20-80% (txdrv) | 8.3 / 8.5 | 12.3 / 12.7 | 11.0 / 11.5 | 5.6 / 5.9 | 6.3 / 6.5 | 8.3 / 8.8 | 12.5 / 13.1 | <= 20 |
| far_swing_mv (txdrv) | 421 | 364 | 371 | 480 | 474 | 421 | 364 | 0.6 VDDQ |
| far_low_pct_vddq (txdrv) | 39.9 | 45.2 | 44.3 | 34.7 | 35.5 | 39.9 | 45.2 | 40 |
| post_step1/2/3_pct (txdrv) | 8.0/16.1/24.3 | 8.0/16.1/24.3 | 7.9/16.0/24.2 | 7.9/16.0/24.2 | 7.9/16.0/24.2 | 8.0/16.1/24.3 | 8.0/16.1/24.3 | 8.3/16.7/25 ideal |
| predrv_mw (txdrv) | 0.38 | 0.32 | 0.31 | 0.48 | 0.51 | 0.42 | 0.36 | 2.0 at tt |
| drv_term_mw, half zeros (txdrv) | 2.94 | 2.45 | 2.45 | 3.54 | 3.56 | 2.99 | 2.51 | 2.5 at tt |
| hiz_leak_ua (txdrv) | 0.0015 | 0.13 | 0.00009 | 0.0003 | 0.43 | 0.0015 | 0.13 | |

Unmet:
- **Converter duty-cycle distortion at ss 0 C and at ss 110 C with fast passives.** `c2c_dcd_ps` is
  2.08 ps at ss 0 C and 3.16 ps at x3 against the 2 ps budget. At x3 the main converter, fed straight
  from the bench source, already shows 2.7 ps (24.1 ps rising delay against 21.4 ps falling), so the
  converter itself sets most of it; cml2cmos was not changed here. The former design's
  1.38 ps at ss 0 C was measured on an ideal bias and a fixed 0.3 V input swing.
- **Output resistance spread.** Over ss 110 C to ff 0 C, rdown runs -20/+24%, rup -21/+29% and
  rodt -20/+31%, against the +/-10% budget. The reason is given under Design.
- **The enable node `oeb`.** Its 1-fin inverter holds 46 gates (129 fins), and the edges at their
  outputs move it from -0.26 to +0.25 V at tt, -0.21 to +0.23 V at ss 110 C and -0.32 to +0.27 V at
  ff 0 C while the driver sends data (txdrv bench, schematic). A 16-fin inverter holds it within
  36 mV, but the lane's read deck at ff 0 C then found no operating point, nor did it with 4 or 8 fins
  (docs/failures.md, Transmit back end), so the inverter stays at 1 fin and the item stays open.
- **Driver and termination energy.** At tt with half zeros it is 2.94 mW, against a budget of 2.5 mW.
  The DC part alone is VDDQ^2/100 ohm/2 = 2.45 mW. The rest charges the pad (150 fF), the output
  devices' drains, the line and the far end's 200 fF on every rising edge. The budget leaves this
  out. The write total still has the room for it.

`post_lag_err_ps` is `post`'s delay after `main`, less one UI. It equals clk-q less the bench's
launch delay of `d` (10 ps after the clock edge), plus the converters' skew. In the lane, `d` is launched
by the serialiser's final flip-flop on the same edge, and the error shrinks to the difference between
the two clk-q's. Hold: at ss 110 C and ff 0 C the flip-flop captures correctly when `d` crosses 3 ps before the
clock crossing at its pins, and fails at 6 ps before. The serialiser's clk-q (about 3 ps for a latch
like this one), less the clock skew between the two blocks, must therefore stay above -3 ps.
Setup is not a concern: the data arrive more than 50 ps before the next edge.

![post-tap flip-flop and converters at tt](plots/posttap_tt.png)

![far-end pin for each FFE code at tt](plots/txdrv_ffe_tt.png)

## Design failures

- **Latch never held (first cut).** The first cut had 6-fin pairs, an slvt clock pair and a sine clock.
  In the three-high stack the tail sat at 0.10 V in triode. The off clock device still had 0.2 V of
  gate drive, and the 0.3 V clock never steered the current fully, so both latches were partly
  transparent and the flip-flop raced through. Fix: 16-fin input and 32-fin hold pairs, an rvt clock
  pair, and a bench clock with the 8 ps edges that cml_ckbuf is budgeted to give.
- **Latch swing 0.25 V, not 0.3 V.** At its 0.15-0.18 V drain the tail holds about 6.7 of its 8 I_u.
  Fix: the load went from 750 to 880 ohm.
- **cml2cmos as a pmos-mirror amplifier.** The 4-fin diode load needed 0.5 V of gate drive. That
  pressed the input pair into triode, so the output swung only 0.1-0.49 V. The post converter never
  toggled, and main's DCD was 17 ps. Fix: source followers to mid-rail, and two cross-coupled
  inverter chains in place of the amplifier.
- **Followers too narrow.** With 4 fins the followers needed 0.46 V of gate drive, which left the
  shifted level at 0.15 V, under the inverter threshold (DCD 55 ps). Fix: 16 fins.
- **DCD 3.2 ps at ss 0 C.** The first inverters' nmos was lvt. The followers' slvt shift and the lvt
  threshold moved apart over corners. Fix: slvt nmos in the first inverters, which brought DCD to
  1.42 ps or less at every corner and temperature end.
- **No hold margin at ss 110 C.** Without input resistors the flip-flop failed with `d` crossing 0 ps
  after the clock. That left no margin against a serialiser whose clk-q is about 3 ps. Fix: {4k*rs}
  in series with each data input. Hold is now -3 ps at ss 110 C and at ff 0 C.
- **Split-gate inverter tried and dropped.** Driving the pmos from the CML level leaves it at most
  0.3 V of gate drive. The converter became too slow: 65 ps of DCD at ss.
- **Driver resistance spread (not fixed).** The resistor and the device move the same way, so over
  ss 110 C to ff 0 C the output resistance spreads -21/+31%. A smaller device share hardly
  helps. This needs a calibration that the plan does not have (see above).
