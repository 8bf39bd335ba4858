# Design failures

Each failure met while building pilmux, with its cause and the fix. Newest last within each part.

## Lane bench
- **Write run stopped with "timestep too small" at 7 to 10 ns.** The three write clocks were placed
  at exact quarter-UI offsets, so breakpoints of two PULSE sources fell on one instant computed two
  ways, a rounding error apart. ngspice cannot step between them. The slower clocks now sit 11 fs and
  23 fs off their ideal phase, far below any effect on the circuit.
- **Stand-in transmitter built from ideal track-and-holds.** The first stand-in sampled txd with
  ideal switches and 10 fF holds, which was slow and hid the clock fault above. The stand-in
  transmitter now takes the serial bits from the bench directly; it tests the channel, DRAM pin and
  the eye and energy measurements, not the txd interface.
- **Stand-in receiver saw the pad 0.7 V too high, and the ODT never turned on.** The lane names its
  nets after the AFE's ports, so the AFE's `vss` landed on a bench net called vss that nothing tied
  to ground. The lane now ties the `vss` port to node 0.
- **The write run of the whole AFE took over 25 CPU-minutes and was stopped.** Every device of both
  directions was evaluated at every time point. Each direction's deck now holds its own data path,
  the bias, the pad and the other direction's blocks on the pad; the read run still takes about
  30 minutes at tt.
- **Read run started with the bias still waking.** The bench's reference current ramped up from zero
  over 200 ps, so the bias spent its 4 ns wake inside the compared bits' settling time. The lane now
  uses a reference current that already flows at the operating point.
- **Write run failed at ss and ff, and at tt once the reset moved to 0.5 ns.** The bench's txd
  sources are timed from the bench's word boundary, but tck's phase is set by where ck_div's reset
  release falls among the 3.5 GHz edges, and by the corner's delays. Half a word off, bits 4 to 7
  came from the neighbouring word (30 errors in 127). The reset is back at 1 ns, where tt is clean.
  Launching txd from kit flip-flops on tck, as the logic does, was tried and gave 63 errors, with
  and without a buffered tck: the flops' inputs carried the complement of the bits for the QN output,
  and the inverter after QN inverted them again, so every bit went out inverted. That launch, with
  the polarity put right, is the way to hold the handover at every corner; it is not in the lane yet.

- **Write errors were counted at a level and phase taken from the judged waveform.** The compare
  sampled every bit at the mid level of the best of 128 phases of the same bits, so any open phase
  gave zero errors. The DRAM's write receiver now trains on a 32-bit clock pattern that opens the
  burst: its VrefDQ is the pattern's mean level, its phase half a UI past the pattern's mean
  crossing, and both stay fixed for the compared bits. The eye width is now the widest 50 mV
  rectangle at one level, which a DRAM with one VrefDQ sees.
- **Write energy left out part of the DRAM termination supply's power.** Only the 60 ohm resistor's
  dissipation was counted. The bench now counts VDDQ times the DRAM termination supply's current,
  which also heats the driver's pull-downs and the line (0.17 pJ/bit against 0.06 at tt).
- **txd went out inverted when launched from kit flip-flops.** The flops' QN output and the inverter
  after it restore the bit, so their inputs must carry the bit itself, not its complement. With that
  put right, the write deck had no operating point at ss: the flops' latches hold no defined state at
  DC, and neither KLU nor gmin and source stepping found one. The lane keeps the bench-timed txd
  through kit inverters; the launch from tck stays open.
- **A read run ended quietly at the reset release.** Tried with the KLU solver, ngspice stopped at
  1 ns, wrote what it had, and exited 0 with no error in its log. The lane now also requires each
  run's last time point to reach its stop time.
- **The read run took about 30 CPU-minutes a corner.** The time step was held at 1 ps, the run
  opened with 1.5 ns of reset and preamble, and about 50 CPU-seconds went into gmin stepping at the
  operating point. A 2 ps step with gear integration moves clk_e edges by about 1 ps against the 1 ps
  step and changes no decision; the read reset and preamble now take 0.8 ns, and KLU finds the
  operating point in about 20 s. The trapezoidal rule at 2 ps stopped with "timestep too small" at
  4.3 ns at tt, and gear at 2 ps did so at 3.2 ns at ff, so a run that gives up is run again at 1 ps
  by the trapezoidal rule.

- **The read deck had no operating point at tt with the differential strobe receiver.** Sparse
  gmin and source stepping failed with singular BSIM-CMG inner nodes in dly_line's unit loads (at
  other codes also in ck_split, the CTLE and tx_drv), though no net lacks a DC path. The KLU solver
  finds the operating point directly, in about 20 s; the lane runs that operating point first and
  starts the transient from it as initial conditions, with the sparse solver. A start from zero with
  the supplies ramped was tried and left the bias at 0.14 V instead of 0.42 V after 3.5 ns.
- **The stand-in lane's write run crawled at femtosecond steps.** The kit flip-flops that launch txd
  sat on a tck held at 0 in the stand-in, which reads no txd; the stand-in deck drives txd to 0.
- **The write run stepped at about 1 ps although its largest step was 2 ps.** ngspice cuts its step
  at every corner of a pulse or PWL source, and the three write clocks alone have about 100 corners
  a nanosecond; looser truncation control (trtol 20) changed nothing (3,643 against 3,733 time
  points in 4 ns). The clocks, the strobe and the lane's txd and DRAM data are now the same
  trapezoids written as expressions of time (B sources), which have no corners to cut at: 2,099 time
  points and 37% less CPU for the same 4 ns of write, with the pad's edges 0.3 to 0.65 ps from the
  pulse-source run. tests/test_sources.py holds the expressions equal to the pulse sources. A first
  version was 6 ps off: numparam writes `{edge * freq}` as `(a) * (b)` without outer brackets, so a
  division by it multiplied by the frequency. With the clocks' whole levels in B sources, KLU's
  operating point of the write deck diverged (source stepping scales independent sources alone);
  each leg's level at time 0 is now a dc source and the expression adds only the clock, zero at the
  operating point, which KLU then reaches in 4 s.
- **The test of an abandoned run stopped failing once the lane retried at 1 ps.** The test made
  ngspice abandon the deck by asking for a 1e-9 ps step; the retry set the step to 1 ps and the run
  went on to a training error instead, so CI failed on the test. The test now puts a stand-in ngspice
  on PATH that abandons every run, and requires both the retry's note and the failure.
- **With the shunts gone, KLU stopped the write deck with "out of memory" at its first step.** The
  lane took each deck's operating point from a separate KLU run and wrote it back as initial
  conditions on every node; without the 1 Gohm shunt and the raised gmin, KLU could not factor the
  initial transient solution with those conditions (the sparse solver could, and KLU without them
  reached the operating point itself by dynamic gmin stepping). Each deck's transient now finds its
  own operating point by KLU; the separate run is gone, and no transient reruns at 1 ps.

## Serialiser (cml_ckbuf, ck_div, sel_gen, mux_latch)
- **lvt pairs starved.** At about 37 uA a fin the tails sat at 0.13 V, the buffers swung 0.2 V and the
  divider never toggled. slvt pairs at 15 to 19 uA a fin fixed it.
- **tck stuck low.** A 16-fin lvt pmos with 0.3 V of gate drive could not beat its pull-down; a 32-fin
  slvt pmos and a half-unit pull-down fixed it.
- **Holding latch flipped at tt.** With 1.5 kohm select loads the selects swung 0.28 V, and the two
  off switches leaked past the hold pair. 2 kohm select loads fixed it.
- **Latches lost their hold at ss 110 C.** Hot lvt switches leaked (6 errors in 40). rvt switches in
  mux_latch and an rvt bottom pair in sel_gen fixed it.
- **txd from flip-flops on tck lost bits at tt and ss 110 C.** Eight kit DFFHQNx1 on tck through a
  BUFx4, each driving its txd pin through an INVx3, left 16 of 128 write bits wrong at tt and 20 at
  ss 110 C (no write eye there), every one in the slots of txd0 and txd1; ser8 alone with kit
  flip-flops straight from the tck pin lost 8 to 13 of 104. tck was ck_div's master: it rose about
  50 ps after the ck3p5 edge that opens `ss1`, the select of txd0 and txd1, and `ss1` closed about
  93 ps after the rise, so txd had to reach the pins within about 65 ps of it (tt; 60 ps at ss),
  while a flip-flop launches 72 to 150 ps after it. The -40 to +100 ps window of the datasheet had
  been measured on the former stacks and not again. The benches passed because their txd sources
  were timed from the bench's word boundary for tt's tck phase. Fix: tck is the master's inverse,
  rising after the ck3p5 edge that closes `sm1` (txd2/txd3), and txd4 to txd7 wait in kit DLLx1
  latches open while tck is low, so only txd0 to txd3 bound the window: ser8 takes a change from
  10 ps to 314 ps after the rise at every corner and crossing run, or wider (ser_window bench), and
  the word register launches 73 to 139 ps after it (ser bench). A phase of tck alone, with no
  latches, leaves a 130 ps window that the register's launch spread (about 55 to 150 ps over the
  corners) fills with under 15 ps to spare either side; the window had to grow.

