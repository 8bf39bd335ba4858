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
  the lane launches txd from flip-flops on tck, so the handover follows tck at every corner.
- **A read run ended quietly at the reset release.** Tried with the KLU solver, ngspice stopped at
  1 ns, wrote what it had, and exited 0 with no error in its log. The lane now also requires each
  run's last time point to reach its stop time.
- **The read run took about 30 CPU-minutes a corner.** The time step was held at 1 ps, the run
  opened with 1.5 ns of reset and preamble and 32 settling bits, and about 50 CPU-seconds went into
  gmin stepping at the operating point. A 2 ps step moves clk_e edges by about 1 ps against the 1 ps
  step and changes no decision; reset 0.5 ns, preamble 0.3 ns and 16 settling bits keep every
  compared bit.

## Serialiser (cml_ckbuf, ck_div, sel_gen, mux_latch)
- **lvt pairs starved.** At about 37 uA a fin the tails sat at 0.13 V, the buffers swung 0.2 V and the
  divider never toggled. slvt pairs at 15 to 19 uA a fin fixed it.
- **tck stuck low.** A 16-fin lvt pmos with 0.3 V of gate drive could not beat its pull-down; a 32-fin
  slvt pmos and a half-unit pull-down fixed it.
- **Holding latch flipped at tt.** With 1.5 kohm select loads the selects swung 0.28 V, and the two
  off switches leaked past the hold pair. 2 kohm select loads fixed it.
- **Latches lost their hold at ss 110 C.** Hot lvt switches leaked (6 errors in 40). rvt switches in
  mux_latch and an rvt bottom pair in sel_gen fixed it.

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

## CTLE and Vref
- **Code 0 as a hard short** gave 6 dB of gain and saturated at the pad swing. 1.2 kohm in the code-0
  branch, with the MOS-gate capacitors switched off at code 0, keeps it flat.
- **Output pole near 45 GHz.** Code 2 peaked at 18 to 20 GHz; 4 fF on each output and 96-fin gate
  capacitors put the peak at 13 to 16 GHz.
- **Bench measures lost across AC plots.** Each figure is now formed in its own plot.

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
- **Slicer resolve at ss 110 C with doubled wires was 49.7 ps (row 45).** The NAND SR latch moved qb
  only after q, each 2-fin nand driving the 8-fin tap pair (27 ps after the StrongARM decided); the
  starved summer tail (gain 0.55 at the CTLE's common mode) added the rest. An output stage driving q
  and qb at once from the StrongARM outputs, with 1-fin keepers, gives 35.1 ps. The summer tail is
  still open.
- **dfe bench had no operating point at ss 0 C.** The nodeset on the static copy's clock-low slicers;
  removed.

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

## Receive dividers, deserialisers and bias
- **TSPC deserialiser flops floated with the strobe parked**, so the operating point failed; static
  transmission-gate flip-flops replaced them.
- **Bias replica pmos too weak** (replica node 3.4% low at ss); three times wider fixed it.
- **Dummy pair of 4 fingers for 6 units of current** gave a swing 13.8% low at ss; sized as its tail.
- **Wake took 14.7 ns.** A 10 uA amplifier tail slewed into 200 fF; 20 uA and 100 fF fixed it.
- **rck starts high**, so the bench read the word at the wrong edge; the bench reads falling edge n+1.

## Channels
- **First branch fit 45% off at its band edge**, with an infinite resistor; corners spaced by 3 and
  zero-weight branches dropped fixed it.
- **10 ps via stub** put the notch at 21.9 GHz and 20.9 dB at 14 GHz; a 7 ps stub moved it to 31.5 GHz.
