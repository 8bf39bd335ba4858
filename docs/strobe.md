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
| strobe_rx | dqsp dqsn out nb vdd vss | 2 x 50 ohm termination to a decoupled centre tap (1 pF, no DC path to VDDQ); two CML stages on tails mirrored from `nb`, followers and two cross-coupled inverter chains; `out` in phase with dqsp; off with `nb` at 0 |
| dly_line | in out dly0 .. dly6 vdd vss | 32 inverter stages of 6 fins; 127 identical switched-capacitor cells on the line nodes in binary-weighted groups (group k = 2^k cells) |
| ck_split | in clk_e clk_o swap trim0 trim1 trim2 vdd vss | true/complement split; two-latch synchroniser for `swap`; break-before-make gating of t and c into each output; 3-bit switched capacitive load on clk_o's path |

### strobe_rx
Both legs reach the output through a differential path, so a common-mode step on the pair moves
no edge to first order. The pins sit at VDDQ/2, and the first stage is DC-coupled to them: an slvt
pair of 128 fins a side, a 10 I_u tail and 1 kohm loads. The pair runs in weak inversion so that
its gate-source voltage of about 0.21 V leaves the tail 0.14 V at tt (0.125 V at ss 0 C). The tail
then carries about 8 I_u but is close to triode, and a common-mode step changes its current by a
few percent. The second stage (64 fins a side, 6 I_u, 1 kohm) has its tail at 0.24 to 0.32 V, in
saturation, and rejects the first stage's shift of output common mode. Slvt followers of 2 I_u
each bring the 0.3 V swing down to the threshold of two matched inverter chains, whose nmos is slvt
as well, so the level shift and the threshold track over corners. Weak cross-coupling at both
stages of the chains averages their thresholds, and the twin of the output carries a copy of
dly_line's input as its load.

With `nb` at 0 every tail is off. A small inverter whose threshold lies well below the mirror
voltage turns `nb` into an enable. Disabled, it pulls both followers' sources to vdd and opens the
cross-coupling, so `out` rests at vdd and no device conducts.

The centre tap has no DC path, so the termination dissipates only the differential power
(V_diff^2 / 100 ohm).

The strobe bench (`benches/strobe.sp`) feeds the receiver as the lane does, from the strobe source
through a 9 dB channel ladder on each leg, and loads it with dly_line at code 40. Each pin carries
the pad cell and its wire load, as in pilmux_afe, and the source carries the DRAM pins' 200 fF. The bias comes
from the bias cell, fed with 10 uA of reference current, and the deck solves with KLU. At 4.75 ns
both legs step 20 mV down, the harder direction for the nmos pair. `cm_shift_ps` is the larger of
the moves of the mean rising and the mean falling edge, over seven edges after the step has settled
at the pins against seven edges before it, each timed from the start of its own source period. The
windows start 4 ns into the run, because the channel's slow tail moves the strobe's mean for that
long after the source starts and that alone moves the edges by about 1.5 ps. `duty_pct` is taken
over the seven edges before the step at vdd/2, `power_uw` is the receiver's own supply over the same
window, and `off_ua` is its supply current at the operating point with rx_en low, where the bias
cell holds `nb` at 0.

| run (schematic, cw 0.15 fF) | duty | edge move, rising / falling | power | off current |
|---|---|---|---|---|
| tt 25 C | 50.09% | 0.16 / 0.19 ps | 644 uW | 0.015 uA |
| ss 110 C | 50.16% | 0.25 / 0.25 ps | 482 uW | 0.19 uA |
| ff 0 C | 50.25% | 0.11 / 0.14 ps | 897 uW | 0.009 uA |
| ss 0 C | 49.33% | 0.24 / 0.27 ps | 470 uW | 0.003 uA |
| ff 110 C | 50.78% | 0.12 / 0.16 ps | 919 uW | 0.43 uA |