## Operating points with the word register (ser, ser_window, lane write)
- **No operating point at ff 0 C.** With the word register's kit flip-flops in the write deck,
  ngspice found no operating point at ff 0 C by Newton, gmin stepping, source stepping or its
  transient operating point, with KLU or the sparse solver, with .ic or nodesets on the flip-flops'
  outputs or none, and with more stepping iterations (singular matrix at flip-flop, latch and
  converter inner nodes, then "timestep too small" at `iref`). The ser deck without any register
  changed from converging to failing at ff 0 C when four wire capacitors, open at dc, were added on
  the latched txd nets, and with KLU the same deck then failed at tt: the operating point was a
  matter of the matrix's order. Fix: the ser and ser_window decks start at power-up (`uic`: every
  node at 0 V but the register's slaves and the converters' cross-coupled inverters, the bias woken
  by the deck as before), and the lane's write deck runs the deck without the register from 0 V for
  10 ns with every source held at its first level, checks that nb_tx has settled (under 0.5 mV in
  the last ns; 6 ns left 0.65 mV at tt, 8 ns 1.26 mV at ss 110 C, as iref charges through the
  reference diode), and starts the write run from that run's last point. KLU takes no .ic on a node
  that only independent sources drive ("cannot create a new element", then "out of memory"), so
  those nodes are left to their sources.
- **The bias bench stopped at ff 0 C.** Its nb_tx load holds a ck_div; with the word clock from the
  master's inverse, the bench's transient at ff 0 C stopped at 2.28 ns, the enables' fall
  ("timestep too small" at vcml_rx; clean-clone CI of 2819fe5, SIGNOFF FAIL on bias_swing_tx and
  bias_swing_rx only). A 10 ps step cap, in place of 20 ps, runs it to its end with 320.5 and
  215.7 mV there, and 5 ps gave the same; at tt, ss 110 C, x3 and x4 the swings are those of the
  20 ps cap to 0.001 mV.

## Transmit back end (cml_latch, cml2cmos, tx_drv)
- **Latch never held.** The three-high stack put the tail in triode at 0.7 V and the slvt off-side
  clock device still conducted. Wider pairs, a hold pair twice the input pair, an rvt clock pair and
  8 ps clock edges fixed it.
- **Latch swing 0.25 V.** The tail holds about 6.7 units at its drain voltage; the load went from 750
  to 880 ohm.
- **Mirror-amplifier converter.** Its pmos diode pushed the input pair into triode, post never
  toggled and DCD was 17 ps. Source followers into inverter chains replaced it.
- **Followers of 4 fins.** The shifted level sat below the inverter threshold (DCD 55 ps); 16 fins
  fixed it.
- **DCD 3.2 ps at ss 0 C.** An lvt nmos in the first inverters drifted apart from the followers over
  corners; an slvt nmos tracks them, and DCD is 1.42 ps or less everywhere.
- **No hold margin at ss 110 C.** The post-tap flip-flop failed with d crossing at the clock; {4k*rs}
  in series with each latch data input gives it hold margin.

- **Main and post launched alike, held back by CI.** The post tap reached the driver 9.8 to 13.6 ps
  early, because ser8's final mux_latch has a clk-q 8 to 10 ps longer than the post flip-flop's slave
  and `d` went straight to the main converter. Main retimed by a cml_latch flip-flop equal to the
  post one (post a flip-flop of main, a master latch as the post slave's load), with cml2cmos's
  followers at 24 fins and its first-inverter nmos at 3 fins (duty-cycle distortion at most 1.62 ps
  at every corner and crossing, posttap bench) and tx_drv's `oeb` inverter at 16 fins (the txdrv
  bench then runs to its end at x5), gave a post skew of +0.78, +0.93 and +1.10 ps at tt, ss 110 C
  and ff 0 C (+2.07 ps at x3; ser bench, schematic) and a write eye of 109.9 mV and 0.594 UI at ss
  110 C (lane trained at its corner, write only, schematic). In the clean-clone CI of 06052e7 the
  lane's write deck at ff 0 C then found no operating point (singular at the post converter's first
  inverter, "Timestep too small" at `iref`); with the 16-fin followers, or without the `.ic` on the
  converters' cross-coupled inverters, that deck's operating point was found. The bias bench at ff
  0 C with rs = cs = 1.2 found none either, and with either change alone (the new followers, or the
  three latches added to `nb_tx`) it stopped at `iref` at ff 0 C, so that bench's operating point
  hangs on small changes. None of it is landed.

- **The txdrv bench at crossing x5.** It stopped with "timestep too small" at 2.93 ns at tt with vdd
  0.665 V and vddq 0.735 V. The deck drove its controls (`oe`, `odt_en`, `ffe0`, `ffe1`) at a fixed
  0.7 V, above that vdd; it drives them at the run's vdd now, and counts the pre-drivers' power at vdd
  (it took VDDQ). It stopped at the locked ss 110 C corner too (2.86 ns), at the ideal source that
  drives `main`'s or `post`'s inverter gates; gear integration ran that through but stopped at x2
  (ff 110 C at 0.665 V, rs = cs = 0.8) at 2.70 ns. Cause: the ideal source sat on the gates with no
  resistance. Fix: each source drives them through 100 ohm, less than the converter's own inverters
  give (about 0.1 ps with the gates). With the trapezoidal rule the bench now runs to its end at tt,
  ss and ff at both temperature ends, at tt and ss 110 C with doubled wire loads and at every
  crossing. Rows `txdrv_rise_x5` and `txdrv_fall_x5` keep the case.
- **The enable node `oeb` moves 0.2 to 0.3 V (open).** `oeb`, the inverse of `oe`, is a gate of every
  select gate and of each slice's two AOIs (46 devices, 129 fins), and the edges at those gates'
  outputs couple back into it. Held low by a 1-fin inverter, it moves from -0.26 to +0.25 V at tt,
  -0.21 to +0.23 V at ss 110 C, -0.32 to +0.27 V at ff 0 C and -0.25 to +0.23 V at x5 while the
  driver sends data (txdrv bench, schematic). A 16-fin inverter holds it between -32 and +36 mV at x5
  and the txdrv bench runs at every point with it, but in the clean-clone CI of e85521d the lane's
  read deck at ff 0 C found no operating point (dynamic and true gmin stepping and source stepping
  failed, the first singular node `xrx.xsumo.c7`); that deck, rerun outside CI with 4 and 8 fins,
  failed alike, and with 1 fin it reached its operating point. So the inverter stays at 1 fin; the
  read deck's operating point hangs on small changes in tx_drv, as the write deck's and the bias
  bench's did (Main and post launched alike, above).

## CTLE and Vref
- **Code 0 as a hard short** gave 6 dB of gain and saturated at the pad swing. 1.2 kohm in the code-0
  branch, with the MOS-gate capacitors switched off at code 0, keeps it flat.
- **Output pole near 45 GHz.** Code 2 peaked at 18 to 20 GHz; 4 fF on each output and 96-fin gate
  capacitors put the peak at 13 to 16 GHz.
- **Bench measures lost across AC plots.** Each figure is now formed in its own plot.
- **MOS-gate degeneration capacitors with drain and source on one node.** ngspice warned of a
  singular matrix at their inner nodes in every ctle run. Their value also followed the process: 90 fF
  at tt, about 65 fF near threshold at ss 110 C (boost_top_db 6.65 dB there) and 129 fF at ff 0 C.
  Each source now drives a {120f*cs} capacitor to a node of its own, a 4 x 32-fin switch joins the
  two nodes at codes 1 and 2, and 20 kohm to vss holds them at every code. Since the capacitors now
  spread with cs, 120 fF (not 90) keeps 7.8 dB at ff, where the zero is highest.
- **Tails in triode at ss 110 C with fast passives.** Fed by the bias cell (ctle bench, rs = cs = 0.8),
  each tail had 194 mV across it against a V_DSAT of 214 mV and carried 280 uA where six units
  give 336 uA. The bench's current into a reference device had hidden part of it. The tails mirrored
  nb at the unit's own density, so their V_DSAT followed the reference's gate drive, while the pad's
  common mode leaves the tails only 0.18 to 0.26 V. Each tail is now 36 fingers on a local
  6-finger diode, which a pmos mirror feeds with one unit: V_DSAT is 114 mV and the margin 71 mV
  there, and the top code's boost rose from 5.55 to 6.72 dB.
