# Review status

The status of each finding of the design review (see doc/design_review.rst), with the test or run
that shows it. Figures are from schematic runs (`signoff sim signoff/pilmux.toml BENCH`), the logic bench on the model (logic) or the model itself (model), each marked.

| id | test or run | status |
|---|---|---|
| DR1 | `dfe` bench: `settle_ps` from the deciding edge, and `residual_pct` at the other phase's own edge with 48% strobe duty | met: settle 47.8 ps at ss 110 C, 55.5 ps with doubled wire loads (limit 71, budget 62); residual at the other phase's edge -1.2% of the step at ss 110 C with doubled wire loads (dfe bench, schematic with junctions, clean clone of f6e3a8d) |
| DR2 | `dly` bench at every corner and temperature end, with doubled wire loads; `cksplit` bench for the swap | met at every corner and temperature end: range 109.5 ps or more, largest step 2.68 ps or less, monotonic (dly bench, schematic with junctions, 32-stage switched-capacitor line, clean clone of f6e3a8d). cksplit: no runt (shortest pulse 56.5 ps at ss 110 C, schematic) |
| DR3 | `model/budget.py` prints every term; model ramp at 48% strobe duty | budget: margin 0.220 UI at tt, 0.220 at ss against 0.20 (model, typed figures); the model ramp (`make model`) holds 0.247 UI or more at every corner with codes from the model's own scan, not yet the logic's |
| DR4 | `dfe` bench: 31 thermometer unit cells, range and monotonic steps at ss 110 C | met: 31 monotonic steps and 63.4 mV at ss 110 C (limit 60), at 250 ps a code (dfe bench, schematic with junctions, clean clone of f6e3a8d); the mismatch bench is not built yet |
| DR5 | `ctle` bench at every corner and with doubled wire loads | met at tt, ss 110 C and ff 0 C, both wire loads: top code 7.76 dB at worst (ff 0 C, switched ideal capacitors that spread with the capacitor corner), flat code within 0.66 dB (ctle bench, schematic, clean clone of f6e3a8d) |
| DR6 | logic bench case per channel; lane write eye at ss with the trained FFE | logic bench: ffe_9db passes (code 3), ffe_3db fails (code 0 against 1, the error slicers' level saturates at the top of the threshold DAC); the lane runs the FFE code trained on the model at its corner: 112.5 mV at ss 110 C with code 3 (`docs/lane.md`) |
| DR7 | logic bench case sweeping strobe-to-data skew | met on the model (logic): 9 of 9 skews over 2 UI trained and read back right |
| DR8 | lane: energy per supply and direction over its own burst, with the other direction's tails off | met at tt: write 0.50 pJ/bit, read 0.32 pJ/bit, each over its own burst with the other direction's tails off; wake time 3.6 ns at tt, 5.7 ns at ss (bias bench) |
| DR9 | lane read energy with the strobe's 2 x 50 ohm termination counted | counted: the strobe's 2 x 50 ohm dissipation is part of the read energy (0.009 pJ/bit at tt; the 9 dB channel leaves little swing) |
| R1 | logic bench: framing word before PRBS7 | met on the model (logic): 16 of 16 bit slips lock, ordinary words compared at rdata |
| R2 | `deser` bench reset rule; read-write-read case in the logic bench | met on the model (logic): both reads right after a write burst |
| R3 | logic bench case forcing the range move | met on the model (logic): one swap, 126 reads right, codes per UI 58 against the model's 58.2 |
| R4 | logic bench: idle-gap request and grant | met on the model (logic): 3 full gaps and 3 cut short by a user read, code restored each time |
| R5 | `ser_window` bench: txd window against tck; lane with txd from the logic's flip-flops; flow constraint; lane at both limits | met at tt, ss 110 C and ff 0 C (rows `txd_window_early`, `txd_window_late`, `txd_launch_early`, `txd_launch_late` against the datasheet's 25 to 300 ps): ser8 takes txd from 10 to 314 ps after the tck rise at every corner and crossing run, or wider, and the lane's kit flip-flops on tck through a BUFx4 launch it 73 to 142 ps after (schematic, runs of 0b8bd81 and 0e0bddc); open: the flow's output constraint and the lane at both limits (`review:R5`) |
| R6 | `dly` bench at ff 0 C with doubled wire loads against 125 ps | open (`review:R6` in signoff/pending): a sign-off goal on the dly range named a figure that signoff does not keep, so no gate holds 125 ps yet; 127.4 ps at ff 0 C with doubled wire loads (dly bench, schematic, clean clone of f6e3a8d) |
| DR10 | logic bench idle-gap case; model ramp with reruns | met on the model (logic): the grant is a training read of PRBS7 and strobe |
| DR11 | `model/budget.py`; model ramp strobe margin | budget counts off-centre terms against one side in full; clk_o trim saturates at code 7 at every corner (the strobe chain's own skew exceeds the trim range), listed in `signoff/pending` |
| DR12 | logic bench rck-to-wclk phase case; rtl fifo bench | met on the model (logic): 16 phase steps over one wclk period, no word lost, no FIFO flag |
| DR13 | logic bench forced range move | met on the model (logic) |
| DR14 | dly bench at ff 0 C with doubled wire loads; skew sweep at the ff step size | met: 127.4 ps (schematic with junctions, clean clone of f6e3a8d); 9 of 9 skews trained with the ff step of the former line (logic) |
| LR1 | measure test of a tilted eye; lane write rows | the DRAM receiver trains its VrefDQ and phase on a clock pattern ahead of the compared bits, as a DRAM does, and decides the compared bits at that one level and phase; `tests/test_measure.py` holds the tilted eye; the model's write eye at the trained FFE agrees with the transistors' within 9% at every corner (`docs/lane.md`) |
| LR2 | `strobe` bench | met: a 20 mV common-mode step moves the edge 0.27 ps at worst; duty 49.3 to 50.8% at the lane's swing; off with nb_rx at 0 (schematic) |
| LR3 | `dfe` bench `tail_margin_mv` and `gain` at every corner | met: margin 106 mV or more and gain 1.06 or more at every corner and wire load (schematic) |
| LR4 | `dly` bench through the strobe source and channel ladders, every code in one transient | met; the line is loaded by ck_split's front and timed at its output, each code set once the edge timed at the one before has left the line, at a 2 ps step with no rerun: 4.9 to 6.1 CPU-minutes a point (dly bench, schematic, 32-stage switched-capacitor line) |
| LR5 | lane energy per supply | met: VDDQ times the DRAM termination supply's current |
| LR6 | `lane_op` bench (`make lane-op`) | met: each deck's transient finds its own operating point by KLU, with no shunt and no raised gmin; `lane_op` reached it in all 18 short read runs (every 16th dly code and 127, tap 0 and 31) at tt, ss 110 C, ff 0 C and tt with doubled wire loads (schematic) |
| CR4 | `tests/test_leaf_netlist.py`; `lane_op` at every corner and with doubled wire loads; dly, dfe, slicer and the lane's decks with no shunt, no raised gmin and no 1 ps rerun | met: every device of every leaf netlist carries junction areas and perimeters from the kit's layout rules, and the netlist step refuses a device with drain and source on one node; dly_line, ck_split and the CTLE load through switches onto capacitors; no deck sets rshunt or gmin (schematic). No bench loads a block with a gate whose drain and source sit on one node: the cksplit bench, the bias bench and training's strobe decks carry the real next stages (cksplit, bias and model decks, schematic) |
| CR6 | bias bench with each reference device at +3 and -3 sigma at x3 and x4 | not built yet |
| CR7 | ser bench `post_skew_ps` at every corner; the write eye at ss 110 C | not built yet |
| CR8 | txdrv bench at x5 runs to its end | met: rows `txdrv_rise_x5` and `txdrv_fall_x5`, 8.30 and 8.91 ps at x5, the bench's controls at the run's vdd and its sources through 100 ohm (txdrv bench, schematic); the `oeb` node's movement found on the way is open (`txdrv:oeb`); the bench also runs to its end at tt, ss and ff at both temperature ends and at every crossing (`tools/crossed_corners.py`) |
| CR9 | lane, dly and strobe benches and training's strobe decks with the DRAM's 200 fF and the pad cell on each strobe pin | met: every deck that carries the strobe has the pads. The dly range moves 0.02 ps at ss 110 C with doubled wires (287.59 ps) and the strobe duty within 0.01% at tt, ss 110 C and ff 0 C (49.87, 49.76, 50.09%; dly and strobe benches, schematic, branch i23-strobe); the lane's read eye at tt loses 3.0 mV (lane bench, schematic, branch i23-lane). The cksplit bench is fed by an ideal clock through kit inverters and carries no strobe |
| CR10 | bias bench: the amplifier's device margins at every corner and crossing | not built yet |
| CR11 | `make training-decks`: every deck of training and the model at tt, ss and ff, both temperature ends, and tt with doubled wires; CI's lane trained at its own corner | decks met, training open: every one of the 77 decks (eleven at each of tt, ss and ff at 0 C and 110 C and tt with doubled wires) reaches its operating point and runs to its end (`make training-decks` on f060683, schematic); CI's lane trains at each of its four points and is error-free at each (clean-clone CI of 0df6f09). The error slicers' thresholds still train to 63 at six of seven points (`review:CR2`) |