With doubled wire loads (cw 0.30 fF) the duty is 50.09% at tt, 50.16% at ss 110 C and 50.25% at ff
0 C, and the largest edge move is 0.25 ps. A 20 mV step up moves the edges by 0.18 ps at ss 0 C.
The table's runs took `nb` from a bench current into a reference device. With the bias cell (strobe
bench, schematic, cw 0.15 fF) the duty is 50.02%, 50.01%, 50.21%, 49.13% and 50.75% in the table's
order, the largest edge move 0.29 ps (ss 110 C), and the power 657, 496, 913, 475 and 944 uW.
With the pads on the pins and the DRAM's 200 fF at the source (strobe bench, schematic, cw 0.15 fF,
commit 7d9d9fc) the duty is 49.87% at tt 25 C, 49.76% at ss 110 C and 50.09% at ff 0 C, the largest
edge move 0.33 ps (ss 110 C, 0.23 ps at tt and 0.18 ps at ff 0 C), and the power 677, 513 and
938 uW. The same decks with neither the pad cells nor the 200 fF gave 49.87%, 49.76% and 50.10%,
edge moves of 0.22, 0.31 and 0.17 ps and 678, 514 and 939 uW, so the pads move the duty by less
than 0.01% and the edges by up to 0.02 ps.

### dly_line
The line is 32 identical inverter stages of 6 fins (lvt) between a 2-fin input buffer and a 4-fin
output buffer, 34 inversions in all, so `out` is in phase with `in`. The delay is set by 127
identical switched-capacitor cells on the line nodes, wired in seven binary-weighted groups: group
k is 2^k cells, switched together by the control net `ct{k}`, which an inverter pair makes from
`dly{k}` (`cb{k}` is its complement).

| part | connection | size |
|---|---|---|
| switch `Nu{k}_{i}` | nmos_lvt, gate `ct{k}`, from its line node to the inner net `u{k}_{i}` | nfin=4 nf=1 |
| capacitor `Cu{k}_{i}` | `u{k}_{i}` to vss | {0.24f*cs}, group 0 {0.05f*cs} |
| pull-down `Nz{k}_{i}` | nmos_lvt, gate `cb{k}`, `u{k}_{i}` to vss | nfin=1 nf=1 |
| decoupler `Ck{k}` | `ct{k}` to vss | 0.8 fF a cell, times cs |
| code buffers `Nc{k}`, `Nd{k}` | inverters, `dly{k}` to `cb{k}` to `ct{k}` | 1 to 8 fins and 1 to 32 fins, with the group |

| group | cells | line nodes |
|---|---|---|
| 6 | 64 | two on each of l1 to l32 |
| 5 | 32 | one on each of l1 to l32 |
| 4 | 16 | the pairs l1/l2, l5/l6 and every other pair up to l29/l30 |
| 3 | 8 | l3/l4, l11/l12, l19/l20, l27/l28 |
| 2 | 4 | l7/l8, l23/l24 |
| 1 | 2 | l15/l16 |
| 0 | 1 | l31 |

- With `ct{k}` high the switch joins each cap of the group to its line node. The nmos passes a
  rising node up to about vdd - Vt, past the vdd/2 crossing, and follows a falling node once it has
  fallen below that level. With `ct{k}` low the pull-down holds the inner net at vss, and the node
  sees only the switch's drain junction and overlap, the same at every code. No device has drain
  and source on one net, and every net has a DC path at every code.
- The cells are identical because the netlist step puts {cw*cs} on every inner net, and the switch
  and pull-down add their junctions there: a cell's load is its cap plus about as much again of wire
  and junction. With one inner net per group and node, those parasitics come with every group
  whatever its weight, and each carry loses those of the groups it turns off. A sizing deck with
  groups of two to sixteen larger cells (schematic, one edge, ss 110 C, cw 0.30 fF) stepped
  -0.84 ps at the 63/64 carry. With 2^k cells in group k the parasitics scale with the weight.
- A cell on a rising node delays the edge more than one on a falling node, so every group but group
  0 has as many cells on odd nodes as on even ones, and rising and falling strobe edges see the
  same load. Group 0 is one cell on l31, a rising node for the timed edge; its cap of 0.05 fF instead
  of 0.24 fF makes its step equal to the others': at ss 110 C with doubled wire loads the steps into
  odd codes and into even codes both average 2.26 ps (dly bench).
- The caps and the inner nets' wires scale with cs (1.2 at ss, 0.8 at ff) on top of the slower
  drive, so the range at ss 110 C is about 2.3 times that at ff 0 C. A node can add about 17 ps
  at ss 110 C and still swing fully in half a strobe period; with the cells on 16 nodes of a 20-stage
  line the dly bench lost the edges above code 113 at ss 110 C with doubled wire loads. On 32 nodes
  each adds at most about 9 ps.
- 4-fin switches keep each cap following its node, so a cell weighs little more at code 127 than at
  code 0; with 2-fin switches a sizing deck (schematic, one edge, cells on 16 nodes, ss 110 C,
  cw 0.30 fF) gave steps at the top codes twice those at the bottom.