- **The first local mirror lost 18% of its current at ss 110 C.** Its 1-finger pmos diode sat
  0.48 V below vdd, leaving the unit nmos that feeds it 0.18 V, and the tails carried 4.3 units. A
  4-finger pmos diode keeps that drain above 0.34 V, and the tails now carry 5.5 to 6.6 units over
  corners and crossings.
- **The `--at rs` crossing stopped at signoff** once the bench current, the deck's only use of
  `{rs}`, gave way to the bias cell. The pad source is now the ODT ({60*rs}) in parallel with the
  DRAM's 40 ohm, which is what the pad sees, instead of a fixed 30 ohm.

## DFE summer and slicer
- **Resistors came out as 1 kohm.** Unescaped braces let xschem's default stand; values are now
  written `\{R*rs\}`.
- **4-fin tap pair starved the unit mirrors.** The tap pair is 8 fins.
- **No operating point at threshold code 0.** Series sign and magnitude switches left a floating node;
  one enable gate per bank fixed it.
- **Slicer remembered the last bit.** 2-fin precharge took over 60 ps; 6-fin output precharge fixed it.
- **Steps at codes 8, 16 and 24 looked non-monotonic at ss.** The bench read the summing node before it
  settled; with 200 ps a code every step is monotonic, and the range at ss needed the load raised to
  420 ohm.
- **Junctions made the staircase read non-monotonic again at ss 110 C with doubled wire loads.** With
  drain and source junctions on every device, a step of the upper tap bits settles to 0.2 mV in
  195 ps and to 0.04 mV in 245 ps, and at 100 ps a code the bench read -1.5 mV steps at codes 8,
  16 and 24 (28 monotonic steps of 31). At 250 ps a code every step is 1.27 mV or more at every
  point (dfe bench, schematic).
- **The dfe and slicer decks found no operating point at ss once the shunts were gone.** gmin and
  source stepping failed at rx_div's stack nodes (`ld_x`, `o4`), which only leakage holds while the
  divider's clocks are high. rst holds the divider in reset at time 0, so the decks now start it in
  its reset state by nodeset; every point of both benches reaches its operating point.
- **Slicer resolve at ss 110 C with doubled wires was 49.7 ps (row 45).** The NAND SR latch moved qb
  only after q, each 2-fin nand driving the 8-fin tap pair (27 ps after the StrongARM decided); the
  starved summer tail (gain 0.55 at the CTLE's common mode) added the rest. An output stage driving q
  and qb at once from the StrongARM outputs, with 1-fin keepers, gives 35.1 ps. The summer tail is
  still open.
- **dfe bench had no operating point at ss 0 C.** The nodeset on the static copy's clock-low slicers;
  removed.
- **Summer tail in triode at the CTLE's common mode.** At 0.486 V in, the lvt 4x4 pair left the
  14-unit tail at 77 mV and the gain at 0.55. An slvt 4x10 pair on a tail at a quarter of the
  reference's current density (40 fingers on a local mirror) gives 106 mV of margin and a gain of
  1.06 at ss 110 C with doubled wires.
- **A wider input pair loaded the CTLE.** slvt 4x16 on a tail mirrored straight from nb took the
  CTLE's flat code to -0.92 dB at ss 110 C (limit -1 dB); the low-density tail reaches the headroom
  with 4x10 and leaves -0.67 dB.
- **Tap range fell to 59.2 mV at ss 110 C with doubled wires** once the tail left triode and the
  summing node sat lower. Loads of 450 ohm (from 420) give 63.2 mV.
- **Benches clocked by ck_split had no operating point.** rx_div's divide loop has no DC solution
  with its clock high, a slicer on a zero input has only a metastable one, and ck_split's decoupling
  devices leave singular inner nodes. The benches hold rx_div in reset through the operating point,
  start the strobe high with a firm input on the evaluating slicers, and skip the plain Newton start.
- **A DC sweep of the tap code fell back to gmin stepping at every code**, far too slow on the whole
  slice; the tap staircase is read in the transient instead.
- **The dfe bench ran the whole slice for 3.2 ns, only for the tap staircase** (32 codes of 100 ps),
  where the loop's settling needs about 1 ns: 250 CPU-seconds a point, 18 points a run. A DC sweep of
  the code with the sparse solver or KLU, with the code's bits stepped or moved smoothly, still fell
  back to gmin stepping at most codes. The staircase now has a deck of its own (the CTLE and the two
  static copies, its two summers as in rx_path) and the slice runs 1.05 ns for the loop, with the
  top code's amplitude handed over by benches/dfe.py: 110 CPU-seconds a point at tt (six points),
  settling within 0.07 ps and tap range within 0.002 mV of the one-deck bench's.
- **The dfe and slicer benches spent a third of their time on operating points**, about 1,700
  iterations each of gmin stepping over 2,300 devices, twice a run. KLU reaches them in 400 to 560
  iterations; the slicer's resolve time moved by 0.004 ps and the dfe's figures not at all. KLU once
  ended a lane transient quietly short of its stop, so both decks print no figures unless the
  transient reached its stop.
- **A command bench's deck overrode the corner.** The dfe deck's own defaults (`.param vdd=0.7 ...
  cw=0.15f`) came after the header's in the deck that benches/dfe.py wrote, so the doubled-wire
  points gave the single-wire figures to the last digit. benches/spice.py drops a deck's defaults of
  every parameter that the header sets, with a unit test.
- **Tap cells in triode at ss 110 C with fast passives (rs = cs = 0.8), tap range 49 mV.** Each unit
  was a stack of two 1-fin devices on `nb`, at the reference's own overdrive (vdssat 0.19 V there).
  The 8-fin lvt tap pair needed 0.52 V of gate drive, which left its common source at 0.14 V, and a
  partial row's two 1-fin switches took 60 mV more: the worst unit sat 147 mV below its vdssat. A
  unit is now one 2-fin device on a local 20-fin diode (vdssat 0.12 V), the switches have 2 fins and
  the tap pair is slvt 4 x 3 on 550 ohm loads.
- **The summer's local mirror lost 18% of I_u at ss 110 C with rs 0.8.** Its 1-finger pmos diode
  pulled `pb` to 0.2 V, so the nmos that copies `nb` left saturation. Three fingers keep it 0.1 V
  above its vdssat.
- **A 16-fin slvt tap pair on 450 ohm loads slowed the slicer by 0.9 ps**, to 43.1 ps at ss 110 C with
  doubled wires (row 45 ps), since the slicer drives it. 550 ohm loads need less tap current for the
  same range, and a 12-fin pair costs 0.5 ps.
- **The dfe and slicer decks found no +-20 mV at the slicer input at ss 110 C with rs 0.8.** The
  summer's gain from the CTLE output was 0.79 there, and the search's +-26 mV at the pad reached
  about 20.2 mV. With 550 ohm loads the gain is 0.91 and the levels lie near +-22.7 mV of pad.
- **A tap-cell margin read on the loop's odd summer came out at -109 mV.** At dc the even data
  slicer's outputs both sat near 0.1 V, so the odd summer's tap pair was off. The margin is read in
  the staircase deck, on a copy whose feedback is held.
- **No operating point at 0 C once the bias cell fed the decks.** Gmin and source stepping failed
  ("trouble with node iref") in the dc search at tt and ss 0 C in the slicer deck and at ss 0 C in the
  dfe deck, and in the transient's own operating point at ss 0 C, where the even pad sat at its
  searched level. The same points converged with a 1-finger pmos mirror, or with 1-fin switches in
  the old summer, so the failure lay in the solver's path and not in a missing DC path. Nodesets on
  each summer's `pb`, `nbl` and `nbt` bring the dc search through at the locked corners and the six
  crossings. The transient's operating point at ss 0 C converged once the pads' waveforms started at
  the search's first point and moved to their levels in the first 50 ps, although the operating
  point itself is solved at the sources' dc values: the fix is empirical, and the 0 C points remain
  fragile.

## Strobe path (strobe_rx, dly_line, ck_split)
- **No DC operating point.** A self-biased receiver input ahead of a long chain; a cross-coupled pair
  was removed and a 10 Mohm pull-down added.
- **Receiver duty 56%.** The source started at its low level and the trip point sat low; the source
  starts at the common mode and the sizing is P:N 3:2, giving 50.0%.
- **3.75 ps step at 63/64.** Small groups sat on few nodes; every group now has fingers on every node.
- **Delay fell at the top codes.** Nodes stopped reaching the rail; 20 stages of 6-fin drivers
  replaced 16 of 4 fins.
- **Trim had no effect, then went non-monotonic.** The load moved to a weak stage, and each control
  net got a decoupler and a sized buffer.
- **One CML stage in the differential receiver moved the edge 0.51 ps for a 20 mV common-mode step
  at ss 0 C.** With the pins at VDDQ/2 its tail sat at 0.125 V, near triode, so the tail current
  followed the common mode. A second CML stage with a saturated tail, and 1 kohm first-stage loads
  so the second stage switches hard, gives 0.27 ps at worst.
- **Strobe edges moved 1.5 ps with no step applied.** The channel ladder's slow tail shifts the
  strobe's mean for about 4 ns after the source starts; the strobe bench measures from 4 ns.
- **Receiver duty 51.2% at ff 110 C.** The outputs crossed away from vdd/2 as the output inverters'
  rise and fall moved over corners; 4:4 output inverters and 2-fin cross-coupling give 49.3 to 50.8%.
- **The dly bench through the channel ladders had no operating point at ff 0 C.** With the ladders
  and real loads, gmin stepping, source stepping and the transient's own operating point all failed,
  though each part converged alone. The bench starts unpowered and ramps vdd and the bias in 100 ps.
- **The dly bench stopped with "timestep too small" at random nodes.** The stand-in's inner nets and
  unused slicer outputs had only the kit's 1 mohm resistances; every bench net now carries {cw*cs}.
- **Code 0 was timed while the strobe was still drifting.** The channel's slow tail moves the edges
  for about 4 ns after the source starts; timing starts at 3.85 ns.
- **Four whole slicers as the clocks' loads tripled the dly bench's run time** (about 40 minutes a
  point). Each slicer's five clocked devices, their drains swinging as in a decision, stand in for it,
  as deser4's input buffers stand in for deser4; a point takes about 12 CPU-minutes at a 2 ps step.
- **The dly bench stopped with "timestep too small" at ff 0 C** at a 2 ps step (2.9 ns into the run at
  cw 0.15 fF, at the first line node; 44 ns at 0.30 fF, at the bias node), and the same with gmin or
  gear integration. The step is held at 1 ps, which doubles the run time.
- **At a 1 ps step the dly bench cost 25 to 40 CPU-minutes a point**, twelve points a run, against
  CI's 200 CPU-minutes in all. Larger steps end in "timestep too small" at 2.5 to 9 ns (3, 4, 5 and
  10 ps, with or without an operating point, by either rule, with tighter or looser truncation
  control), and looser tolerances saved 10%: BSIM-CMG costs about 10 us a device evaluation here
  (200 devices, 16,000 iterations, 33 s), so the cost is devices times iterations. The bench is now
  benches/dly.py: the deck at 2 ps, and once more at 1 ps where ngspice gives that up (it does at
  ff 0 C); the line is loaded by ck_split's front (the 20 devices that drive its nets ahead of the
  swap latches, taken from ck_split's netlist) and timed at its output, since ck_split's delay is
  the same at every code and its latches, trim and clock loads were half the devices of the deck.
