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
