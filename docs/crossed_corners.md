# Crossed corners

The three locked corners tie process, temperature, supplies and the passive spread together. Slow
devices are always hot, at 0.665 V and with slow passives, and fast devices are always cold, at
0.735 V and with fast passives. The specification allows every mix within 0.7 V +/-5%, 0 to 110 C
and +/-20% on resistors and capacitors, and VDD and VDDQ are separate supplies. The block benches
were run once at six of these mixes, which the locked corners leave out. Every figure on this page
comes from the schematic (ngspice on the xschem netlists, with junctions and the 0.15 fF wire load
on every local net). None comes from the model or from an extracted layout.

## Crossings

| crossing | models | temperature | vdd | vddq | rs, cs | cw |
|---|---|---|---|---|---|---|
| x1 | SS | 0 C | 0.665 V | 0.665 V | 1.2 | 0.15 fF |
| x2 | FF | 110 C | 0.665 V | 0.665 V | 0.8 | 0.15 fF |
| x3 | SS | 110 C | 0.665 V | 0.665 V | 0.8 | 0.15 fF |
| x4 | FF | 0 C | 0.735 V | 0.735 V | 1.2 | 0.15 fF |
| x5 | TT | 25 C | 0.665 V | 0.735 V | 1.0 | 0.15 fF |
| x6 | TT | 25 C | 0.735 V | 0.665 V | 1.0 | 0.15 fF |

x1 moves the slow corner to the cold end, and x2 moves the fast corner to the hot end at low supply.
x3 and x4 pair each device corner with the opposite passive spread. x5 and x6 split the core supply
from VDDQ. At x5 the off pull-ups of `tx_drv` (slvt pmos with their sources on VDDQ, gates driven
from vdd) see 70 mV of gate-source voltage.

## Method