- **Every code was held five strobe periods (715 ps)** so that, at ss 110 C with doubled wires, the
  top codes still had one whole edge through the line; most codes need far less. The deck now sets
  each code as soon as the edge timed at the code before has left the line: its control section
  pauses the transient (`stop when`, `resume`) and alters seven dc code sources, each through
  1 kohm into 9 fF. Each code is timed over one edge, against one to three before; the delays agree
  with the five-period bench's to 0.02 to 0.05 ps (standard deviation over the 128 codes, each of
  the twelve CI points).
- **Codes 64 and 96 came out 0.4 and 0.55 ps early at ss 110 C with doubled wires** in the first
  self-timed run, edges 145 and 102 ps after the code was set: the control nets of bits 3 to 6 carry
  8 to 64 times the gate load of bit 0 behind drivers scaled by the same factor, and settle for
  longer than 100 ps. Codes at which bit 3 or a higher bit changes (every eighth) now settle 400 ps;
  the others, which agreed to 0.08 ps, keep 100 ps.
- **Some self-timed runs printed no figures**: the deck predicted the timed edge from the strobe's
  phase as the first rise 5 ps or more after the code had settled, but measured the first rise after
  the settling time itself, and where a rise fell within those 5 ps the two differed. The rise is now
  looked for from 20 ps before its predicted time and must lie within 5 ps of it.
- **Larger steps and other solver settings did not hold at ff 0 C** (tried again for CI time): with
  KLU the dly deck took 31% less time at a 3 ps step at tt and ss, but at ff 0 C 3 ps ended in
  "timestep too small" at 0.69 ns with KLU or the sparse solver, with itl4=40, gmin=1e-10, lower pivot
  thresholds, gear integration or xmu=0.4, and 4 and 5 ps failed sooner; ngspice warned of a singular
  matrix at inner drain nodes of dly_line's unit loads each time. The 2 ps deck gives up at 3.19 ns
  at ff 0 C whatever the solver, just as the last line node l20 settles at 0 V, where its unit loads
  have gate, drain and source at 0 V (code 0); nothing else moves there. 1.5 ps held there; the lane's ff read at 1.5 ps with gear and
  KLU gave up at 9.0 ns. Looser reltol, abstol and vntol saved 1 to 4%. The decks keep 2 ps with the
  1 ps rerun; KLU (7% less time in the dly deck, about 15% less a Newton iteration in the read deck)
  and `.save` of the measured vectors alone (4%) are taken. The ff read rerun at 1 ps by the
  trapezoidal rule with KLU took 23.6 CPU-minutes and gave the sparse solver's figures to six digits
  (0 errors in 144 bits, 0.494338 pJ/bit).
- **The ff 0 C give-up is not the solver's, the bias node's or a model option's** (tried again for CI
  time, on the dly deck at ff 0 C, 2 ps, cut to 3.4 to 12 ns). It gives up at 3.185 ns, the step in
  which l20 falls through 0 V (+0.11 mV to -1.66 mV) with its unit loads' gates at -7 mV, and the
  step collapses to 2.5e-24 s, which no capacitance allows unless a device evaluation fails. The same
  with pivrel 0.1 or 0.9 under KLU or the sparse solver, trtol 7 or 1, 20 or 100 fF on the bench's
  bias node nb (ngspice names nb, dly0 or dqsp as the trouble node, never a device node), the kit's
  model with gidlmod 0 or igcmod/igbmod 0 (diagnostic copies only), and at 1 C. A 2.1 ps step gives
  up at 0.76 ns, 1.9 ps ran to 3.4 ns. With the unit loads turned over (gate on the line, channel on
  ct, a numerical trial with the code's sense inverted) it gives up at 0.14 ns, naming the group
  decoupling device Nk6, another device with drain and source on one node. One unit load or the line
  alone, crossing 0 V the same way in a small deck, ran through. At tt 0 C a 3 ps step gives up at
  11.3 ns (unit load Nu5_3); 3 ps is not taken.
- **Shorted-channel loads left the strobe decks singular.** dly_line's unit loads were nmos devices
  with drain and source on their line node and the gate on the group's control net, and each
  control net's decoupler had drain, source and body on vss. Such devices leave BSIM-CMG's inner
  nodes singular: at ff 0 C there was no operating point without a 1 Gohm shunt (singular at Nu6_3's
  inner nodes), and the dly deck gave up its 2 ps step where l20 crossed 0 V. Each load is now a cell: a 4-fin switch from the line node onto a
  {0.24f*cs} capacitor, whose inner net a 1-fin pull-down holds at vss while the group is off, and the
  decouplers are capacitors. Group k is 2^k identical cells, because every inner net carries its own
  wire load and junctions, which with one inner net per group and node would come with every group
  whatever its weight (a sizing deck with fewer, larger cells stepped -0.84 ps at the 63/64 carry at
  ss 110 C). The capacitors and wires scale with cs, so the range at ss 110 C is 2.3 times that at
  ff 0 C; on 16 nodes of the 20-stage line the dly bench lost the edges above code 113 there, and the
  line now has 32 stages, each node loaded. Neither deck carries rshunt, and the dly deck keeps its
  2 ps step at every point.
- **ck_split's trim and balance loads had drain and source on one node.** The trim bits were MOS
  gates whose channel sat on `zo`, the balance a 64-finger one on `ze`, and the decouplers MOS gates
  with drain, source and body on vss. Their inner nodes left the operating point singular (cksplit
  named `nto1#di` at tt and `nk2#di` at ff 0 C), they stopped 2 ps transients, and the 64-finger
  load let a first Newton step settle on a false point drawing 10^7 A from vdd. Each bit is now an
  nmos switch from `zo` onto an ideal capacitor, with a 1-fin pull-down on the bit's complement, so
  every node has a DC path at every code; the balance is the same switch and capacitor held on, and the decouplers are ideal
  capacitors. With 0.15 fF of wire load on each new node a unit step needed about one wire load on
  the 2-fin stage, so the `zo` and `ze` stages are now 4 fins. The ideal capacitors do not track the
  process as MOS gates did: the range is 6.4 ps at ff 0 C and 16 ps at ss 110 C (cksplit, schematic),
  and the 8 ps range at ff is open.

- **Two units a cell in every group broke the line's steps.** To halve the devices that the line
  costs every simulation, the cells of groups 1 to 6 were merged two to a cell (an 8-fin switch onto
  0.48 fF, a 2-fin pull-down and a second wire load on the inner net), with group 5 and the lower
  groups moved so that each merged cell sat on one node of a pair. The dly bench (schematic, all
  twelve points) then gave steps up to 4.39 ps at ss 110 C and 5.09 ps with doubled wire loads, at
  codes 4 mod 8, because group 1's one cell sat on a falling node and weighed 0.75 of a unit at tt;
  with group 1 back as two unit cells, a step at code 24 came out -0.27 ps at ss 110 C with doubled
  wires. A node's delay is not linear in its load and its neighbours' loads, and the merge had moved
  units off the pairs of nodes that each group used to load together, so 63 units and 64 no longer
  added up alike; the range at ff 0 C with doubled wires also fell to 121.8 ps. Merging only group
  6, whose two units share a node already (286 devices), left every node's load in place, but its
  cells weighed about 4% less than two unit cells (less junction perimeter under one 8-fin switch
  than under two 4-fin ones), so the carry into code 64 stepped -1.4 ps at ff 0 C to -2.7 ps at ss
  110 C and no point was monotonic (dly bench, schematic, all twelve points). The line keeps its 127
  unit cells; a merged cell would need its capacitor raised by that share and checked at every point.

- **The model's strobe delay deck lost its edge at ss 110 C, code 127, with the switched-capacitor
  line.** The deck sent one strobe pulse after a parked strobe and timed clk_e on it. The first
  pulses after a long rest come through the new line narrower than the running clock's (the cells'
  capacitors start fully charged or empty), and at ss 110 C with code 127 the first pulse died by
  l32, so the lane's training stopped. The deck now runs the strobe as a 7 GHz clock and times its
  fifth rise, followed through every fourth line node to clk_e; at tt the delays agree with the
  single-pulse deck's within 1.4 ps, and at ss 110 C the range is 238 ps (model block deck,
  schematic), as the dly bench gives. A read burst's preamble covers the first pulses.
