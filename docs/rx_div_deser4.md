# rx_div and deser4

## Design

The read path's two slicer phases each deliver one bit per 7 GHz strobe period. `deser4` turns one
phase's slicer output into a 4-bit word at 1.75 GHz, and `rx_div` divides the even slicer clock
(`clk_e`) into the word timing that both instances share and into the read word clock `rck` for the
logic. Two `deser4` instances (even and odd) make the 8-bit word that `rx_gear` widens to 16 bits.

`rx_div` is two true-single-phase-clock (TSPC) flip-flops, each fed back on itself. The first divides
`clk` by 2 (`ck2`, 3.5 GHz) and the second, clocked by `ck2`, divides again (`ck4`, 1.75 GHz). The
load strobe `ld` is the NOR of `ck2` and `ck4`, high for one `clk` period in four. `rck` is `ck4`
inverted and buffered.

`deser4` is built from static transmission-gate master-slave flip-flops, so its state holds while the
strobe is parked. The slicer output `d` (and the error slicer output `err`) is sampled on the falling
edge of the instance's own slicer clock, in the middle of the bit, which leaves room for the slicer's
data-dependent resolution time. A 4-stage shift register on the rising edge follows. The word register
is clocked by `ckw`, which is `clk_e` in both instances, and loads the shift register when `ld` is high.
In the odd instance the shift register moves one UI after `clk_e`, so the word register samples it half
a period after it changes.

## Ports

`rx_div`

| port | direction | description |
|---|---|---|
| clk | in | `clk_e`, 7 GHz CMOS |
| rst | in | CMOS, active high: holds both dividers with `ck2` = `ck4` = 0 |
| ck2 | out | `clk` / 2 |
| ck4 | out | `clk` / 4 |
| ld | out | word load, high while `ck2` and `ck4` are both low; to both `deser4` |
| rck | out | read word clock, `ck4` inverted, to `rx_gear` |
| vdd, vss | supply | VDD_RX |

`deser4`

| port | direction | description |
|---|---|---|
| d | in | data slicer output (SR latch `q`), 7 Gb/s |
| err | in | error slicer output, 7 Gb/s |
| clk | in | this phase's slicer clock (`clk_e` or `clk_o`) |
| ckw | in | word clock, `clk_e` in both instances |
| ld | in | word load from `rx_div` |
| q0 to q3 | out | word, `q0` the earliest bit |
| qe | out | error slicer output for the bit in `q3` |
| vdd, vss | supply | VDD_RX |

The error output is named `qe` because a net named `eq` is not accepted by the simulator.

## Reset and word timing

`rst` must be high at power-up and is asserted by the logic after every write burst, while the read
strobe is not yet valid. It holds `ck2` and `ck4` low (`rck` high, `ld` high). The logic releases it
while the read strobe is parked in the static part of its preamble. The first rising edge of `clk`
that comes at least 15 ps after `rst` falls sets `ck2` and `ck4` high, so the word phase is fixed by the
first strobe edge of the preamble and never depends on the state left by the previous burst. A release
less than about 10 ps before a rising edge either moves the start to the next edge or delays the first
`ck2` edge by up to 12 ps (tt, measured in steps of 10 to 30 ps), which is why the release is made while
the strobe is parked.

Counting the rising edges of `clk` from that first edge as 1, 2, 3 and so on, `ld` is high after edges
4, 8, 12, and the words load at edges 5, 9, 13. A word loaded at edge n holds the bits decided at edges
n-5 (`q0`) to n-2 (`q3`), and `qe` the error decision of edge n-2. `rck` rises at edges 3, 7, 11, two
`clk` periods after each load, which puts its rising edge in the middle of the word's 571 ps.

| edge of clk after release | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|
| ck2 | 1 | 0 | 1 | 0 | 1 | 0 | 1 |
| ck4 | 1 | 1 | 0 | 0 | 1 | 1 | 0 |
| ld | 0 | 0 | 0 | 1 | 0 | 0 | 0 |
| word register | load |  |  |  | load |  |  |
| rck | falls |  | rises |  | falls |  | rises |

## Results

Testbench `deser`: `rx_div` and two `deser4` instances. Clocks and reset come from bench sources through
100 ohm and kit inverters, the clocks parked low until 1 ns and `clk_o` one UI after `clk_e`. Each
phase's data and error inputs are 7 Gb/s PWL patterns through 100 ohm and two kit inverters, changing
40 ps after their clock edge as a slicer would. The words are PRBS7 bytes alternating with their
complements, so that most outputs move at every load. Every output is loaded by a kit flip-flop
(`DFFHQNx1_ASAP7_75t_R`) clocked by `rck`, the capture flop of the logic, and every net between blocks
carries its wire load. The captured words are compared with those sent. Figures from the schematic.

| figure | unit | tt 25 C | ss 110 C | ff 0 C |
|---|---|---|---|---|
| deser_errors | | 0 | 0 | 0 |
| deser_bits, compared | | 96 | 96 | 96 |
| deser_window_ps | ps | 567.6 | 567.1 | 568.2 |
| deser_setup_ps | ps | 308.8 | 318.6 | 303.5 |
| deser_hold_ps | ps | 258.7 | 248.4 | 264.5 |
| deser_power_uw, rx_div and two deser4 | uW | 110 | 98 | 130 |

The ss figures come from the testbench before its `.option rshunt=1e9 gmin=1e-10` line was added for
the ff operating point. tt was run both ways with the same figures. A shorter run at ss 110 C (32 bits)
with the slicer outputs arriving 60 ps after their clock edge instead of 40 ps also gave no error.

`deser_window_ps` is the shortest time for which every word output is stable, from the last output
crossing after one load to the first crossing after the next. `deser_setup_ps` and `deser_hold_ps` are
measured from those crossings to the rising edge of `rck` at the capture flops.

![rx_div and deser4 waveforms at tt](plots/deser_timing.png)

## Design notes

- The first `deser4` used dynamic TSPC flip-flops. Its operating point could not be found with the
  strobe parked, because the TSPC output nodes float. Static transmission-gate flip-flops replaced
  them, which also keep the word while the strobe is parked. `rx_div` keeps TSPC stages: its reset
  drives every one of their nodes, so `rst` must be high at power-up.
- At ff 0 C the testbench's operating point failed with the kit capture flops in place, while each
  cell alone converged. A 1 Gohm shunt on every node and a gmin of 1e-10 in the testbench fix it.
- The first testbench read each capture flop at the n-th falling edge of `rck` after its n-th rising
  edge, and reported 31 errors in 32 bits of a correct word stream. `rck` is high during reset, so
  its first falling edge comes before its first rising edge. The flops are now read at falling edge
  n + 1, and a measure that finds nothing counts as an error.