`tools/crossed_corners.py` (`make crossed`) runs each bench once at the typical point with `signoff
sim signoff/pilmux.toml BENCH --corner tt --at temp=25 --at cw=1.5e-16 --at vdd=0.7 --at vddq=0.7
--at rs=1.0 --at cs=1.0`. The `--at` settings hold the run at the tt corner itself, so that a row's
own temperature, wire load, passives or supplies add no runs; a setting that signoff refuses because
the deck never reads it (rs and cs for txdrv) is left out. The first two runs set only temperature
and wire load, and took the run without rs and cs where a row added one.
That run folder holds the composed deck, the cells and the `.spiceinit` that loads the BSIM-CMG
model. For each crossing the folder is copied, and the model file, `.temp` and the `.param` lines of
vdd, vddq, rs, cs and cw are rewritten in the form that signoff writes them. ngspice then runs in
the copy. A deck carries the corner twice, once ahead of the bench and once at its end (where it
overrides the bench's own defaults), and both copies are rewritten. The command benches (dfe, dly)
run their script with `$SIGNOFF_HEADER`, `$SIGNOFF_NETLIST` and `$SIGNOFF_DIR` pointing at the copy.
A run counts as failed when ngspice exits non-zero, when its log holds an error ("Error", "Timestep
too small", "aborted"), or when it prints no figure. A command bench's own rerun at a finer step is
accepted, as in sign-off.

Two checks cover the method. The tt point, rerun by the same copy-and-rewrite route, reproduced
signoff's tt figures for every bench. Crossing x1 of `ctle` was also run by signoff itself (`signoff
sim signoff/pilmux.toml ctle --corner ss --at temp=0 --at cw=1.5e-16`). Its deck differed from the
rewritten one only in `.temp 0.0` against `.temp 0`, and all 23 figures agreed.

The benches run were ctle, dfe, slicer, strobe, ser, posttap, txdrv, vref_dac, cksplit, deser, bias
and dly, one run each at every crossing, with dly last. The schematics and benches that the runs
read are those of commit cb9c9df.

## Third run: the cells of 4dd705c, and the txdrv bench mended

The crossings were run a third time on the cells and benches of commit 4dd705c (the word register's
era: ser8 on the swing-loop bias, the 32-stage strobe line), with `ser_window` added to the benches,
by `python3 tools/crossed_corners.py WORK --jobs 6` (about 40 minutes on 8 cores). Every bench ran at
every crossing and at tt, except the txdrv bench at x5, which stopped as before (2.93 ns, "timestep
too small" at `epp`), and the ser bench's tt base, which the tool of that commit could not pick out
(signoff made no plain tt run for a bench whose only row is at x3).

What was mended then (docs/failures.md, Transmit back end):
- **The txdrv bench.** It held its controls at 0.7 V, above x5's 0.665 V vdd, and drove `main`'s and
  `post`'s inverter gates straight from ideal sources, which also stopped its transient at the locked
  ss 110 C corner (and, with gear integration tried in its place, at x2). It drives the controls at
  the run's vdd, counts the pre-drivers' power at vdd, and feeds the gates through 100 ohm. Rows
  `txdrv_rise_x5` and `txdrv_fall_x5` keep the case in CI.
- **The tool's base run.** It now pins temperature, wire load, vdd, vddq, rs and cs with `--at` (see
  Method), so ser and txdrv have their tt base.

Found on the way and not mended: tx_drv's enable node `oeb`, held low by a 1-fin inverter, moves
from -0.25 to +0.23 V at x5 (and by 0.2 to 0.3 V at every locked corner) under the edges of the 46
gates it drives. A 16-fin inverter held it within 36 mV, but the lane's read deck at ff 0 C then
found no operating point in CI, so it stays open (`txdrv:oeb` in `signoff/pending`).

The txdrv and ser benches were then run again at every crossing on the mended tree; the other
benches' crossing runs are those of 4dd705c, whose cells and benches they read are unchanged, with
their tt bases run again by the mended tool (`python3 tools/crossed_corners.py WORK --jobs 6` over the
kept runs, which also wrote the table). Figures are from the schematic, at 0.15 fF wire loads. Only
figures with a row or budget are shown; a project row that holds at every corner (the txd window, the
bias swings) is given where no locked row reads the figure, and a bold figure lies outside its limit.

| bench | figure | tt | x1 | x2 | x3 | x4 | x5 | x6 | limit or budget |
|---|---|---|---|---|---|---|---|---|---|
| ctle | power_mw | 0.53137 | 0.37714 | 0.63211 | 0.56732 | 0.52925 | 0.4809 | 0.58354 | <= 1.5 (budget: ctle + vref_dac 1.5 mW) |
| ctle | boost_low_db | -0.41764 | -0.6669 | -0.22525 | -0.25673 | -0.71551 | -0.39441 | -0.41379 | -1 to 1 (row ctle_boost_low) |
| ctle | boost_top_db | 9.61 | 10.372 | 7.3305 | 6.463 | 11.491 | 9.573 | 9.4746 | >= 5.5 (row ctle_boost_top) |
| dfe | tap_range_mv | 86.894 | 78.3 | 85.293 | 75.214 | 99.835 | 80.341 | 93.559 | >= 60 (row dfe_tap_range) |
| dfe | tap_steps | 31 | 31 | 31 | 31 | 31 | 31 | 31 | >= 16 (row dfe_tap_steps) |
| dfe | gain | 1.4526 | 1.4364 | 1.2309 | 0.94876 | 1.9596 | 1.3986 | 1.5035 | >= 0.8 (budget: gain from the CTLE output >= 0.8) |
| dfe | tail_margin_mv | 112.19 | 98.177 | 82.924 | 59.264 | 142.39 | 95.905 | 129.11 | >= 0 (budget: every tail in saturation) |
| dfe | settle_ps | 35.937 | 45.319 | 34.198 | 44.331 | 32.143 | 37.944 | 34.612 | <= 71 (row dfe_tap_settle) |
| slicer | resolve_ps | 27.317 | 33.476 | 26.238 | 35.122 | 23.705 | 28.718 | 26.133 | <= 45 (row slicer_resolve) |
| strobe | duty_pct | 49.87 | 48.892 | 50.208 | 48.452 | 50.513 | 49.577 | 50.102 | 48 to 52 (budget: duty 50 +/- 2 % before trim) |
| ser | ser_errors | 0 | 0 | 0 | 0 | 0 | 0 | 0 | <= 0 (budget: every bit through the serialiser) |
| ser | ser_power_mw | 4.8187 | 3.5488 | **5.6464** | **5.367** | 4.5054 | 4.3235 | **5.3422** | <= 5 (budget: ser8 + sel_gen + ck_div 5.0 mW) |
| ser | ser_dcd_ui | 0.00065938 | 0.00034821 | 0.00010379 | 0.00054511 | 0.0071965 | 2.4245e-05 | 0.00099481 | <= 0.02 (budget: DCD <= 0.02 UI) |
| ser_window | txd_early_ps | 6.897 | -1.001 | 4.028 | -0.1588 | 9.643 | 3.931 | 9.255 | <= 25 (row txd_window_early) |
| ser_window | txd_late_ps | 351.8 | 314 | 369.2 | 346.3 | 343.8 | 349.1 | 354 | >= 300 (row txd_window_late) |
| posttap | clkq_ps | 7.7104 | 8.8015 | 6.061 | 5.9521 | 9.1493 | 7.8029 | 7.6108 | <= 25 (budget: clk-q <= 25 ps) |
| posttap | c2c_dcd_ps | 0.0934 | **2.0762** | 0.4386 | **3.162** | 1.4783 | 0.6778 | 0.3621 | <= 2 (budget: cml2cmos DCD <= 2 ps) |
| txdrv | rdown_ohm | 39.8 | **47.66** | **33.419** | 37.769 | 43.806 | 40.159 | 39.528 | 36 to 44 (budget: output R 40 ohm +/- 10 %) |
| txdrv | rup_ohm | 40.206 | **48.61** | **33.716** | 39.84 | 43.655 | 39.842 | 40.633 | 36 to 44 (budget: output R 40 ohm +/- 10 %) |
| txdrv | rise_ps | 8.2793 | 10.993 | 6.5178 | 8.4398 | 9.4365 | 8.3043 | 8.1023 | <= 20 (budget: edges <= 20 ps) |
| txdrv | fall_ps | 8.511 | 11.473 | 6.831 | 9.349 | 9.611 | 8.909 | 8.252 | <= 20 (budget: edges <= 20 ps) |
| txdrv | predrv_mw | 0.38379 | 0.30871 | 0.39592 | 0.31209 | 0.49167 | 0.34642 | 0.42376 | <= 2 (budget: pre-drivers 2.0 mW) |
| vref_dac | step_max_mv | 3.4132 | 3.2449 | 3.2566 | 3.3101 | 3.5524 | 3.5804 | 3.2462 | <= 5 (budget: step <= 5 mV) |
| vref_dac | power_max_mw | 0.032526 | 0.024457 | 0.036809 | 0.036475 | 0.029995 | 0.035872 | 0.029343 | <= 0.2 (budget: 0.2 mW) |
| cksplit | trim_range_ps | 9.4726 | 13.043 | 8.1013 | 12.332 | 8.0104 | 9.9253 | 9.0994 | >= 8 (budget: trim_o moves clk_o +/- 4 ps) |
| cksplit | skew_trimmed_ps | 0.48243 | 0.62043 | 0.19257 | 0.16393 | 0.10107 | 0.53357 | 0.28843 | -1 to 1 (budget: skew <= 1 ps after trim) |
| deser | deser_errors | 0 | 0 | 0 | 0 | 0 | 0 | 0 | <= 0 (budget: every bit captured) |
| deser | deser_window_ps | 567.86 | 567.25 | 568.15 | 567.53 | 568.35 | 567.63 | 568.06 | >= 400 (budget: outputs valid >= 400 ps) |
| bias | swing_tx_mv | 304.05 | 285.82 | 286.61 | 281.21 | 324.62 | 287.35 | 320.84 | 273.6 to 334.4 (row bias_swing_tx) |
| bias | swing_rx_mv | 200.91 | 180.82 | 198.56 | **177** | **227.94** | 185.03 | 217.2 | 180.8 to 221 (row bias_swing_rx) |
| bias | wake_ns | 2.1083 | 3.1916 | 1.8011 | 3.7786 | 1.374 | 2.3187 | 1.9216 | <= 20 (budget: wake <= 20 ns) |
| dly | range_ps | 154.01 | 203.06 | 136.73 | 193.94 | 132.1 | 161.42 | 148.17 | >= 75 (row strobe_delay_range) |
| dly | step_max_ps | 1.48 | 1.99 | 1.36 | 1.8 | 1.34 | 1.57 | 1.43 | <= 3 (row strobe_delay_step) |
| dly | monotonic | 1 | 1 | 1 | 1 | 1 | 1 | 1 | >= 1 (row strobe_delay_monotonic) |

Every bench runs to its end at every crossing. Outside a row or budget, all listed in
`signoff/pending`:

- the receive swing (`swing_rx_mv`, a `dfe_sum` on a `ctle`) at x3 (177.0 mV) and x4 (227.9 mV),
  the open rows `bias_swing_rx_x3` and `bias_swing_rx_x4` with their three recorded attempts; at x1 it
  is 180.82 mV, on the row's lower end (180.8) and 0.003 mV under the tool's own 10% of tt;
- cml2cmos's duty-cycle distortion at x1 (2.08 ps) and x3 (3.16 ps) against the plan's 2 ps
  (`crossed:c2c_dcd`);
- ser8's power at x2 (5.65 mW), x3 (5.37 mW) and x6 (5.34 mW) against the plan's 5.0 mW
  (`crossed:ser_power`);
- tx_drv's output resistance at x1 (47.7 and 48.6 ohm) and x2 (33.4 and 33.7 ohm) against 40 ohm
  +/-10%, inside the spread of the locked corners (`budget:tx_drv_output_r`).

The slicer at x3 (35.1 ps against 45 ps) still stands as `crossed:x3_slicer`, since signoff refuses an
rs crossing for that deck. The txd window holds at every crossing, with the least room at x1: the
latest change without a wrong bit is 314 ps after the tck rise against the 300 ps that the datasheet
gives the logic, and the earliest is -1.0 ps against 25 ps.

Not run in the third pass: the lane benches (`lane`, `lane3`, `lane_op`, `lane_behavioural`), the
channel, `ctle_pulse`, the model and the logic's benches; doubled wire loads; the rows' other
temperature end at each crossing; mismatch. The crossings are outside CI except where a row keeps one.

## Second run: swing-loop bias and headroom

The crossings were run again on the cells with the swing loop: `bias` with its swing
loop, the transmit stacks with slvt selects and clock pairs, the CTLE on its local tail mirror and
`dfe_sum` on its pmos mirror into local diodes, with every bench on the bias cell (commit 848301b
holds the same cells and benches, apart from the vref_dac stand-in of the dfe and slicer decks, which
was scaled by rs during part of the run and is a fixed 6 kohm again; at tt it is the same). The runs
were `python3 tools/crossed_corners.py build/crossed --jobs 5`, in parts by `--benches`, and the
table was written by one last call over the kept runs. `deser` was not run again: neither its cells
nor its bench changed, and it takes no bias. `ser` comes from its first pass, before the project
row `ser_bits_x3` made signoff's own tt run of that bench an rs crossing. Figures are from the
schematic. Only figures with a row or budget are shown, and a bold figure lies outside it.

| bench | figure | tt | x1 | x2 | x3 | x4 | x5 | x6 | limit or budget |
|---|---|---|---|---|---|---|---|---|---|
| ctle | power_mw | 0.53137 | 0.37714 | 0.63211 | 0.56732 | 0.52925 | 0.4809 | 0.58354 | <= 1.5 (budget: ctle + vref_dac 1.5 mW) |
| ctle | boost_low_db | -0.41764 | -0.6669 | -0.22525 | -0.25673 | -0.71551 | -0.39441 | -0.41379 | -1 to 1 (row ctle_boost_low) |
| ctle | boost_top_db | 9.61 | 10.372 | 7.3305 | 6.463 | 11.491 | 9.573 | 9.4746 | >= 5.5 (row ctle_boost_top) |
| dfe | tap_range_mv | 86.894 | 78.301 | 85.293 | 75.214 | 99.835 | 80.34 | 93.559 | >= 60 (row dfe_tap_range) |
| dfe | tap_steps | 31 | 31 | 31 | 31 | 31 | 31 | 31 | >= 16 (row dfe_tap_steps) |
| dfe | gain | 1.4526 | 1.4364 | 1.2309 | 0.94876 | 1.9596 | 1.3986 | 1.5035 | >= 0.8 (budget: gain from the CTLE output >= 0.8) |
| dfe | tail_margin_mv | 112.19 | 98.177 | 82.924 | 59.264 | 142.39 | 95.905 | 129.11 | >= 0 (budget: every tail in saturation) |
| dfe | settle_ps | 36.164 | 45.315 | 33.975 | 44.302 | 32.394 | 37.965 | 34.716 | <= 71 (row dfe_tap_settle) |
| slicer | resolve_ps | 27.28 | 33.493 | 26.283 | 35.229 | 23.696 | 28.693 | 26.132 | <= 45 (row slicer_resolve) |
| ser | ser_errors | 0 | 0 | 0 | 0 | 0 | 0 | 0 | <= 0 (budget: every bit through the serialiser) |
| ser | ser_swing_mv | 326.8 | 307.68 | 305.89 | 298.34 | 350.64 | 309.04 | 345.31 | 294.1 to 359.5 (its tt +/-10 %) |
| ser | ser_dcd_ui | 0.00071274 | 0.00010546 | 0.00016831 | 0.0012161 | 0.0081502 | 0.00012958 | 0.0012189 | <= 0.02 (budget: DCD <= 0.02 UI) |
| ser | ser_power_mw | 4.8068 | 3.5596 | 5.635 | 5.398 | 4.4907 | 4.3136 | 5.3287 | <= 5 (budget: ser8 + sel_gen + ck_div 5.0 mW) |
| strobe | duty_pct | 49.874 | 48.892 | 50.209 | 48.462 | 50.506 | 49.58 | 50.104 | 48 to 52 (budget: duty 50 +/- 2 % before trim) |
| posttap | clkq_ps | 7.7104 | 8.8015 | 6.061 | 5.9521 | 9.1493 | 7.8029 | 7.6108 | <= 25 (budget: clk-q <= 25 ps) |
| posttap | c2c_dcd_ps | 0.0934 | **2.0762** | 0.4386 | **3.162** | 1.4783 | 0.6778 | 0.3621 | <= 2 (budget: cml2cmos DCD <= 2 ps) |
| txdrv | rdown_ohm | 39.8 | **47.66** | **33.419** | 37.769 | 43.806 | failed | 39.528 | 36 to 44 (budget: output R 40 ohm +/- 10 %) |
| txdrv | rup_ohm | 40.206 | **48.61** | **33.716** | 39.84 | 43.655 | failed | 40.633 | 36 to 44 (budget: output R 40 ohm +/- 10 %) |
| txdrv | rise_ps | 8.295 | 11.003 | 6.5138 | 8.4159 | 9.4337 | failed | 8.1253 | <= 20 (budget: edges <= 20 ps) |
| txdrv | fall_ps | 8.507 | 11.477 | 6.817 | 9.319 | 9.607 | failed | 8.264 | <= 20 (budget: edges <= 20 ps) |
| txdrv | predrv_mw | 0.38379 | 0.30893 | 0.3956 | 0.31205 | 0.49195 | failed | 0.38339 | <= 2 (budget: pre-drivers 2.0 mW) |
| vref_dac | step_max_mv | 3.4132 | 3.2449 | 3.2566 | 3.3101 | 3.5524 | 3.5804 | 3.2462 | <= 5 (budget: step <= 5 mV) |
| vref_dac | power_max_mw | 0.032526 | 0.024457 | 0.036809 | 0.036475 | 0.029995 | 0.035872 | 0.029343 | <= 0.2 (budget: 0.2 mW) |
| cksplit | trim_range_ps | 9.4792 | 13.03 | 8.1163 | 12.329 | 8.007 | 9.9268 | 9.1156 | >= 8 (budget: trim_o moves clk_o +/- 4 ps) |
| cksplit | skew_trimmed_ps | 0.14743 | 0.044571 | 0.55357 | 0.59857 | 0.35957 | 0.38393 | 0.019571 | -1 to 1 (budget: skew <= 1 ps after trim) |
| bias | swing_tx_mv | 304.05 | 285.82 | 286.61 | 281.21 | 324.62 | 287.35 | 320.84 | 273.642 to 334.452 (budget: swing within 10 % over corners) |
| bias | swing_mv | 200.91 | **180.82** | 198.56 | **177** | **227.94** | 185.03 | 217.2 | 180.823 to 221.005 (budget: swing within 10 % over corners) |
| bias | wake_ns | 2.2345 | 3.3264 | 1.9596 | 4.0523 | 1.4327 | 2.4518 | 2.0406 | <= 20 (budget: wake <= 20 ns) |
| dly | range_ps | 154.02 | 203.06 | 136.74 | 193.93 | 132.1 | 161.41 | 148.17 | >= 75 (row strobe_delay_range) |
| dly | step_max_ps | 1.47 | 1.99 | 1.36 | 1.81 | 1.48 | 1.56 | 1.44 | <= 3 (row strobe_delay_step) |
| dly | monotonic | 1 | 1 | 1 | 1 | 1 | 1 | 1 | >= 1 (row strobe_delay_monotonic) |

Every block works at every crossing except the txdrv bench at x5, which stops with "Timestep too
small" at 2.93 ns on the ideal source that drives its post input (`signoff/pending`, crossed:x5_txdrv).
Its resistance and edge figures at x5, printed before the stop, lie within their budgets. Outside a
budget are:

- the receive swing (`swing_mv`, a `dfe_sum` on a `ctle`) at x1 (-10.0%), x3 (-11.9%) and x4
  (+13.5%), through the summer's own mirror chain (`docs/bias.md`; rows `bias_swing_rx_x3` and
  `bias_swing_rx_x4` stand open);
- cml2cmos's duty-cycle distortion at x1 (2.08 ps) and x3 (3.16 ps) against 2 ps;
- ser8's power at x2 (5.64 mW), x3 (5.40 mW) and x6 (5.33 mW) against 5.0 mW, since the loop raises
  the unit current with the fast passives and the supply;
- tx_drv's output resistance at x1 and x2, as in the first run.

What failed in the first run is mended at x3: the CTLE's top code gives 6.46 dB, the DFE's tap range
is 75.2 mV with a summer gain of 0.95, the slicer resolves 20 mV in 35.2 ps, and ser8 carries all 40
bits at 298 mV. The strobe bench now reaches its operating point at x4 and x6. The project's own rows
`ctle_boost_top_x3`, `ser_bits_x3`, `dfe_tap_range_x3`, `dfe_tap_settle_x3` and the bias swing rows
keep these cases in CI. The slicer at x3 is not a row, since signoff refuses an rs crossing for a
deck whose own text has no rs (crossed:x3_slicer in `signoff/pending`).

## Results of the first run

The table below is generated by `tools/crossed_corners.py`. It was made by `python3
tools/crossed_corners.py /tmp/crossed --jobs 5`, which is the `make crossed` command with another
work folder. The tt column is signoff's tt run at 25 C. The datasheet's block figures are the worse
of 0 and 110 C and differ from it for that reason (a dfe tap range of 70.5 mV there, 73.4 mV here).
A limit is the specification's locked row. Where no row reads a figure, the plan's block budget is
given (pilmux architecture, sections Blocks and Energy budget). Such budgets are stated at one
corner and are applied here at every crossing. A bold figure lies outside its limit or budget. A
figure name with a range (`v0..v39`) is a family of per-bit figures shown as its smallest to largest
value, as are figures that a bench prints more than once. A cell reads "failed" when the run failed,
even where the log holds some figures.

| bench | figure | tt | x1 | x2 | x3 | x4 | x5 | x6 | limit or budget |
|---|---|---|---|---|---|---|---|---|---|
| ctle | ctle_idd_ua | 548.21 | 422.14 | 646.96 | 582.73 | 501.38 | 532.24 | 559.26 |  |
| ctle | vref_iddq_ua | 23.937 | 18.944 | 28.747 | 28.529 | 20.965 | 25.137 | 22.738 |  |
| ctle | power_mw | 0.4005 | 0.29332 | 0.44935 | 0.40649 | 0.38392 | 0.37241 | 0.42617 | <= 1.5 (budget: ctle + vref_dac 1.5 mW) |
| ctle | out_cm_v | 0.50813 | 0.4877 | 0.48387 | 0.50184 | 0.52442 | 0.47872 | 0.53926 |  |
| ctle | vref_v | 0.49141 | 0.46682 | 0.4668 | 0.46655 | 0.51611 | 0.516 | 0.46682 |  |
| ctle | tail_v | 0.22523 | 0.19125 | 0.22746 | 0.1907 | 0.26713 | 0.24987 | 0.20094 |  |
| ctle | dc_gain0_db | 2.0989 | 2.2524 | 0.95458 | -0.11598 | 3.4783 | 1.5485 | 2.5025 |  |
| ctle | hf0 | 1.6585 | 1.5857 | 0.68087 | -0.39247 | 2.7389 | 1.1252 | 2.0655 |  |
| ctle | boost_low_db | -0.44037 | -0.66668 | -0.27371 | -0.2765 | -0.73946 | -0.4233 | -0.43692 | -1 to 1 (row ctle_boost_low) |
| ctle | olo0 | -0.25989 | -0.25248 | -0.22812 | -0.19403 | -0.30262 | -0.25015 | -0.2646 |  |
| ctle | ohi0 | 0.18442 | 0.19446 | 0.15066 | 0.15347 | 0.19679 | 0.14561 | 0.2187 |  |
| ctle | compress0_db | -1.6101 | -1.7124 | -1.8519 | -1.5299 | -1.9743 | -2.0647 | -1.283 |  |
| ctle | dc_gain1_db | 0.0092305 | 0.21719 | -0.962 | -1.6482 | 1.1436 | -0.6031 | 0.5098 |  |
| ctle | hf1 | 4.086 | 3.6914 | 3.1327 | 0.36727 | 7.1032 | 3.4907 | 4.4415 |  |
| ctle | boost_mid_db | 4.0768 | 3.4742 | 4.0947 | 2.0155 | 5.9596 | 4.0938 | 3.9317 |  |
| ctle | dc_gain2_db | -3.8508 | -3.4798 | -4.2265 | -3.8548 | -3.8359 | -4.3426 | -3.2537 |  |
| ctle | hf2 | 4.3719 | 3.9126 | 3.4173 | 0.19072 | 7.5587 | 3.7366 | 4.7187 |  |
| ctle | peak_gain2_db | 5.7254 | 5.0253 | 4.7564 | 2.1016 | 8.0383 | 5.2273 | 6.0221 |  |
| ctle | boost_top_db | 8.2227 | 7.3924 | 7.6438 | **4.0455** | 11.395 | 8.0792 | 7.9724 | >= 5.5 (row ctle_boost_top) |
| ctle | olo2 | -0.16904 | -0.17763 | -0.15516 | -0.14869 | -0.16171 | -0.15524 | -0.18223 |  |
| ctle | ohi2 | 0.10448 | 0.11059 | 0.090843 | 0.10085 | 0.10393 | 0.085974 | 0.11894 |  |
| ctle | compress2_db | 0.12549 | 0.2092 | -0.41958 | -0.66719 | -0.14334 | -0.47417 | 0.36478 |  |
| ctle | cal_gain_db | -157.33 | -169.2 | -110.2 | -108.86 | -178.94 | -138.29 | -176.12 |  |
| dfe | tap_range_mv | 73.353 | 67.078 | 64.031 | failed | 82.649 | 67.396 | 79.096 | >= 60 (row dfe_tap_range) |
| dfe | tap_steps | 31 | 31 | 31 | failed | 31 | 31 | 31 | >= 16 (row dfe_tap_steps) |
| dfe | tap_top_mv | 73.355 | 67.078 | 64.076 | failed | 82.65 | 67.398 | 79.098 |  |
| dfe | step_min_mv | 1.6978 | 1.4553 | 1.3432 | failed | 2.2274 | 1.5014 | 1.8987 |  |
| dfe | gain | 1.2846 | 1.2667 | 1.0745 | failed | 1.7768 | 1.2356 | 1.3287 | >= 0.8 (budget: gain from the CTLE output >= 0.8) |
| dfe | dneg | -0.012184 | -0.012134 | -0.016615 | failed | -0.0075222 | -0.013464 | -0.011252 |  |
| dfe | dpos | 0.012284 | 0.012248 | 0.016802 | failed | 0.0075475 | 0.013657 | 0.011324 |  |
| dfe | tail_margin_mv | 131.45 | 110.01 | 116.17 | failed | 173.65 | 110.72 | 154.04 | >= 0 (budget: every tail in saturation) |
| dfe | tail_vdsat_mv | 97.442 | 92.382 | 111.5 | failed | 86.628 | 95.448 | 99.409 |  |
| dfe | cm_in_mv | 508.24 | 487.83 | 483.97 | failed | 524.5 | 478.8 | 539.4 |  |
| dfe | sum_cm_mv | 601.88 | 577.88 | 538.1 | failed | 575.93 | 575.75 | 627.86 |  |
| dfe | settle_ps | 28.764 | 34.819 | 27.997 | failed | 25.61 | 30.27 | 27.613 | <= 71 (row dfe_tap_settle) |
| dfe | settle_fall_ps | 28.764 | 34.819 | 27.997 | failed | 25.61 | 30.27 | 27.613 |  |
| dfe | settle_rise_ps | 26.948 | 32.026 | 26.327 | failed | 23.849 | 28.279 | 25.708 |  |
| dfe | tap_ps | 6.1117 | 7.5608 | 5.8217 | failed | 6.0959 | 6.4616 | 5.8302 |  |
| dfe | residual_pct | -2.3566 | -3.1422 | -2.0424 | failed | -2.836 | -2.6589 | -2.1694 |  |
| dfe | residual_mv | -3.4574 | -4.2155 | -2.6174 | failed | -4.6879 | -3.584 | -3.4319 |  |
| dfe | odd_edge_ps | 67.005 | 67.678 | 66.665 | failed | 67.013 | 67.21 | 66.961 |  |
| dfe | slicer_in_mv | 19.845 | 19.933 | 19.914 | failed | 17.681 | 19.951 | 19.697 |  |
| slicer | dneg | -0.012184 | -0.012134 | -0.016615 | failed | -0.0075224 | -0.013464 | -0.011252 |  |
| slicer | dpos | 0.012284 | 0.012248 | 0.016802 | failed | 0.0075498 | 0.013657 | 0.011324 |  |
| slicer | tce3 | 6.2861e-10 | 6.4613e-10 | 6.2656e-10 | failed | 6.1637e-10 | 6.3318e-10 | 6.2488e-10 |  |
| slicer | tq3 | 6.5034e-10 | 6.716e-10 | 6.4817e-10 | failed | 6.3506e-10 | 6.5604e-10 | 6.4568e-10 |  |
| slicer | tqb3 | 6.5105e-10 | 6.7303e-10 | 6.4856e-10 | failed | 6.3568e-10 | 6.5677e-10 | 6.4638e-10 |  |
| slicer | ton3 | 6.4171e-10 | 6.6077e-10 | 6.4002e-10 | failed | 6.2798e-10 | 6.4669e-10 | 6.3764e-10 |  |
| slicer | ve3 | 0.019791 | 0.019961 | 0.019901 | failed | 0.017523 | 0.01992 | 0.019665 |  |
| slicer | tce4 | 7.7131e-10 | 7.8881e-10 | 7.6924e-10 | failed | 7.5909e-10 | 7.7587e-10 | 7.6759e-10 |  |
| slicer | tq4 | 7.9432e-10 | 8.1636e-10 | 7.9176e-10 | failed | 7.7887e-10 | 8.0005e-10 | 7.8964e-10 |  |
| slicer | tqb4 | 7.917e-10 | 8.1287e-10 | 7.8937e-10 | failed | 7.7653e-10 | 7.9741e-10 | 7.8699e-10 |  |
| slicer | top4 | 7.8436e-10 | 8.0336e-10 | 7.8264e-10 | failed | 7.7067e-10 | 7.8932e-10 | 7.803e-10 |  |
| slicer | ve4 | -0.020142 | -0.020269 | -0.020175 | failed | -0.017898 | -0.020255 | -0.020023 |  |
| slicer | islc | -8.0263e-05 | -6.4027e-05 | -8.4811e-05 | failed | -0.00010342 | -7.2831e-05 | -8.6346e-05 |  |
| slicer | resolve_ps | 23.007 | 27.548 | 22.522 | failed | 19.779 | 24.173 | 22.044 | <= 45 (row slicer_resolve) |
| slicer | resolve_rise_ps | 22.433 | 26.9 | 22.003 | failed | 19.317 | 23.588 | 21.499 |  |
| slicer | resolve_fall_ps | 23.007 | 27.548 | 22.522 | failed | 19.779 | 24.173 | 22.044 |  |
| slicer | strongarm_ps | 13.099 | 14.643 | 13.458 | failed | 11.61 | 13.503 | 12.752 |  |
| slicer | latch_ps | 9.9579 | 12.998 | 9.1251 | failed | 8.2017 | 10.723 | 9.3323 |  |
| slicer | slicer_in_mv | 19.791 | 19.961 | 19.901 | failed | 17.523 | 19.92 | 19.665 |  |
| slicer | slicer_uw | 56.184 | 42.578 | 56.4 | failed | 76.013 | 48.432 | 63.464 |  |
| strobe | tr | 4.1113e-09..6.6828e-09 | 4.1182e-09..6.6899e-09 | 4.1098e-09..6.6814e-09 | 4.1196e-09..6.6915e-09 | failed | 4.1126e-09..6.6841e-09 | failed |  |
| strobe | tf | 4.1828e-09..6.7544e-09 | 4.1887e-09..6.7604e-09 | 4.1819e-09..6.7536e-09 | 4.1899e-09..6.7619e-09 | failed | 4.1838e-09..6.7553e-09 | failed |  |
| strobe | ion | -0.00092037 | -0.00070618 | -0.0010931 | -0.00098155 | failed | -0.00088214 | failed |  |
| strobe | rise_shift_ps | 0.15857 | 0.24114 | 0.19986 | 0.54557 | failed | 0.11214 | failed |  |
| strobe | fall_shift_ps | 0.18486 | 0.25857 | 0.23486 | 0.54357 | failed | 0.13486 | failed |  |
| strobe | cm_shift_ps | 0.18486 | 0.25857 | 0.23486 | 0.54557 | failed | 0.13486 | failed |  |
| strobe | duty_pct | 50.087 | 49.331 | 50.507 | 49.242 | failed | 49.858 | failed | 48 to 52 (budget: duty 50 +/- 2 % before trim) |
| strobe | power_uw | 644.26 | 469.61 | 726.91 | 652.73 | failed | 586.62 | failed |  |
| strobe | off_ua | 0.015459 | 0.0032284 | 0.41269 | 0.18584 | failed | 0.015136 | failed |  |
| strobe | off_out_v | 0.7 | 0.665 | 0.66497 | 0.66498 | failed | 0.665 | failed |  |
| ser | v0..v39 | -0.2257..0.22387 | -0.2041..0.20158 | -0.1638..0.16504 | failed | -0.2688..0.26751 | -0.20407..0.20165 | -0.24621..0.24487 |  |
| ser | m0..m39 | 0.21764..0.2257 | 0.19234..0.2041 | 0.012219..0.16504 | failed | 0.26142..0.2688 | 0.19444..0.20407 | 0.23961..0.24621 |  |
| ser | e0..e39 | 0 | 0 | 0 | failed | 0 | 0 | 0 |  |
| ser | h0..h39 | 0.21764..0.22396 | 0.19234..0.20169 | 0.012219..0.15043 | failed | 0.26142..0.26779 | 0.19444..0.20162 | 0.23961..0.24503 |  |
| ser | ser_bits | 40 | 40 | 40 | failed | 40 | 40 | 40 |  |
| ser | ser_errors | 0 | 0 | 0 | failed | 0 | 0 | 0 | <= 0 (budget: every bit through the serialiser) |
| ser | o0..o20 | 0.21764..0.22088 | 0.19234..0.19795 | 0.056386..0.15331 | failed | 0.26142 | 0.19444..0.19841 | 0.23961..0.2421 |  |
| ser | z0..z18 | 0.22024..0.22396 | 0.1972..0.20169 | 0.012219..0.15043 | failed | 0.26178..0.26779 | 0.19759..0.20162 | 0.24161..0.24503 |  |
| ser | ser_eye_mv | 437.87 | 389.54 | 68.606 | failed | 523.21 | 392.03 | 481.22 |  |
| ser | dphi | 0.71609 | 0.68281 | 0.65205 | failed | 0.7595 | 0.67997 | 0.75169 |  |
| ser | dplo | 0.44091 | 0.4229 | 0.46278 | failed | 0.42137 | 0.42696 | 0.45558 |  |
| ser | ser_swing_mv | 275.19 | 259.91 | 189.27 | failed | 338.13 | 253.01 | 296.11 |  |
| ser | iavg | -0.0059848 | -0.0046165 | -0.0068412 | failed | -0.0055924 | -0.0055728 | -0.0063859 |  |
| ser | ser_power_mw | 4.1894 | 3.0699 | 4.5494 | failed | 4.1104 | 3.7059 | 4.6936 | <= 5 (budget: ser8 + sel_gen + ck_div 5.0 mW) |
| ser | tr1..tr5 | 1.8139e-09..2.9567e-09 | 1.8149e-09..2.9577e-09 | 1.812e-09..2.9548e-09 | failed | 1.8153e-09..2.9582e-09 | 1.8138e-09..2.9567e-09 | 1.8139e-09..2.9568e-09 |  |
| ser | tf1..tf5 | 1.8853e-09..3.0282e-09 | 1.8864e-09..3.0292e-09 | 1.8833e-09..3.0263e-09 | failed | 1.8868e-09..3.0297e-09 | 1.8853e-09..3.0282e-09 | 1.8854e-09..3.0282e-09 |  |
| ser | pr1..pr5 | 0.53148..0.53537 | 0.54613..0.54957 | 0.49413..0.51165 | failed | 0.55035..0.55591 | 0.53126..0.53487 | 0.53175..0.53589 |  |
| ser | pf1..pf5 | 0.53148..0.53725 | 0.54609..0.55218 | 0.49167..0.51043 | failed | 0.55032..0.55814 | 0.53128..0.53698 | 0.53174..0.53757 |  |
| ser | ser_dcd_ui | 0.00099932 | 0.0014554 | 0.00088349 | failed | 0.0012447 | 0.0011497 | 0.00086763 | <= 0.02 (budget: DCD <= 0.02 UI) |
| ser | ser_cross_ui | 0.53496 | 0.54944 | 0.50579 | failed | 0.55528 | 0.53457 | 0.53538 |  |
| ser | tck3 | 2.0644e-09 | 2.0842e-09 | 2.0538e-09 | failed | 2.0633e-09 | 2.0692e-09 | 2.0612e-09 |  |
| ser | ser_tck_ps | 2.7953 | 22.586 | -7.822 | failed | 1.6201 | 7.4953 | -0.46478 |  |
| ser | tdrv | 1.3336e-11 | 1.6425e-11 | 1.2582e-11 | failed | 1.0895e-11 | 1.4312e-11 | 1.2504e-11 |  |
| ser | ser_launch_ps | 50.54 | 33.839 | 60.404 | failed | 49.275 | 46.817 | 52.969 |  |
| posttap | tckr | 5.8027e-10 | 5.8025e-10 | 5.8027e-10 | 5.8024e-10 | 5.8029e-10 | 5.8026e-10 | 5.8026e-10 |  |
| posttap | tq2r | 5.8388e-10 | 5.8427e-10 | 5.8333e-10 | 5.8236e-10 | 5.8471e-10 | 5.8389e-10 | 5.8389e-10 |  |
| posttap | tckf | 6.5169e-10 | 6.5168e-10 | 6.517e-10 | 6.5167e-10 | 6.5172e-10 | 6.5169e-10 | 6.5169e-10 |  |
| posttap | tq2f | 6.5531e-10 | 6.557e-10 | 6.5476e-10 | 6.5378e-10 | 6.5614e-10 | 6.5532e-10 | 6.5532e-10 |  |
| posttap | tdr | 5.1862e-10 | 5.1862e-10 | 5.1862e-10 | 5.1862e-10 | 5.1863e-10 | 5.1862e-10 | 5.1862e-10 |  |
| posttap | tdf | 5.9005e-10 | 5.9005e-10 | 5.9005e-10 | 5.9005e-10 | 5.9006e-10 | 5.9005e-10 | 5.9006e-10 |  |
| posttap | tmr | 5.3285e-10 | 5.3662e-10 | 5.3195e-10 | 5.3711e-10 | 5.3032e-10 | 5.3377e-10 | 5.3211e-10 |  |
| posttap | tmf | 6.0426e-10 | 6.0667e-10 | 6.036e-10 | 6.0676e-10 | 6.0293e-10 | 6.0463e-10 | 6.0399e-10 |  |
| posttap | tpf | 5.9737e-10 | 6.0185e-10 | 5.9744e-10 | 6.0694e-10 | 5.9577e-10 | 5.9864e-10 | 5.9648e-10 |  |
| posttap | tpr | 6.6853e-10 | 6.7425e-10 | 6.6774e-10 | 6.7956e-10 | 6.6635e-10 | 6.7014e-10 | 6.674e-10 |  |
| posttap | il | -0.00066433 | -0.00049736 | -0.000743 | -0.00058906 | -0.00065543 | -0.00060571 | -0.00072074 |  |
| posttap | ic | -0.0004054 | -0.00030786 | -0.00049317 | -0.00045249 | -0.00038622 | -0.00037464 | -0.00043643 |  |
| posttap | clkq_ps | 3.6155 | 4.0178 | 3.0581 | 2.1195 | 4.4267 | 3.6235 | 3.625 | <= 25 (budget: clk-q <= 25 ps) |
| posttap | clkq_rise_ps | 3.6144 | 4.0165 | 3.0574 | 2.1195 | 4.4267 | 3.622 | 3.6245 |  |
| posttap | clkq_fall_ps | 3.6155 | 4.0178 | 3.0581 | 2.1186 | 4.4267 | 3.6235 | 3.625 |  |
| posttap | c2c_rise_ps | 14.223 | 17.998 | 13.321 | 18.491 | 11.685 | 15.146 | 13.488 |  |
| posttap | c2c_fall_ps | 14.205 | 16.622 | 13.547 | 16.719 | 12.869 | 14.58 | 13.937 |  |
| posttap | c2c_dcd_ps | 0.2682 | 1.3755 | 1.1362 | 1.7714 | 1.1842 | 0.5663 | 0.5062 | <= 2 (budget: cml2cmos DCD <= 2 ps) |
| posttap | c2c_skew_ps | 1.0025 | 0.9636 | 0.5703 | 7.8623 | 1.8167 | 0.3249 | 1.4078 |  |
| posttap | post_lag_err_ps | -6.9067 | -6.1918 | -5.9307 | -1.5972 | -5.9775 | -6.5578 | -7.066 |  |
| posttap | latches_mw | 0.46503 | 0.33075 | 0.4941 | 0.39172 | 0.48174 | 0.4028 | 0.52975 |  |
| posttap | c2c_mw | 0.28378 | 0.20473 | 0.32796 | 0.30091 | 0.28387 | 0.24913 | 0.32077 |  |
| txdrv | rdown_ohm | 39.8 | **47.66** | **33.419** | 37.769 | 43.806 | 40.159 | 39.528 | 36 to 44 (budget: output R 40 ohm +/- 10 %) |
| txdrv | rup_ohm | 40.206 | **48.61** | **33.716** | 39.84 | 43.655 | 39.842 | 40.633 | 36 to 44 (budget: output R 40 ohm +/- 10 %) |
| txdrv | rodt_ohm | 60.971 | 73.932 | 51.123 | 61.825 | 65.722 | 60.345 | 61.678 |  |
| txdrv | hiz_leak_ua | 0.0014934 | 8.7084e-05 | 0.41182 | 0.11677 | 0.00039006 | 0.020602 | 9.0949e-05 |  |
| txdrv | vl | 0.27916 | 0.29439 | 0.23789 | 0.25689 | 0.31017 | 0.2947 | 0.26411 |  |
| txdrv | vh | 0.70049 | 0.66608 | 0.66488 | 0.66488 | 0.73512 | 0.73522 | 0.66535 |  |
| txdrv | fl | 0.27916 | 0.29439 | 0.23789 | 0.25689 | 0.31017 | 0.2947 | 0.26411 |  |
| txdrv | fh | 0.69943 | 0.66505 | 0.66552 | 0.66498 | 0.73482 | 0.73471 | 0.66559 |  |
| txdrv | tr1 | 7.2221e-10 | 7.3304e-10 | 7.1991e-10 | 7.3234e-10 | 7.1611e-10 | 7.2429e-10 | 7.205e-10 |  |
| txdrv | tr2 | 7.3033e-10 | 7.4409e-10 | 7.2636e-10 | 7.4051e-10 | 7.2558e-10 | 7.3249e-10 | 7.2859e-10 |  |
| txdrv | tf1 | 1.2944e-09 | 1.3056e-09 | 1.2913e-09 | 1.3055e-09 | 1.2867e-09 | 1.2973e-09 | 1.292e-09 |  |
| txdrv | tf2 | 1.3028e-09 | 1.3171e-09 | 1.298e-09 | 1.3146e-09 | 1.2962e-09 | 1.3061e-09 | 1.3001e-09 |  |
| txdrv | rise_ps | 8.1237 | 11.051 | 6.4473 | 8.1706 | 9.4747 | 8.1993 | 8.084 | <= 20 (budget: edges <= 20 ps) |
| txdrv | fall_ps | 8.411 | 11.477 | 6.693 | 9.076 | 9.49 | 8.827 | 8.141 | <= 20 (budget: edges <= 20 ps) |
| txdrv | far_swing_mv | 420.27 | 370.65 | 427.63 | 408.09 | 424.66 | 440.01 | 401.48 |  |
| txdrv | far_low_pct_vddq | 39.88 | 44.269 | 35.774 | 38.631 | 42.2 | 40.095 | 39.715 |  |
| txdrv | ipd | -0.00047615 | -0.00040099 | -0.00052141 | -0.00040267 | -0.00059175 | -0.00045368 | -0.00049994 |  |
| txdrv | iq | -0.00058639 | -0.00046931 | -0.00066685 | -0.00054611 | -0.00063726 | -0.00064314 | -0.00054742 |  |
| txdrv | iqd | -0.0035071 | -0.0030737 | -0.0035709 | -0.0033814 | -0.0035741 | -0.0036294 | -0.00337 |  |
| txdrv | predrv_mw | 0.33331 | 0.26666 | 0.34674 | 0.26778 | 0.43493 | 0.33345 | 0.33246 | <= 2 (budget: pre-drivers 2.0 mW) |
| txdrv | drv_term_mw | 2.8654 | 2.3561 | 2.8181 | 2.6118 | 3.0953 | 3.1403 | 2.605 |  |
| txdrv | h1 | 0.66591 | 0.63554 | 0.63167 | 0.6349 | 0.69996 | 0.7004 | 0.63297 |  |
| txdrv | post_step1_pct | 7.9762 | 7.9592 | 7.9153 | 7.3729 | 8.2091 | 7.7981 | 8.1258 |  |
| txdrv | h2 | 0.6319 | 0.60552 | 0.5971 | 0.6034 | 0.66501 | 0.66535 | 0.60002 |  |
| txdrv | post_step2_pct | 16.068 | 16.059 | 16 | 15.09 | 16.439 | 15.764 | 16.331 |  |
| txdrv | h3 | 0.59741 | 0.57506 | 0.56196 | 0.57065 | 0.62982 | 0.6297 | 0.56671 |  |
| txdrv | post_step3_pct | 24.275 | 24.276 | 24.218 | 23.116 | 24.727 | 23.865 | 24.629 |  |
| vref_dac | step_max_mv | 3.4132 | 3.2449 | 3.2566 | 3.3101 | 3.5524 | 3.5804 | 3.2462 | <= 5 (budget: step <= 5 mV) |
| vref_dac | step_min_mv | 2.1557 | 2.0461 | 1.8198 | 1.2026 | 2.6857 | 2.2993 | 2.0091 |  |
| vref_dac | low_of_vddq | 0.55187 | 0.55185 | 0.55227 | 0.55318 | 0.55127 | 0.55183 | 0.55193 |  |
| vref_dac | high_of_vddq | 0.84925 | 0.84922 | 0.84907 | 0.84854 | 0.84954 | 0.84928 | 0.84921 |  |
| vref_dac | power_max_mw | 0.032526 | 0.024457 | 0.036809 | 0.036475 | 0.029995 | 0.035872 | 0.029343 | <= 0.2 (budget: 0.2 mW) |
| cksplit | vsup | 0.7 | 0.665 | 0.665 | 0.665 | 0.735 | 0.665 | 0.735 |  |
| cksplit | er | 2.7357e-10..4.5588e-09 | 2.8951e-10..4.5735e-09 | 2.7255e-10..4.5567e-09 | 2.9221e-10..4.5762e-09 | 2.6422e-10..4.5486e-09 | 2.7859e-10..4.5627e-09 | 2.7135e-10..4.5556e-09 |  |
| cksplit | tor | 3.3817e-10..4.6333e-09 | 3.5363e-10..4.6491e-09 | 3.3535e-10..4.6309e-09 | 3.5619e-10..4.6519e-09 | 3.2743e-10..4.6224e-09 | 3.4215e-10..4.6375e-09 | 3.3495e-10..4.6299e-09 |  |
| cksplit | ef | 3.3902e-10..4.6247e-09 | 3.5299e-10..4.6386e-09 | 3.3679e-10..4.6224e-09 | 3.5475e-10..4.6404e-09 | 3.2959e-10..4.6151e-09 | 3.4272e-10..4.6283e-09 | 3.3616e-10..4.6217e-09 |  |
| cksplit | ra | 5.9874e-09..1.6343e-08 | 6.0021e-09..1.6288e-08 | 5.9853e-09..1.6341e-08 | 6.0048e-09..1.6291e-08 | 5.9772e-09..1.6333e-08 | 5.9913e-09..1.6347e-08 | 5.9842e-09..1.634e-08 |  |
| cksplit | fa | 6.0532e-09..1.6408e-08 | 6.0672e-09..1.6353e-08 | 6.0509e-09..1.6406e-08 | 6.069e-09..1.6355e-08 | 6.0437e-09..1.6399e-08 | 6.0569e-09..1.6412e-08 | 6.0503e-09..1.6405e-08 |  |
| cksplit | rb | 6.1303e-09..1.6486e-08 | 6.1449e-09..1.6431e-08 | 6.1282e-09..1.6484e-08 | 6.1477e-09..1.6433e-08 | 6.12e-09..1.6475e-08 | 6.1342e-09..1.649e-08 | 6.1271e-09..1.6483e-08 |  |
| cksplit | ib0 | 5.7874e-09 | 5.7903e-09 | 5.7867e-09 | 5.7903e-09 | 5.7853e-09 | 5.7884e-09 | 5.7867e-09 |  |
| cksplit | eb0 | 5.8445e-09 | 5.8592e-09 | 5.8425e-09 | 5.862e-09 | 5.8343e-09 | 5.8484e-09 | 5.8413e-09 |  |
| cksplit | ib1 | 7.0732e-09 | 7.076e-09 | 7.0725e-09 | 7.0761e-09 | 7.071e-09 | 7.0741e-09 | 7.0724e-09 |  |
| cksplit | eb1 | 7.203e-09 | 7.2185e-09 | 7.2007e-09 | 7.0787e-09 | 7.1923e-09 | 7.2072e-09 | 7.1997e-09 |  |
| cksplit | idd | -0.00014978 | -0.00012762 | -0.00016121 | -0.00012726 | -0.00018477 | -0.00013914 | -0.00016062 |  |
| cksplit | trim_range_ps | 9.6971 | 10.726 | 10.639 | 10.957 | 9.9491 | 10.537 | 9.9835 | >= 8 (budget: trim_o moves clk_o +/- 4 ps) |
| cksplit | skew_untrimmed_ps | 1.4978 | 0.58407 | 2.0113 | 0.63507 | 2.1073 | 1.3093 | 1.6353 |  |
| cksplit | skew_trimmed_ps | 0.38893 | 0.24457 | 0.026571 | 0.26807 | 0.25557 | 0.62843 | 0.20843 | -1 to 1 (budget: skew <= 1 ps after trim) |
| cksplit | duty_e_pct | 46.085 | 45.575 | 45.926 | 44.923 | 46.553 | 45.9 | 46.262 |  |
| cksplit | min_pulse_ps | 62.78 | 31.01 | 62.89 | 58.658 | 64.587 | 61.99 | 63.4 |  |
| cksplit | swap_move_ps | 72.796 | 73.563 | 72.552 | 73.919 | 72.231 | 73.052 | 72.612 |  |
| cksplit | supply_uw | 104.85 | 84.869 | 107.2 | 84.631 | 135.81 | 92.528 | 118.06 |  |
| deser | vsup | 0.7 | 0.665 | 0.665 | 0.665 | 0.735 | 0.665 | 0.735 |  |
| deser | vq | 3.9569e-05..0.70006 | -7.0701e-05..0.66493 | 0.00018007..0.66519 | 0.00010887..0.66512 | 9.0603e-05..0.73512 | -1.5918e-05..0.665 | 0.00010973..0.73513 |  |
| deser | tq | 2.1879e-09..7.9057e-09 | 2.1994e-09..7.9179e-09 | 2.1859e-09..7.9034e-09 | 2.2011e-09..7.9194e-09 | 2.1799e-09..7.8972e-09 | 2.1911e-09..7.9091e-09 | 2.1854e-09..7.903e-09 |  |
| deser | tr | 2.5006e-09..7.6435e-09 | 2.5188e-09..7.6617e-09 | 2.4968e-09..7.6397e-09 | 2.5211e-09..7.664e-09 | 2.4883e-09..7.6311e-09 | 2.5051e-09..7.648e-09 | 2.4969e-09..7.6398e-09 |  |
| deser | idd | -0.00015722 | -0.00014039 | -0.00016293 | -0.00013437 | -0.00019197 | -0.00014681 | -0.00016785 |  |
| deser | deser_errors | 0 | **58** | 0 | 0 | 0 | **40** | 0 | <= 0 (budget: every bit captured) |
| deser | deser_bits | 96 | 96 | 96 | 96 | 96 | 96 | 96 |  |
| deser | deser_window_ps | 567.56 | 566.8 | 567.83 | 566.9 | 568.18 | 567.27 | 567.8 | >= 400 (budget: outputs valid >= 400 ps) |
| deser | deser_setup_ps | 308.75 | 314.7 | 307.31 | 315.45 | 305.08 | 309.83 | 307.84 |  |
| deser | deser_hold_ps | 258.7 | 251.99 | 260.43 | 251.35 | 262.99 | 257.34 | 259.85 |  |
| deser | deser_power_uw | 110.06 | 93.358 | 108.35 | 89.357 | 141.1 | 97.626 | 123.37 |  |
| bias | vsup | 0.7 | 0.665 | 0.665 | 0.665 | 0.735 | 0.665 | 0.735 |  |
| bias | irs | 0.0007 | 0.00055417 | 0.00083125 | 0.00083125 | 0.0006125 | 0.000665 | 0.000735 |  |
| bias | ioff | -3.0788e-09 | -5.9784e-10 | -1.0847e-07 | -6.3844e-08 | -1.2864e-09 | -3.0231e-09 | -3.1376e-09 |  |
| bias | iofft | -3.0785e-09 | -5.9815e-10 | -1.0847e-07 | -6.3845e-08 | -1.287e-09 | -3.023e-09 | -3.138e-09 |  |
| bias | nbf | 0.42367 | 0.4282 | 0.40865 | 0.47531 | 0.38258 | 0.4166 | 0.4305 |  |
| bias | nbmax | 0.42367 | 0.4282 | 0.40865 | 0.47531 | 0.38258 | 0.4166 | 0.4305 |  |
| bias | ten | 1.0022e-08 | 1.0025e-08 | 1.0022e-08 | 1.0025e-08 | 1.002e-08 | 1.0023e-08 | 1.0021e-08 |  |
| bias | tlo | 1.3647e-08 | 1.5894e-08 | 1.2765e-08 | 1.4403e-08 | 1.3344e-08 | 1.4035e-08 | 1.3371e-08 |  |
| bias | itr | 0.00028526 | 0.00021921 | 0.00033344 | 0.00028399 | 0.00026312 | 0.00026603 | 0.00030397 |  |
| bias | itt | 0.00028526 | 0.00021921 | 0.00033344 | 0.00028399 | 0.00026312 | 0.00026603 | 0.00030397 |  |
| bias | iunit | 5.0856e-05 | 3.9701e-05 | 6.0743e-05 | 5.6081e-05 | 4.4963e-05 | 4.7996e-05 | 5.3653e-05 |  |
| bias | vrp | 0.41529 | 0.40209 | 0.40062 | 0.44061 | 0.41946 | 0.3993 | 0.43193 |  |
| bias | vrn | 0.69946 | 0.66486 | 0.66263 | 0.6622 | 0.7348 | 0.66467 | 0.7341 |  |
| bias | vtp | 0.41529 | 0.40209 | 0.40062 | 0.44061 | 0.41946 | 0.3993 | 0.43193 |  |
| bias | vtn | 0.69946 | 0.66486 | 0.66263 | 0.6622 | 0.7348 | 0.66467 | 0.7341 |  |
| bias | irx | -0.00012142 | -9.5526e-05 | -0.00014325 | -0.0001362 | -0.00010967 | -0.00011468 | -0.00012787 |  |
| bias | itx | -0.00012142 | -9.5526e-05 | -0.00014325 | -0.0001362 | -0.00010967 | -0.00011468 | -0.00012787 |  |
| bias | vnb | 0.42367 | 0.4282 | 0.40865 | 0.47531 | 0.38258 | 0.4166 | 0.4305 |  |
| bias | vxr | 0.42663 | 0.40498 | 0.40832 | 0.41061 | 0.4458 | 0.40549 | 0.44763 |  |
| bias | vvr | 0.42243 | 0.40129 | 0.4018 | 0.40297 | 0.44271 | 0.40138 | 0.44349 |  |
| bias | vtl | 0.25776 | 0.22884 | 0.23753 | 0.20211 | 0.3152 | 0.23592 | 0.27928 |  |
| bias | vpg | 0.33358 | 0.29157 | 0.32764 | 0.27179 | 0.38891 | 0.30211 | 0.36519 |  |
| bias | iu_ua | 50.856 | 39.701 | 60.743 | 56.081 | 44.962 | 47.996 | 53.653 |  |
| bias | itail_ua | 47.543 | 36.535 | 55.573 | 47.333 | 43.853 | 44.339 | 50.662 |  |
| bias | itail_tx_ua | 47.543 | 36.535 | 55.573 | 47.333 | 43.853 | 44.339 | 50.662 |  |
| bias | iu_error_pct | 1.7121 | 0.29794 | 2.3036 | -5.5479 | 2.7715 | 1.0449 | 2.1968 |  |
| bias | swing_mv | 284.17 | 262.76 | 262.01 | **221.59** | **315.33** | 265.37 | 302.17 | 255.754 to 312.588 (budget: swing within 10 % over corners) |
| bias | swing_tx_mv | 284.17 | 262.76 | 262.01 | **221.59** | **315.33** | 265.37 | 302.17 | 255.754 to 312.588 (budget: swing within 10 % over corners) |
| bias | wake_ns | 3.625 | 5.8689 | 2.7435 | 4.3776 | 3.324 | 4.012 | 3.3496 | <= 20 (budget: wake <= 20 ns) |
| bias | off_na | 6.1573 | 1.196 | 216.94 | 127.69 | 2.5734 | 6.0461 | 6.2756 |  |
| bias | bias_rx_uw | 84.995 | 63.525 | 95.262 | 90.571 | 80.61 | 76.264 | 93.987 |  |
| bias | bias_tx_uw | 84.995 | 63.525 | 95.262 | 90.571 | 80.61 | 76.264 | 93.987 |  |
| dly | range_ps | 155.38 | 157.06 | 165.79 | 172.23 | 151.55 | 157.03 | 153.22 | >= 75 (row strobe_delay_range) |
| dly | step_max_ps | 1.35 | 1.38 | 1.429 | 1.53 | 1.356 | 1.36 | 1.33 | <= 3 (row strobe_delay_step) |
| dly | step_min_ps | 1.08 | 1.069 | 1.18 | 1.113 | 1.05 | 1.1 | 1.03 |  |
| dly | monotonic | 1 | 1 | 1 | 1 | 1 | 1 | 1 | >= 1 (row strobe_delay_monotonic) |

## Failures and misses of the first run

Five runs failed to work, and eleven figures, counted once for each crossing, lie outside a limit or
budget. They are listed by bench, with the cause where the logs show it.

| bench | crossing | outcome | figure |
|---|---|---|---|
| ctle | x3 | misses the row ctle_boost_top | boost_top_db 4.05 dB against at least 5.5 dB (tt 8.22 dB) |
| dfe | x3 | failed to work (dc search out of range) | from its first deck's log: tap_range_mv 49.0 mV against at least 60 mV, 31 monotonic steps |
| slicer | x3 | failed to work (dc search out of range) | none valid |
| strobe | x4, x6 | failed to work (operating point not found) | none printed |
| ser | x3 | failed to work (tck3 not found) | from its log: ser_errors 12 in 40 bits, ser_swing_mv 74 mV |
| deser | x1, x5 | outside the budget of zero errors, a bench fault | deser_errors 58 and 40 in 96 bits |
| bias | x3, x4 | outside the budget of 10% swing spread | swing_mv 221.6 and 315.3 mV (tt 284.2 mV) |
| txdrv | x1, x2 | outside the budget of 40 ohm +/-10% | rdown_ohm 47.7 and 33.4 ohm, rup_ohm 48.6 and 33.7 ohm |

**ctle at x3.** The top code's DC gain holds at -3.85 dB (tt -3.85 dB), since it is set by a ratio
of resistors, but its gain at 7 GHz falls from 4.37 dB at tt to 0.19 dB. At 7 GHz the degeneration
is largely bypassed by its capacitors, so the gain is about the input pair's transconductance times
the load resistors, which are 0.8 of nominal here (1.9 dB). The logs do not separate the rest of the
4.2 dB lost, which comes with the slow devices at 110 C. The row is met at every other crossing
(7.39 dB at x1 is the next lowest). The datasheet's run gives 6.61 dB at the locked ss 110 C corner.

**dfe and slicer at x3.** Both benches search the pad offset over +/-26 mV for +/-20 mV at the even
slicer's input, and at x3 the search ends without reaching it. A rerun of the dfe loop deck, stopped
after the dc sweep, gives a summer gain of 0.79 from the CTLE output (tt 1.28, budget at least 0.8)
and -20.3 and +20.0 mV at the ends of the sweep. The dfe bench prints nothing once its second deck
fails, but its first deck (the tap staircase) had finished, and its log gives a tap range of
49.0 mV, below the row's 60 mV, with all 31 steps monotonic. The slicer deck went on with its
default levels of +/-15 mV at the pad, so its transient resolved 11.7 mV rather than 20 mV, and its
resolve time of 30.5 ps is not the row's figure.

**dfe at x6.** The loop deck's transient stopped with "Timestep too small" at 0.38 ns, at node nb,
at the bench's largest step of 2 ps, and a rerun of the same deck with a 1 ps largest step ran
through, so the failure was the solver's at 2 ps. The dfe bench now runs its loop deck once more at
1 ps where the 2 ps transient gives up, as dly does. Run again at x6 with it
(`python3 tools/crossed_corners.py WORK --benches dfe --crossings x6`), every dfe figure is within its row or budget
(settle 27.6 ps, gain 1.33, tap range 79.1 mV), and the x6 column above is from that run.

**strobe at x4 and x6.** ngspice found no operating point. Dynamic gmin, true gmin and source
stepping all failed, with singular-matrix warnings at inner nodes of dly_line's unit loads
(`n.xdly.nu*`). Both crossings have vdd at 0.735 V, and the same failure occurs at the locked ff
corner (`signoff sim signoff/pilmux.toml strobe --corner ff --at cw=1.5e-16`, run for this page). No
locked row reads a figure of the strobe bench.

**ser at x3.** The serialiser stopped working. Its output swing is 74 mV (tt 275 mV), 12 of its 40
bits are wrong, and ck_div's word clock `tck` never makes its third rise. At x2, the other crossing
with fast passives at 0.665 V and 110 C, every bit is right but the smallest bit amplitude is 12 mV
(tt 218 mV) and the eye 69 mV (tt 438 mV). The logs do not show which stage gives out first.

**deser at x1 and x5.** The errors are the bench's. The levels captured by the flops that load the
deserialisers are the same bits as at tt, one for one. The deck tells a measure that found nothing
from a captured level by testing the level for at least 0 V, and at x1 and x5 a captured low can
read a few tens of microvolts below 0 V (about -55 uV at x1). Each such low is counted as an error.
The deserialiser itself captures every bit at every crossing, with a valid window of at least
566.8 ps. The deck now tells a failed measure (its sentinel of -1 V) from a captured level by
testing for more than -0.5 V; rerun so (`tools/crossed_corners.py WORK --benches deser --crossings
x1,x5`), it counts 0 errors at tt, x1 and x5. The table above keeps the first runs.

**bias at x3 and x4.** At x3 the tail carries 47.3 uA for a unit current of 56.1 uA (84%, against
93% at tt), and the load is 0.8 of nominal, so the swing falls by 22%. At x4 the swing is 11% above
tt with vdd 5% above nominal.

**txdrv at x1 and x2.** The output resistance follows the process and the resistor spread, as at the
locked corners, where the figures in "Transmit back end" (section Figures) are 49.6 and 51.6 ohm at
ss 110 C and 31.9 and 31.7 ohm at ff 0 C. The crossings lie within that spread. At x5 the driver's
leakage in high impedance (hiz_leak_ua) is 0.021 uA, 14 times the 0.0015 uA at tt, from the off
pull-ups. It is largest at x2 (0.41 uA), and no budget covers it.

Every other run worked, and every other figure with a limit or budget lies within it. The strobe
delay line holds its rows at every crossing (range at least 151.5 ps, largest step at most 1.53 ps,
monotonic), as do the slicer's resolve time (at most 27.6 ps) and the dfe's tap range and settling
where the dfe bench ran.

## Not run

The lane (`lane`, `lane_op`, `lane_behavioural`) was not run at any crossing, nor were `channel`,
`ctle_pulse`, `model_scan` and the logic's benches (`logic`, `reset`). The crossings were run at the
estimated wire load of 0.15 fF only, not with the doubled wire loads that stand in for layout. The
rows that the locked limits hold at 0 and 110 C (dfe settling, slicer resolve time, strobe delay)
were run at each crossing's own temperature only. One run was made at each point, with no mismatch
sample. The crossings are not part of CI, and no sign-off verdict is drawn from them.