- **The strobe bench found no operating point at ff 0 C with the bias cell.** The sparse solver's
  Newton iterations ended in NaN on every node, and gmin and source stepping failed. The bias cell
  alone, and the old bench with its bench current, converge there. The deck now uses KLU, which
  reaches the operating point with nb at 0.425 V, as the bias bench has it. At tt every figure is the
  same with either solver.

## Receive dividers, deserialisers and bias
- **TSPC deserialiser flops floated with the strobe parked**, so the operating point failed; static
  transmission-gate flip-flops replaced them.
- **Bias replica pmos too weak** (replica node 3.4% low at ss); three times wider fixed it.
- **Dummy pair of 4 fingers for 6 units of current** gave a swing 13.8% low at ss; sized as its tail.
- **Wake took 14.7 ns.** A 10 uA amplifier tail slewed into 200 fF; 20 uA and 100 fF fixed it.
- **rck starts high**, so the bench read the word at the wrong edge; the bench reads falling edge n+1.
- **The deser bench counted captured lows as errors at ss 0 C and at vdd 0.665 V with vddq 0.735 V**
  (58 and 40 of 96). It told a measure that found nothing (left at -1 V) from a captured level by
  testing for at least 0 V, and a captured low sat about 55 uV below 0 V. It now tests for more than
  -0.5 V; both crossings count 0 errors (docs/crossed_corners.md).
- **The deser bench found no operating point at ff 0 C without a 1 Gohm shunt and a gmin of 1e-10.**
  With deser4 and rx_div alone the operating point converges; with the kit's capture flops added,
  gmin and source stepping fail, singular at the flops' inner nodes (`n_qn_1`) and at a deser4 stack
  node. A flop's storage loop has no unique dc solution, so the bench now starts unpowered and the
  supplies ramp over 100 ps before reset is released at 600 ps (as the dly bench does). At ff 0 C it
  counts 0 errors in 96 bits (deser bench, schematic).

## Channels
- **First branch fit 45% off at its band edge**, with an infinite resistor; corners spaced by 3 and
  zero-weight branches dropped fixed it.
- **10 ps via stub** put the notch at 21.9 GHz and 20.9 dB at 14 GHz; a 7 ps stub moved it to 31.5 GHz.

## Logic
- **Even and odd edges pulled together in centring.** The reference checker reseeds after a bad word,
  so one slicer's errors raised the other's count, and trim saw about a third of the skew. Each half
  of the interleave is itself a PRBS7, so each is checked on its own.
- **Training words flagged valid at rdata.** Gap words still in the read FIFO, and one stale word at
  the start of the next burst, raised rd_valid. A burst is now the user's only if it starts outside
  training and gaps.
- **The first word of each burst was rx_gear's reset contents.** The gear writes only once its window
  is full.
- **A slip change added or dropped a word.** slip[3] chose the writing cycle, so the word search
  overflowed the read FIFO. The gear writes at a fixed cycle from a four-byte window, and the slip
  only selects bits.
- **Reads resumed between a range move and its word check.** The check now runs in the same gap, and
  reads are held until it passes.
- **An eye-scan result went to a superseded point.** The point is latched at the start, and a result
  is kept only if SCAN_ADDR still holds that point.
- **The phase-search watchdog was shorter than its own retries** (8 steps x 3 tries x 4096 cycles
  against 32768). PHASE and TRIM time out at 131072 cycles.
- **Threshold codes in the wrong format.** The engines counted offset binary, but the slicer DAC takes
  sign and magnitude; core converts at its outputs.
- **The trained tap stayed on during a retrain's calibration.** It is held at 0 while cal_en is high.
- **The read FIFO sat about one word from full.** The reader started at four words seen, six or seven
  stored; it starts at two seen, about four stored.
- **A 28-level path** from the sequencer state through the slip multiplexer into the LMS tap update
  was cut by registering the slip, exchange, mask, the LMS inputs, votes, block sums and meter counts.
- **LMS and centring never converged**, found by the logic bench on the model. The "moved by more than
  one code" test added one to the code in its own width, so a level at 62 or 63 always counted as
  moved and every CTLE code ran all eight rounds. The comparison is one bit wider; training takes
  76,000 to 98,000 wclk cycles instead of 206,000.
- **Every user read came out two bits off after training**, found by the logic bench. A swap toggle
  inside a burst moves that burst's word boundary by one bit, and word lock ran in the training read
  after the phase search had set and cleared swap. The sequencer now ends the read (state REGRANT),
  and word lock runs on a new read; the same follows a range move.

## Real-number model
- **A slicer always decided 1.** A module's random state passed as an inout argument of a package
  function read back as zero under Verilator 5.046; each module advances its own state.
- **Three of four deserialised bits were 0.** A delayed non-blocking assignment inside a loop kept only
  the last bit under Verilator 5.046; the word is built first and assigned once.
- **Write eye 11% too large.** The periodic eye sum left out bits launched after the one judged.
- **tck period assertion failed (571 against 571.43 ps).** Verilator rounded every delay to 1 ps; every
  module carries timeunit 1ps and timeprecision 1fs, and every clock is scheduled from absolute time.
- **A clock-order assertion fired after a 127 to 0 jump of dly.** Pulses of the old delay were still in
  flight; the code moves one step at a time, as centring does.
- **The ck_split latch started swapped** in the model's block decks, with its state as a nodeset; it
  is an initial condition, as in the dly bench.
- **Slicer thresholds were read too early** at ss 0 C (code 32 at -7.9 mV and code 31 at -150 mV);
  the evaluating phase lasts 300 ps, giving about 0.2 mV of offset and a symmetric DAC.
- **The strobe line's delay grows 30 ps from 0 to 110 C at tt (0.43 UI)**, so codes held over the
  ramp would leave the eye; the model's read run recentres in 16 segments over the ramp.
- **The model's resolve deck ended before a 5 mV decision** at ss 110 C with doubled wire loads: the
  last timed edge came at 689 ps and the run stopped at 730 ps, before q fell. The run lasts 780 ps.