- Each control net carries a decoupler of 0.8 fF a cell, so `ct{k}` does not follow the line
  through the switches' overlap.
- The step at a carry is the difference of two sums of identical cells, so its error is the cells'
  mismatch; the mismatch bench is not built yet.

### ck_split
- `t` is two inverters from `in`, `c` an inverter and a pass gate; a weak cross-coupled pair
  aligns them.
- clk_e = t.en_et + c.en_ec and clk_o = c.en_oc + t.en_ot (AOI22 and three inverters). Each enable
  is a latch that is transparent only while its own clock is low, and the enables interlock (break
  before make): a swap leaves the output low for one extra half period, so each slicer's sampling
  instant moves by exactly one UI, later, with no runt pulse. `swap` is first retimed by two latches.
- The trim acts on `zo`, the node between clk_o's AOI and its output buffers, driven by a 4-fin
  inverter. Each bit k has an nmos switch (gate `rt{k}`) from `zo` to a node of its own, which
  carries an ideal capacitor to vss and a 1-fin pull-down gated by the bit's complement `rb{k}`, so
  the node has a DC path at every code. The switches are 1, 2 and 4 fingers onto 0.12, 0.5 and
  1.3 fF; with the 0.15 fF wire load of each node the steps come out about equal, since the switch
  hides part of the larger loads. clk_e's matching stage `ze` carries the same switch and
  capacitor, held on (8 fingers onto 2.4 fF, about 8 units), which centres the range on the offset
  between the t and c paths. Every control net carries an ideal decoupling capacitor of twice its
  switch's gate capacitance, so the gate does not follow `zo`. No device has drain and source on
  one node.

## Figures

Benches: `benches/dly.py`, which runs `benches/dly.sp` (described with its tables below), and
`benches/cksplit.sp` (ck_split fed by two kit inverters; trim codes 0..7, then swap toggled at eight
phases of the clock). In cksplit both outputs are loaded by the next stage as rx_path wires it:
the data and error slicers of each phase, rx_div on clk_e and both deser4, on a supply of their own
so that vdd's current stays ck_split's and the source inverters'. The slicers' inputs come from
the summers' 550 ohm loads at vdd - 0.1 V with 10 mV each way, their thresholds sit at code 32, and
rx_div leaves reset at 220 ps.

Status: first cut. The figures below come from the runs named with each.

| figure | tt 25 C | ss 110 C, 2x wires | ff 0 C, 2x wires | source |
|---|---|---|---|---|
| strobe pins to dly_line output, code 0 | 185.9 ps | 282.0 ps | 154.6 ps | dly bench, with pads |
| dly_line range, code 127 over 0 | 154.0 ps | 287.6 ps | 127.4 ps | dly bench, with pads |
| largest / smallest step | 1.48 / 0.67 ps | 2.69 / 1.17 ps | 1.30 / 0.59 ps | dly bench, with pads |
| every code's edge followed through the line | yes | yes | yes | dly bench |
| strobe_rx output duty | 49.87% | 49.76% | 50.09% | strobe bench, with pads, cw 0.15 fF |
| strobe_rx / dly_line / ck_split supply | 16 / 329 / 93 uW | 15 / 286 / 88 uW | - | former dly bench and line, 50 ohm sources (first 56 codes) |
| strobe termination (2 x 50 ohm) | 358 uW | 426 uW | - | former dly bench, 50 ohm sources |

The cksplit bench with the switched capacitive trim and the next stage as its load (schematic,
cw 0.15 fF, commit 33ae4b7, one `signoff sim` run a corner). Each run reaches its operating point by
ngspice's own gmin stepping, with no shunt and the default gmin, and no transient gives up.

| figure (cksplit, schematic, cw 0.15 fF) | tt 25 C | ss 110 C | ff 0 C |
|---|---|---|---|
| trim range, code 7 over 0 | 9.47 ps | 15.95 ps | 6.39 ps |
| clk_o spacing error, codes 0..7 | -6.42 .. +3.05 ps | -11.05 .. +4.90 ps | -4.14 .. +2.24 ps |
| largest step | 1.57 ps | 2.96 ps | 1.13 ps |
| residual after trim | 0.48 ps (code 5) | 0.71 ps (code 5) | 0.27 ps (code 4) |
| clk_e duty | 44.2% | 41.1% | 45.9% |
| shortest pulse around eight swaps | 61.5 ps | 54.3 ps | 64.7 ps |
| sampling edge move at swap | 72.0 ps | 72.5 ps | 71.7 ps |
| vdd supply, ck_split and the two source inverters | 126 uW | 111 uW | 151 uW |

