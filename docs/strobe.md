# Strobe path: strobe_rx, dly_line, ck_split

The DRAM forwards a differential 7 GHz read strobe, edge-aligned with the data. `strobe_rx` makes it a
CMOS clock, `dly_line` delays it by a trained 7-bit code, and `ck_split` makes the two slicer clocks
`clk_e` and `clk_o` (complementary, 7 GHz each), with a glitch-free even/odd swap and a 3-bit trim of
`clk_o`.

```
dqsp, dqsn -> [strobe_rx] -> out -> [dly_line, dly6..dly0] -> out -> [ck_split, swap, trim2..trim0] -> clk_e, clk_o
```

## Cells

| cell | ports | function |
|---|---|---|
| strobe_rx | dqsp dqsn out vdd vss | 2 x 50 ohm termination to a decoupled centre tap (1 pF, no DC path to VDDQ); each leg AC-coupled (50 fF) into an inverter self-biased at its trip point (50 kohm); the n leg goes on through two inverters to `out` (in phase with dqsp); the p leg is a matched dummy |
| dly_line | in out dly0 .. dly6 vdd vss | 20 inverter stages of 6 fins; on each of the 20 nodes, 127 one-fin unit loads in binary-weighted groups (group k = 2^k fingers a node) |
| ck_split | in clk_e clk_o swap trim0 trim1 trim2 vdd vss | true/complement split; two-latch synchroniser for `swap`; break-before-make gating of t and c into each output; 3-bit switched load on clk_o's path |

### strobe_rx
- The AC coupling and self-bias put each leg's inverter exactly at its own trip point, so the duty
  follows the strobe's over process, supply and temperature. P:N of 3:2 fins sets the trip at vdd/2,
  so the second stage sees a swing centred on its own trip.
- A 10 Mohm resistor from each input node to vss defines the output when the strobe is idle (out
  high) and gives the DC operating point a solution; it moves the duty by less than 0.3%.
- The AC coupling's corner is about 0.3 GHz. The receiver needs about 1 ns of strobe (or a preamble
  starting from the common mode) before its duty is settled.
- The centre tap has no DC path: the termination dissipates only the differential power
  (V_diff^2 / 100 ohm).

### dly_line
- Binary-weighted groups of identical unit loads, not a thermometer: group k is 2^k units. A unit is
  one finger of `nmos_lvt nfin=1 l=20n` on each of the 20 line nodes; a group is one device per node
  with nf = 2^k. Every code therefore loads every node alike, so the delay is a smooth function of
  the code and the only source of non-monotonicity at a carry is mismatch. The unit is an NMOS
  whose channel (source and drain) sits on the line node and whose gate is the group's control net:
  with the gate high the channel inverts while the node is low; with it low the device adds only its
  overlap and junction capacitance. No {C*cs} is in the step.
- Each control net carries a MOS-gate decoupler as large as its group, so it does not follow the
  line (a weakly held gate bootstraps the load away).
- The stages are identical and the loads sit on every node, so the rise/fall difference of one node
  cancels over the next.
- Mismatch: the step at the 63/64 carry is the difference of two sums of 63 and 64 units. With 10 mV
  per fin pair the unit's capacitance varies by about 2%, so that difference has a sigma of about
  0.2 unit against a mean of 1 unit (5 sigma).

### ck_split
- `t` is two inverters from `in`, `c` an inverter and a pass gate; a weak cross-coupled pair
  aligns them.
- clk_e = t.en_et + c.en_ec and clk_o = c.en_oc + t.en_ot (AOI22 and three inverters). Each enable
  is a latch that is transparent only while its own clock is low, and the enables interlock (break
  before make): a swap leaves the output low for one extra half period, so each slicer's sampling
  instant moves by exactly one UI, later, with no runt pulse. `swap` is first retimed by two latches.
- trim2..trim0 add 8, 16 and 32 fingers of switched load to a 2-fin stage of clk_o's path; a fixed
  64-finger load on clk_e's matching stage centres the range on the path offset.

## Figures

Benches: `benches/dly.sp` (strobe source through 50 ohm per leg -> strobe_rx -> dly_line -> ck_split,
every code in one run, each code held 7 strobe periods and timed on two clean edges) and
`benches/cksplit.sp` (ck_split fed by two kit inverters; trim codes 0..7, then swap toggled at eight
phases of the clock). Both outputs are loaded by a stand-in for two slicer clocks and the
deserialiser: four `nmos_lvt nfin=8 nf=2` gates each.

FIGURES

![strobe delay against code](plots/strobe_dly.png)

## Design notes
NOTES