- **The model put the read clock about 25 ps late on the transistors' eye.** Trained on the model at tt,
  the logic chose strobe delay 61, while the transistors' eye at the slicer input (lane, tt, code 40)
  centred 11 ps ahead of clk_e, about nine codes below 40. The model took
  the read path's delay from the pad to the slicer beyond the CTLE's poles as an assumed 20 ps. A
  peaking CTLE crosses ahead of its input, and the slicer takes a new level on a clock rise 4.4 ps
  before the pad crosses vref (tt 25 C). The `rx_timing` block deck now measures that delay against
  the model's own CTLE (1.8 ps at tt), and the logic trains to 38.

- **The CTLE on a local tail mirror left the dfe and slicer decks without an operating point at 0
  C.** With the CTLE's tails moved to a local low-density mirror, the clean-clone CI run of 36b3f8f
  lost dfe_tap_settle and slicer_resolve at tt 0 C, 1x and 2x wire loads ('Transient op failed'),
  while the ctle bench met every row. With the summers' own local chains started by nodesets the tt
  0 C points converged, but the slicer deck still failed at ss 0 C, singular first at ck_split's and
  the slicers' latch nodes after gmin stepping through the mirrors' diode nodes. Fix: the decks also
  start each CTLE's `pb` and `nbl` and the bias cell's `nb_rx` near their levels, as they do the
  summers' chains.

## Bias swing loop and transmit headroom
- **The swing loop's amplifier stuck at ss 110 C (first cut).** The lvt pmos mirror (l = 100 nm)
  needed 0.48 V of source-gate voltage, which left the input pair's drains 35 mV above their tail,
  in triode. `nb_tx` stopped at 0.37 V and the replica swung 0.18 V against 0.285 V. Fix: a 64-fin
  slvt mirror with l = 80 nm.
- **The loop held the swing only to 5% at ss 110 C with fast passives.** The amplifier compared the
  replica's drain, at the CML low level near 0.4 V, so its input pair's tail sat near 0.15 V and its
  output devices ran at the edge of saturation, the nmos at tt and the pmos at ss (gain about 14).
  Fix: the amplifier reads a tap two thirds down the replica load (vdd - 0.2 V x vdd / 0.7 V) against
  the same point of the divider, which puts its inputs near 0.5 V.
- **The divider's switch moved the target by 1%.** A 6-fin switch at the divider's foot dropped
  6 mV. Fix: a 32-fin switch and a 280 kohm divider.
- **A disabled side drew 75 uA.** With the divider cut at its foot, both amplifier inputs rose to
  vdd when the side was off, and current ran from the mirror gate's pull-up through both input devices
  into `nb` against its pull-down. Fix: the divider is cut at the top, so the inputs fall to 0.
- **A disabled side leaked 1.5 uA at ss 110 C.** The slvt mirror, with its gate at the supply,
  leaked into `nb`'s pull-down. Fix: an lvt header on the mirror's sources, off with the side.
- **The receive replica's unit left saturation at ss 110 C with fast passives.** With the summer's
  own pair density (2 fingers a unit) the unit's drain sat 11 mV under vdssat, and `nb_rx` rose to
  hold the swing, which would give every saturated receive tail more than I_u. Fix: 8 fingers of
  pair in the replica.
- **sel_gen's tail could not be saturated with a 0.4 V swing.** Its top pair's drains sit at the
  output low level, and at ss 110 C with fast passives vdd - 0.38 V is below the node that the tail
  needs above it. Fix: a 0.3 V swing (1.5 kohm), with the latches' selects slvt, so that the on
  select's tail node is about 0.3 V and an off select's gate, 0.3 V lower, has no drive above it.
- **rvt selects and clock pairs starved every three-high tail.** With the tail node at vdd less an
  rvt gate-source voltage, a mux_latch tail sat 80 mV under vdssat at ss 110 C with fast passives
  (`ser`). Fix: slvt selects and clock pairs at 4 fingers a unit and slvt pairs at 3 fingers a unit
  in mux_latch, sel_gen, cml_latch and ck_div, as in the bias replica, and 2 fingers a unit in the
  clock buffers' pairs.
- **The ser bench found no operating point with the bias running.** With `tx_en` at the supply,
  gmin stepping, source stepping and the transient operating point all ended in NaN; with an ideal
  bias, or without the converters on `dp`, the same deck converged. The cause was not found. The bench
  now raises `tx_en` at the start, from an operating point with every tail off that is found
  directly, and compares bits from 4 ns on, after the bias has woken.
- **The bias bench had no operating point at 0 C.** It started with both sides off; with every
  receive tail off, the ctle's and the summers' inner nodes are held only by leakage, and at ss 0 C
  and ff 0 C gmin stepping, source stepping and the transient operating point all failed. Fix: the
  bench starts with both sides awake, turns them off at 2 ns and wakes them again. Its gate-load
  stand-ins also had drain and source on one node; their drains are now on a bench source.
- **Every deck with a control block ran its transient twice.** In batch mode ngspice runs the
  analysis again after the control block unless the block ends with `quit`. The ser, posttap and
  bias decks end with it now.
- **The lane's write deck found no operating point with the new stacks.** On a copy of the tt
  write deck, cut to 30 ps, gmin stepping, source stepping and the transient operating point all
  failed. In the operating point that the old stacks reach, the held latches (`dp/dn`, `ap/an`,
  `bp/bn`, `q2`, `q4` and the post-tap latches) sit at their metastable points, and the wider pairs'
  higher loop gain leaves Newton no way through. Fix: the write deck raises `tx_en` 20 ps into the
  run, as the logic does ahead of a burst and as the ser bench does, and releases `ser_rst` 4.5 ns
  later, once the bias has woken (4.48 ns at ss 110 C, bias bench). The operating point is then found
  directly, and the write direction carried every bit at tt with both wire loads.

- **The summer's tail did not follow the bias's unit current at x3 and x4.** With the swing loop
  holding the replica, a `dfe_sum` on a `ctle` swung 177.0 mV at x3 and 227.9 mV at x4 against 200.9
  at tt (bias bench): its tail carried 6.77, 7.19 and 7.65 I_u there. The tail sat up to 0.13 V
  below its 16-fin diode's drain, and the 20 nm pmos mirror's output followed its drain voltage.
  Tried (branch i15-rxswing): a diode whose drain follows the tail node through a branch on the input
  pair's current density, and a 60 nm pmos mirror. The swing then held within 10% at tt, ss, ff and
  all six crossings, but the dfe and slicer decks found their operating point at tt 0 C only with a
  nodeset on the new node, and at ss 0 C only with that nodeset at 0.25 x vdd (0.15, 0.2, 0.3 and
  0.35 x vdd, and none, all failed gmin and source stepping). Open: those decks need an operating
  point that does not hang on one start value before the summer can change.

- **Scaling the vref_dac stand-in by rs cost the slicer deck its operating point at ss 0 C.** The
  dfe, slicer and bias decks stand in for the DAC's output with 6 kohm from 0.7 x vddq. Written as
  {6k*rs}, so that signoff would take an rs crossing for the slicer deck, it is 7.2 kohm at ss, and
  the slicer deck's operating point at ss 0 C then failed gmin and source stepping at both wire
  loads, as with the unchanged deck before the CTLEs' mirrors had their start. Back at 6 kohm the
  same points converge (38.3 ps with doubled wires). The deck's operating point hangs on small
  changes, which is the same open item as the summer's new branch above.

- **The txdrv bench stops at crossing x5 (mended).** At tt with vdd 0.665 V and vddq 0.735 V the
  transient ended with "Timestep too small" at 2.93 ns, on the ideal source that drives the post
  input's inverter (`epp`), after the resistance and edge figures were printed. This note first said
  that neither the deck nor tx_drv had changed since the first crossed run, where x5 ran through;
  that run came before the junction areas, and without them the deck runs to its end. The cause and
  the fix are under Transmit back end (The txdrv bench at crossing x5).
- **make crossed lost its base run for benches with a row at its own rs and cs.** signoff's tt run
  of ctle, bias and ser then made more than one run folder, and the tool refused the base. Fix: the
  tool takes the run without rs and cs. For ser, whose only row is at x3, signoff makes no plain tt
  run at all, so its crossings come from the pass before that row.
  In the third run the txdrv bench, whose only row is at x5, made no plain tt run either. Fix: the
  tool pins the base run to tt with `--at` on temperature, wire load, vdd, vddq, rs and cs, which
  overrides every row's own point, and drops a setting that signoff refuses because the deck never
  reads it (rs and cs for txdrv); ser and txdrv then have their tt base.