With the former stand-in of eight grounded nmos gates (commit ca210e6) the same bench gave a range
of 9.48, 15.95 and 6.41 ps, spacing errors of -5.55 .. +3.93, -9.90 .. +6.06 and -3.39 .. +3.01 ps,
largest steps of 1.57, 2.96 and 1.41 ps, a clk_e duty of 45.5%, 42.5% and 47.2%, shortest pulses
of 63.4, 56.5 and 66.6 ps, swap moves of 71.9, 72.5 and 71.6 ps and 121, 106 and 144 uW (tt, ss
110 C, ff 0 C). With the real loads a run takes 13 to 15 CPU-minutes here (792 to 922 s, with
cpuref at 29.6 s), and the runs at ss 0 C and ff 110 C were not made yet.

The MOS-gate trim it replaced gave, on the same bench and netlist step: range 9.00 / 10.95 / 8.94 ps,
spacing error -5.11 .. +3.89 / -3.44 .. +7.51 / -6.27 .. +2.67 ps, clk_e duty 43.2 / 36.1 / 45.4%,
shortest pulse 56.7 / 36.0 / 62.6 ps (tt / ss / ff), and at ss its code 4 came out earlier than code 3.
The figures given here before, from runs made before the netlist step added junction areas, were
9.7 ps, -6.6 .. +3.0 ps, 46.1%, 62.8 ps and 72.8 ps at tt.

The trim's range now follows the corner: the capacitors spread with `cs` and the 4-fin stage's drive
with the process, so the range is 6.4 ps at ff 0 C, below the 8 ps that trim_o needs to move clk_o by
+/- 4 ps, and steps reach 3 ps at ss 110 C, where a residual of up to 1.5 ps can remain. This is open.

`benches/dly.sp` feeds strobe_rx as the lane does, from `strobe_source` through one `channel9`
ladder a leg, with `nb` from the bias cell fed by the lane's 10 uA reference. The line's output is
loaded by ck_split's front: the 20 devices of ck_split that drive its nets ahead of the swap latches
(ta, t0, ca, c0, tb, t, cb, c) with their wire loads, which `benches/dly.py` takes from ck_split's
netlist as built. The 24 devices behind t and c (the swap latches' clock devices and the output
gating) are not in the deck, so t and c carry only their wire loads; they are four stages from the
line's output. The strobe pins carry the pad cell and the source the DRAM pins' 200 fF, as in the
strobe bench. The bench starts unpowered and ramps vdd in 100 ps, so no state is forced. The
channels' slow tail moves the strobe's edges for about 4 ns and the bias cell settles within 4.5 ns
of the ramp, so timing starts at 5.85 ns, and from there every code from 0 to 127 is stepped in one transient, all bits switching
together through 1 kohm into 9 fF (a 20 ps edge).

A code's delay runs from the rising differential crossing at the receiver's pins to the line
output's rising vdd/2 crossing, over one edge: the first rise at the line's input that the strobe's
phase puts at least 5 ps after the code has settled, 100 ps after it was set, or 400 ps where bit 3
or a higher bit changes (their control nets carry 8 to 64 times bit 0's gate load). The deck's
control section pauses the transient (`stop when`, `resume`) once that edge is due to have entered,
and again 40 ps past the exit that the previous code's delay predicts, follows the edge from
strobe_rx's output through every fourth line node (a hop always shorter than a period, so no edge is
taken for its neighbour), and then alters the code sources to the next code. A code therefore lasts
its own delay, the settling time, the wait for the strobe's next rise and the 40 ps margin, and no
longer; the former bench held every code five strobe periods (715 ps). If any edge cannot be
followed, or is not where the strobe's phase puts it, the bench prints no figures.

The present line's figures come from this bench with the pads, one
`signoff sim signoff/pilmux.toml dly` run a point (schematic, ngspice on the xschem
netlists). Every point ran its transient to the end at the 2 ps step, and no log names a singular
matrix or a step too small. The run time is the point's wall time from its deck to its last file,
one ngspice thread each, with up to three points beside other simulations on 8 cores, where
`tools/cpuref` printed 29.6 s (12 s on the machine that the CPU budget assumes). Deck A is the
committed one. Deck G had the 24 gates behind t and c in the front, which were taken out again
after its ff 0 C point stalled (docs/failures.md); on a 16-code run at tt they moved codes 0 to 3
by less than 0.001 ps. The points marked not run were not finished at the time of writing, and
deck G's tt 0 C point stopped at code 65 on the false short pause mended since.