- **References of several units and a two-stage swing amplifier (not landed).** The replica tail of
  each side was built of 16 units at the tails' density (stack and load scaled), with a first stage
  of a 32-fin slvt pair and lvt mirror at 40 nm and a second stage of one 16-fin sram-flavour nmos on
  `nb` into {4k*rs}, compensated by {300f*cs} in series with {1.5k*rs}. At tt, ss 110 C and x3 every
  bias device's 3 sigma offset moved the transmit swing by at most 2.5% (279.5 to 284.1 mV at x3),
  the loop error was under 0.8% at every point run, the amplifier's devices had 70 mV of drain room
  or more and the phase margin was 82 degrees or more (bias bench, schematic). Not landed, because
  the bias bench's transient stopped at the transmit wake at ff 0 C ("Timestep too small" at
  `iref`), several offset cases at x4 found no operating point, `nb` overshot by 4 to 12% at the
  enable, and each side drew 0.48 to 0.72 mW. With the first stage held at vdd while off the
  overshoot went, but `nb` woke in 11 to 12 ns, after the ser deck's first compared bit at x3.
- **A summer tail chain at matched drain voltages (not landed).** `dfe_sum`'s local chain was
  rebuilt as a 12-unit reference on `nb`, a cascoded 80 nm pmos mirror whose cascodes sit at 0.25 vdd
  from a divider, and a 60 nm tail whose 30-finger reference has its drain held at the tail node by a
  copy of the input pair; the ctle's reference became three units (four stopped the bias bench's
  transient at ff 0 C). The tail held 7.10 to 7.33 I_u at every corner and crossing, the receive
  swing was 188.9 mV at x3 and 213.4 mV at x4 (-5.3% and +7.0% of tt) and every 3 sigma reference
  offset kept it within 185.3 to 192.5 mV at x3 and 206.6 to 220.4 mV at x4 (bias bench,
  schematic), with the dfe rows met at tt, ss, ff and x3. Not landed, because the dfe loop deck and
  the slicer deck then found no operating point at ss 0 C; without their start values for the
  summers and ctles ss 0 C converged and tt 0 C did not. This follows the earlier summer whose tail
  diode's drain followed the tail node, which converged at ss 0 C only from one start value.
- **The dfe and slicer decks' starts with that summer (not landed).** Every start that converged
  reached the same levels, so the summer's chain has one state. Two of the decks' starts failed
  instead: a fixed nodeset of 0.43 V on `nb`, which runs from 0.38 V (x4) to 0.51 V (x3), and a dc
  search that began with the odd pad 26 mV below vref. With no `nb` nodeset, the search in two halves
  from vref and the even pad's dc value at the search's first point, both decks found their
  operating point and met every row at tt, ss and ff at both temperature ends, with both wire loads,
  and at x3 and x4 (tap range 85.8 to 101.7 mV, settle at most 56.5 ps, slicer at most 42.7 ps;
  schematic). But at ss 0 C they converged only from the summers' and ctles' nodesets exactly: at
  0.7, 0.85, 1.15 and 1.3 times those values they did not, and the singular nodes sat in `rx_div`,
  `ck_split`, `deser4` and the slicers rather than in the summer.

## Bench run time (dfe, slicer, bias)
- **The bias bench spent 230 CPU-seconds a point on a static deck.** `.tran 2p 35n` caps every
  step at 2 ps, so the transient took 17,526 points at tt, although nothing in the deck moves
  faster than the enables. Fix: steps up to 20 ps (1,779 points). With 50 ps the transient stopped
  at the transmit wake at tt ('Timestep too small', node iref, 13.0 ns) once the real transmit
  blocks were in the deck, so the cap was 20 ps, with which every point of the bench ran until
  ck_div's word clock came from the master's inverse; it is now 10 ps (Operating points with the
  word register).
- **The bias bench's gate loads sat on a bench source, and the receive one was four times too
  large.** 160 and 100 unit fingers with their drains on a 0.3 V source stood for the other tails on
  `nb_tx` and `nb_rx`. Since the CTLE's and the summers' tails moved onto local mirrors, the read
  path puts only 23 fingers on `nb_rx` (one in the ctle, one in each summer, 20 in `strobe_rx`).
  Fix: the real blocks, each on its own stack: the rest of ser8, the post-tap stage and
  `strobe_rx`. The swings and the unit current stay within 0.001 mV and 0.001 uA at tt, ss 110 C
  and ff 0 C; the receive wake is 0.11 to 0.16 ns shorter and the transmit wake 55 to 82 ps longer
  (4.56 ns at ss 110 C).
- **The dfe and slicer transients sat at their step caps.** The staircase took 4,160 points for
  8 ns at a 2 ps cap, the loop 633 for 1.05 ns at 2 ps and the slicer 1,056 for 0.95 ns at 1 ps,
  with 2.5 to 3.6 Newton iterations a point. Fix: caps of 10, 3 and 2 ps. A 25 ps cap on the
  staircase moved its smallest step by 0.12 mV (5% of it), and a 4 ps cap on the loop moved the
  settling by 0.52 ps at ff 0 C (0.73% of its row), where 3 ps moves it by 0.06 ps.

## Bench run time (training's block decks)
- **Each strobe code run found its operating point by gmin stepping from zero.** With
  `.option noopiter` every run of a code took about 460 iterations (11 CPU-seconds of the 54 that a
  code takes at tt 25 C) to reach its operating point. Plain Newton from zero met a singular matrix
  at ck_split's `gcm` between two off pmos devices, source stepping failed, and a gmin factor of 100
  or 1,000 saved only 3 to 27% of the iterations. Fix: deck `strobe_op` runs the code decks' circuit
  at code 64 to its operating point by gmin stepping, once a temperature, and the three code decks
  take that point as nodesets on every net that no initial condition holds. Plain Newton then
  reaches each code's own point in 34 to 50 iterations (0.7 to 1.3 s), within 0.15 mV of the point
  that gmin stepping finds, and no run falls back to gmin stepping at any of the eight points
  checked. The decks' own nodesets on the slicer outputs (rail to rail) lie far from the operating
  point, where both even outputs sit near 0.09 V with clk_e high. Kept in place of the point's
  values, they left Newton with a singular matrix at `xdeso.r1`, so the point's nodesets come last
  and replace them. With the former and the new decks run side by side at tt 25 C (cpuref 27.1 s
  beside them), the three code decks took 457 CPU-seconds against 523, and `strobe_op` took 12, so
  a point costs about 53 CPU-seconds less. Every `dly_code` figure at tt 0, 25 and 110 C, ss 0 and
  110 C, ff 0 and 110 C and tt with doubled wires came out as printed before, except codes 0 and 64
  at ff 0 C, each 0.001 ps earlier.
- **A 2 ps step in the strobe duty deck changed the trained codes.** At a 2 ps cap the duty deck took
  134 to 156 CPU-seconds at tt 25 C, ss 110 C, ff 0 C and tt with doubled wires, against 202 at
  1 ps at tt 25 C, with the duties within 0.00034 and clk_o's spacing within 0.12 ps. That moved
  `trim_skew0_ps` by 2% of its value at tt (-5.97 to -5.85 ps). The logic, trained on the model
  with only these figures changed, ended with thr_eo 56 instead of 57 at ss 110 C, and with tap 13,
  dly 55 and trim 5 instead of 10, 56 and 4 at tt with doubled wires, while the CI figures
  reproduced CI's codes exactly. The duty deck stays at 1 ps.

## Lane decks (strobe pads, capture loads, run length)
- **The stand-in read deck had no operating point with the capture flip-flops.** With a
  DFFHQNx1_ASAP7_75t_R on each of the stand-in rx_path's bridge outputs and rck, gmin stepping,
  source stepping and the transient operating point all failed at tt, while the transistor read
  deck with the same loads reached its operating point at all 18 codes of `lane_op`. The cause
  was not found. The stand-ins' outputs are ideal sources that no load changes, so the stand-in
  deck keeps the strobe pads and leaves the flip-flops out.
- **Shorter lane decks moved the eyes.** At tt with the codes trained at tt, 8 write settle bits
  instead of 16 lowered the write eye from 128.35 to 127.58 mV and 0.625 to 0.609 UI, because the
  clock pattern's low-frequency tail through the 9 dB channel still reached the first compared
  bits (3.8 mV). Ending the read run 4 UI past the compared bits raised the read eye from 222.4 to
  226.0 mV, since the inner height is taken over fewer patterns. A 3 ps step cap lowered both eyes
  further. Each moved a figure by more than 1% of its limit (model agreement rows included), so
  the decks keep their settle, their read length and the 2 ps cap (docs/lane.md, Run length and CPU).
- **The write deck spent a quarter of its run on the bias's wake.** It raised `tx_en` 20 ps into the
  run and released `ser_rst` 4.93 ns later, so 4.57 ns of its 19.36 ns (2,300 of 10,201 time points
  at tt) went into a wake that the bias bench measures. Started with `tx_en` high and with nodesets
  on the CML latches' outputs, the deck's gmin and source stepping failed at tt, with singular
  matrices in the post converter and the driver, because each cml2cmos holds two cross-coupled
  inverter pairs that are latches as well. Fix: `.ic` on both outputs of every CML latch in tx_path
  and on the converters' inverters, in the state that idle txd words leave, so that the operating
  point holds them and the transient releases them. `ck_div` needs none, since `ser_rst` holds it.
  `ser_rst` is released at 5 UI, eight words earlier at the same clock phase. The operating point is
  reached at tt, ss 110 C and ff 0 C, with doubled wires at tt, ss and ff (full runs), and at tt 0
  and 110 C, ss 0 C and ff 110 C (first 30 ps only). With the codes trained in CI, the five CI
  points take 22% fewer time points and less CPU (15 to 19%, 422 against 340 s at ss 110 C), and no
  write figure moves by more than 0.03 mV, 0.0001 pJ or 0.03 points of model error, with the same
  width, latency and zero errors (docs/lane.md, Run length and CPU).

## Strobe benches

- **The strobe lost less in its channel than the data (review CR9).** `strobe_source` drove each
  leg through 40 ohm with no capacitance at the DRAM's pins, and the strobe decks put no pad cell
  on dqsp and dqsn, while dq carries 150 fF at the IP and 200 fF at the DRAM. The strobe channel
  then lost 0.7 dB less at 7 GHz and 3.6 dB less at 21 GHz than the data's. Fix: the source
  carries the DRAM pins' 200 fF, and the dly and strobe decks put the pad cell on each pin beside
  its wire load. The delay line's figures barely move (range 287.59 against 287.57 ps at ss 110 C
  with doubled wires, code 0 0.45 ps later). The cksplit deck carries no strobe.
- **The cksplit bench loaded ck_split with grounded gates.** Its stand-in for the slicers and the
  deserialisers was eight nmos gates with drain, source and body on ground. Fix: the next stage as
  rx_path wires it (four sa_slicers, rx_div and both deser4), on a supply of its own, with the
  slicers' inputs from the summers' 550 ohm loads and their thresholds at code 32.
- **The dly bench stopped on a false short pause.** At tt 0 C a pause ended exactly at its own
  time, and the deck's check (`tnow < twait`) took the equal times for a transient that had given
  up at code 65. Fix: the checks allow one femtosecond.
- **Gate loads on ck_split's t and c stalled the dly deck at ff 0 C (open).** The 24 devices of
  ck_split behind t and c were added to the line's load as gates, their drains and sources on
  nodes held at their rails through 0 V sources. At tt and ss the figures came out as before, but
  at ff 0 C the transient made no progress for 15 minutes at 24.2 ns (code 43), where the deck
  without them runs through in 13. The gates were taken out again; t and c carry their wire loads
  only. The cause was not found.
- **Codes timed back to back left the control nets unsettled.** To halve the dly bench's CPU, a
  deck visited the codes in gray order, so that each code switches one group of cells, set each
  code as soon as the timed edge had passed that group by two line nodes, and timed the next code
  on the first edge that reached the group 105 ps (405 ps from bit 3 up) after the code was set.
  At ss 110 C with doubled wires it took 475 CPU-seconds against 810 for the deck in use, but codes
  3 and 15 came out 1.1 ps early, code 6 0.44 ps early and code 106 0.23 ps late, so the largest
  step rose from 2.69 to 2.99 ps and the smallest fell from 1.17 to 0.90 ps. The control nets
  were measured in that deck: 100 ps after a change they were 130 to 150 mV off their rails for
  bits 1 to 3 at ss 110 C (within 17 mV at tt), and they reached the ripple that the line's edges
  put on them (2 to 20 mV) after about 200 ps for bits 0 to 2 and 300 ps for bits 3 to 6. The
  deck in use only meets its 100 ps rule because a timed edge then needs the line's insertion
  delay to reach the later groups. Open: a faster deck must give each group at least that much
  settling, which by estimate leaves about a sixth of the run to save. Note also that at the 2 ps
  step one code timed on 14 successive edges at tt spreads over 0.066 ps, more than the 0.03 ps
  that a step figure may move through a speed change.

- **A shorter wait before odd codes moved the largest step at ff 0 C.** An odd code only raises
  bit 0, and at ss 110 C with doubled wires codes 1 and 3 timed 40 ps after their change came
  within 0.011 ps of their delay 400 ps after it. A deck that set each odd code 15 ps past the
  predicted exit and timed it 40 ps after the change, with the even codes' margin and settling
  as before, cut the transient by 6 to 11% (87.5 to 82.0 ns at ss 110 C with doubled wires,
  888 against 772 CPU-seconds, cpuref at about 24 to 29 s). Range and largest step stayed within
  0.02 ps at ss 110 C with doubled wires, tt 0 C, ff 110 C and ff 0 C with doubled wires, but at
  ff 0 C the largest step fell from 1.33 to 1.28 ps (1.7% of its limit). The odd codes there moved
  by up to 0.21 ps either way with a mean of 0.002 ps, and at ff 110 C code 18 moved 0.25 ps
  although its own wait was unchanged. The moves are the 2 ps step's scatter at ff
  (docs/strobe.md), which follows the times at which the codes are changed. With a 1 ps step the
  two decks' codes 0 to 39 at ff 0 C agree within 0.010 ps and their steps within 0.020 ps (steps
  of 0.59 to 0.93 ps, against 0.10 to 1.33 ps at 2 ps), while a supply ramp ending 1 ps later
  moved only codes 0 and 1 (0.026 ps) at ff 110 C and a breakpoint every half period moved no
  code at ff 0 C. The deck was not kept. Open: the ff step figures must be freed of that scatter
  before any change to the deck's timing can be judged against the 1% rule.

- **Even codes need their full wait.** Where bit 1 or bit 2 changes, the delay keeps creeping
  after the change. At ss 110 C with doubled wires code 4 was 1.58 ps early 40 ps after its
  change, 0.59 ps at 70 ps and 0.05 ps at 139 ps, against its delay 400 ps after it, and code 15
  set after code 8 was 1.6 ps early at 40 ps. A deck with a 15 ps margin before every code and
  300 ps of settling from bit 3 up timed code 28 115 ps after its change instead of 233 ps, and
  the code came 0.12 ps early, although no figure moved at that point (808 CPU-seconds). Bits 3
  to 6 themselves settle within 300 ps (codes 8, 16, 32 and 64 within 0.01 ps of their delays
  at 400 ps).

- **A settled channel does not allow an earlier start.** With every node of both channel
  ladders, the pins and the receiver's centre tap started at the strobe's mean, code 0 at ss
  110 C with doubled wires came 3.7 ps early when timed from 3 ns and 0.64 ps early from 4 ns.
  The receiver and the bias, which wake with the supply, set the start at 5.85 ns.

- **Training's block decks stopped at ss 110 C and at 0 C (review CR11).** With the lane training
  at its own corner, `resolve_110` at ss found no operating point (singular at `n40#t` and `qn_a`
  of the timed slicer), and `strobe_duty_0` found none at ss 0 C and ff 0 C. At ss 0 C the
  resolve deck found an operating point but timed no edge, so it printed no figure. The resolve
  deck's nodeset put the slicer's outputs high while its clock was high and its first input 100 mV
  low. With the outputs alone started low, ss 0 C lost its operating point (`n42#t` and `q_a`).
  Fix: the latch's two nodes, its output inverters and the outputs all start in the low decision;
  the operating point then converges at tt, ss and ff at both temperature ends. The strobe decks
  loaded clk_e and clk_o with eight gate stand-ins whose drain, source and body sat on ground
  (`nle2#t` singular). Fix: the real next stage as rx_path wires it (four sa_slicers fed through
  the summer's load resistors at its output level, rx_div held in reset until 100 ps, both
  deser4s), with the DRAM's 200 fF and the pad cell on each strobe leg. With that load the duty
  deck still found no operating point at ff 0 C while its legs rested 50 mV off their means, with
  or without the line started at its levels; it converges with the legs 0.15 V off and the line
  started as in the code deck, at the cost of a strobe_duty_pins 0.3% higher at tt (the ladder's
  tail from the larger rest is not settled in the measured periods).

- **Training at ss 110 C stops in the model's tap-settle check (open).** With the resolve deck
  running at ss 110 C, the measured `slicer_resolve_ps` (34.23 ps, 20 mV past threshold, slower
  sign) exceeds the typed `tap_settle_ps` (34.0 ps, dfe bench), so afe_model finds the tap settling
  -0.23 ps after the decision and stops the logic's run. The two figures come from different
  benches and input levels (the resolve deck reads 3.5 to 5 ps slower than the dfe bench's own
  resolve figures at every corner). Open: the tap's delay after the decision should come from the
  same deck as the resolve time, for example from the resolve deck's loading summer.