| run (schematic) | deck | delay code 0 / 127 | range | largest step | smallest step | monotonic | transient | run time |
|---|---|---|---|---|---|---|---|---|
| tt 0 C, cw 0.15 fF | A | 181.6 / 329.6 ps | 147.98 ps | 1.41 ps | 0.66 ps | 1 | 68.1 ns | 12.4 min |
| tt 110 C, cw 0.15 fF | G | 197.3 / 370.2 ps | 172.84 ps | 1.69 ps | 0.88 ps | 1 | 71.7 ns | 16.6 min |
| ss 0 C, cw 0.15 fF | G | 235.4 / 438.5 ps | 203.06 ps | 1.98 ps | 1.00 ps | 1 | 76.2 ns | 17.3 min |
| ss 110 C, cw 0.15 fF | G | 254.1 / 491.7 ps | 237.62 ps | 2.38 ps | 1.15 ps | 1 | 81.0 ns | 18.0 min |
| ff 0 C, cw 0.15 fF | A | 145.4 / 255.0 ps | 109.52 ps | 1.33 ps | 0.10 ps | 1 | 63.3 ns | 12.7 min |
| ff 110 C, cw 0.15 fF | A | 158.7 / 285.4 ps | 126.62 ps | 1.27 ps | 0.52 ps | 1 | 65.2 ns | 11.7 min |
| tt 0 C, cw 0.30 fF | G | 197.2 / 373.8 ps | 176.59 ps | 1.64 ps | 0.76 ps | 1 | 71.8 ns | 17.4 min |
| tt 110 C, cw 0.30 fF | G | 214.2 / 420.3 ps | 206.10 ps | 1.91 ps | 0.88 ps | 1 | 74.9 ns | 17.3 min |
| ss 0 C, cw 0.30 fF | A | 261.7 / 508.1 ps | 246.38 ps | 2.31 ps | 1.02 ps | 1 | 82.3 ns | 13.6 min |
| ss 110 C, cw 0.30 fF | A | 282.0 / 569.6 ps | 287.59 ps | 2.69 ps | 1.17 ps | 1 | 87.5 ns | 13.6 min |
| ff 0 C, cw 0.30 fF | A | 154.6 / 282.1 ps | 127.41 ps | 1.30 ps | 0.59 ps | 1 | 64.7 ns | 12.7 min |
| ff 110 C, cw 0.30 fF | | not run | | | | | | |

With the pads the figures barely move. At ss 110 C with doubled wires the same deck without the pad
cells (the source already carrying the DRAM's 200 fF) gave a range of 287.57 ps against 287.59 ps,
steps of 2.68 and 1.17 ps against 2.69 and 1.17 ps, and code 0 0.45 ps earlier (281.56 against
282.02 ps). At tt 25 C the pads gave 154.01 ps, 1.48 and 0.67 ps, and at ff 0 C 109.52 ps, 1.33 and
0.10 ps, against 154.0 ps, 1.48 and 0.67 ps and 109.5 ps, 1.28 and 0.06 ps on the former bias
without either (commit 046ea1d). Those three runs with the pads had the front without the gates
behind t and c.

The steps grow towards code 127, at ss 110 C with doubled wire loads from about 2.0 ps at the
bottom codes to 2.7 ps at the top, and the carry into bit 5 is the smallest step there (1.18 ps).
The codes' delays, and how long after each code was set its edge entered the line, are in
`codes.txt` in each run's folder.

At ff the 2 ps step leaves the code delays scattered by a few tenths of a picosecond: at ff 0 C the
steps of codes 1 to 23 run from 0.06 to 1.28 ps at 2 ps, and from 0.75 to 0.91 ps when the same
deck, cut to 24 codes, runs at 1 ps. A settling time of 300 ps instead of 100 ps leaves the scatter
at 2 ps as it is (0.21 to 1.37 ps), and so does trtol 7 instead of 20 (0.06 to 1.28 ps), so it is
the step's, not the circuit's. At tt the same code timed on 14 successive edges spreads over
0.066 ps (185.876 to 185.942 ps, code 0), so a step at 2 ps carries up to about 0.07 ps of it. The
smallest step at ff 0 C (0.06 ps, code 6 to 7) is therefore the 2 ps deck's figure; with the former line a 2 ps step
moved clk_e's edges at tt by the same 1.0 ps at every edge to 0.13 ps.

Open: the per-clock duty of clk_e (44.2% at tt with its real loads) is not trimmed; the trim sets the spacing of the two
sampling edges. The line has 350 devices (254 of them in the cells), and a point takes 12.6 to
13.5 CPU-minutes here (767 s at tt 25 C, 810 s at ss 110 C with doubled wires, 759 s at ff 0 C,
with cpuref at 29.6 s), about 5.2 to 5.5 on the budget's machine, so the twelve points cost about
65 of CI's 200 CPU-minutes there. A deck that timed the codes back to back cut this by 41% at ss
110 C but left the control nets unsettled (docs/failures.md). At ff the 2 ps step scatters
the steps by a few tenths of a picosecond (above), which leaves the smallest step at ff 0 C close to
0 in the bench's figures.

## Design notes
Each failure met while designing, with its cause and fix.

- **No operating point.** The self-biased input inverter sits at its trip point, and the chain after
  it (receiver, 20 line stages, a cross-coupled pair in the receiver) had no solution that Newton
  could reach. Fix: no cross-coupled pair in the receiver; a 10 Mohm pull-down on each input node
  defines the idle state. The dly bench then also carried `rshunt=1e12` (for the MOS-gate loads
  whose source and drain shared a node, since replaced) and a nodeset of the idle state; without
  the nodeset its operating point still failed when a source was merely rearranged.
- **Receiver duty 56%.** The bench strobe started from its low level, so the AC coupling was still
  settling when timed, and the inverters' trip (0.34 V with 2:2 fins) left the second stage off
  centre. Fix: the strobe source starts at its common mode; P:N 3:2 puts the trip at vdd/2. Duty
  is now 50.0%.
- **3.75 ps step at the 63/64 carry.** The small groups were concentrated on a few nodes, and a
  node's delay is not linear in its load, so 63 units spread one way and 64 another did not give
  the same delay per unit. Fix: every group has its fingers on every node.
- **Delay fell at the top codes.** With 16 stages of 4-fin drivers the loaded nodes no longer
  reached the low rail within half a period (0.14 V left at code 127), so the next edge started
  early. Fix: 20 stages of 6-fin drivers, 127 fingers a node; full swing at every code.
- **Trim without effect, then not monotonic.** Loads on the AOI output moved clk_o by only 0.5 ps;
  moved to a weak 2-fin stage they did, but the control gates, driven by 1-fin inverters, followed
  the clock node and the load bootstrapped away. Fix: MOS-gate decouplers on every control net
  (also in dly_line) and control buffers sized with their group.
- **Code steps of the wrong size in the sweep.** The bench changed the code while edges were still
  in the line and timed the first edge after the change, before the control nets had settled.
  Holding each code 9 strobe periods and timing edges 2 and 3 still left artefacts at the carries
  (down to -1.24 ps) and took 17 minutes a corner. Fix: one short run per code, the code static
  from the operating point, so nothing in the line is left settling.
- **dly bench's operating point failed at some codes, and ck_split started in the wrong state.**
  The MOS loads with source on drain leave singular nodes and the receiver sits at its trip
  point, so Newton and gmin stepping failed at about one code in seven; ck_split's latches are
  opaque with its input high, so the op picked an enable state that the first clocks then swapped.
  Fix then: the bench held that idle state through the op with .ic. That bench fed the receiver
  0.84 V from ideal 50 ohm sources, kinder than the lane, and it has since been replaced.
- **dly bench without an operating point at ff 0 C.** With the lane's strobe path and the clocks'
  real loads, gmin stepping, source stepping and the transient op all failed at ff 0 C, although
  each part alone, the whole without the channel ladders and the whole without the loads all
  converged. Fix: the bench starts unpowered and ramps vdd and the bias in 100 ps, so the circuit
  takes its own state and no operating point is needed.
- **dly bench stopped with "timestep too small" at nodes all over the chain.** The deserialiser
  clock stand-in's inner nets and the error slicers' unused outputs carried no capacitance, only the
  kit's 1 mohm source and drain resistances. Fix: {cw*cs} on every net of the bench. The maximum
  step stays at 2 ps; at 5 ps the run stopped the same way.
