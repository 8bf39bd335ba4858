# pilmux datasheet

pilmux is one DQ of a GDDR-style memory-controller PHY at 14 Gb/s NRZ, with its forwarded read
strobe, on one pad for both directions. It is a schematic design on the ASAP7 models:
every block is transistors, with the estimated wire load on every net, and no block is laid out.
Each figure below says whether it comes from the schematic (ngspice), the real-number model or the
logic; none comes from an extracted layout.

## Electrical frame

| item | value |
|---|---|
| data rate | 14 Gb/s NRZ, UI 71.4 ps |
| supplies | VDD_TX and VDD_RX 0.70 V, VDDQ 0.70 V, each +/-5% with the corner |
| corners | tt 0.70 V 25 C; ss 0.665 V 110 C; ff 0.735 V 0 C |
| resistors, capacitors | ideal, +/-20% with the corner (`{R*rs}`, `{C*cs}`) |
| wire load | 0.15 fF on every local net; 0.30 fF stands in for layout |
| write levels at the DRAM | POD: high VDDQ, low 0.4 VDDQ (40 ohm against 60 ohm) |
| channels (bench models) | 3 dB and 9 dB at 7 GHz; 11 dB for the stretch rows |

## Pins of pilmux_afe

| pin | direction | function |
|---|---|---|
| txd0 .. txd7 | in | write bits at 1.75 Gb/s, CMOS, launched on tck; txd0 is sent first |
| ck14p/n, ck7p/n, ck3p5p/n | in | CML write clocks; ck7's edges lag ck14's falling edges by 0.25 UI, ck3p5's lag ck7's rising edges by 0.25 UI |
| ser_rst | in | serialiser divider reset, CMOS, active high; fixes the bit order |
| tck | out | 1.75 GHz CMOS word clock for the logic; txd must change from 40 ps before to 100 ps after its rise (tt) |
| ffe0, ffe1 | in | number of post-tap slices, 0 to 3 of 12 |
| oe, odt_en | in | driver enable; 60 ohm ODT to VDDQ while oe is low |
| dq | inout | the pad, 150 fF |
| dqsp, dqsn | in | forwarded 7 GHz read strobe, 2 x 50 ohm differential termination |
| vr0 .. vr5 | in | Vref code, 0.55 to 0.85 VDDQ |
| boost0, boost1 | in | CTLE code 0 (flat) to 2 (top) |
| cal_en | in | shorts the CTLE inputs to Vref for slicer offset calibration |
| tap0 .. tap4 | in | DFE tap, 31 thermometer unit cells |
| thr_de*, thr_do*, thr_ee*, thr_eo* | in | 6-bit thresholds of the four slicers (sign and magnitude) |
| dly0 .. dly6 | in | strobe delay code, about 1.2 ps a step |
| swap, trim0 .. trim2 | in | exchanges clk_e and clk_o (one UI); clk_o trim |
| rx_rst | in | receive divider reset, released while the strobe is parked |
| rxe0 .. rxe3, rxo0 .. rxo3 | out | even and odd read bits at 1.75 Gb/s, q0 earliest |
| erre, erro | out | error slicer decisions for LMS |
| rck | out | 1.75 GHz read word clock; words are valid from 2 strobe periods before to 2 after its rise |
| iref | in | 10 uA reference current for the bias amplifiers |
| tx_en, rx_en | in | power each direction down |
| vdd_tx, vdd_rx, vddq, vss | supply | |

## Results

The figures come from one `.ci/run` of a clean clone of commit 8b20f74 on 2026-12-21 (`signoff run
signoff/pilmux.toml`, SIGNOFF OPEN), schematic: ngspice on the xschem netlists with junction areas on
every device and wire loads on every net, with `bias` holding the CML swing by its replica loop and
every bench biased by it. Beside each stands the figure of the clean-clone run of f6e3a8d, made on
the former bias (a unit current into a diode reference, the benches fed by a bench current) and the
former CTLE and summer tails, so each move holds those changes. Block figures are the worse
temperature end at cw 0.15 fF. The lane compares 127 write bits and 144 to 152 read bits a run, and
a transistor run proves no low error rate. Both runs used codes trained at tt (`docs/lane.md`).

| row | limit | tt now / before | ss 110 C now / before | ff 0 C now / before | bench |
|---|---|---|---|---|---|
| PRBS7 write and read, 9 dB, errors | 0 | 0 / 0 | 0 / 0 | 0 / 0 | lane |
| PRBS7 through the 3 dB channel at tt, errors | 0 | 0 / 0 | | | lane3 |
| write eye height at the DRAM pad | >= 50 mV | 128.4 / 138.3 | 89.6 / 91.0 | 156.4 / 164.7 | lane |
| write eye width at 50 mV, one level | >= 0.45 UI | 0.625 / 0.66 | 0.4375 / 0.375 (open) | 0.67 / 0.69 | lane |
| write energy | <= 1.8 pJ/bit | 0.68 / 0.63 | 0.53 / 0.48 | 0.90 / 0.85 | lane |
| read energy | <= 1.0 pJ/bit | 0.40 / 0.39 | 0.31 / 0.30 | 0.51 / 0.50 | lane |
| CTLE boost at 7 GHz, top code | >= 5.5 dB | 9.61 / 9.15 | 9.41 / 8.73 | 8.01 / 7.76 | ctle |
| CTLE boost at 7 GHz, flat code | within 1 dB | -0.42 / -0.41 | -0.63 / -0.63 | -0.25 / -0.24 | ctle |
| DFE tap range | >= 60 mV | 85.9 / 73.4 | 78.3 / 63.4 | 93.4 / 79.3 | dfe |
| DFE monotonic tap steps | >= 16 | 31 / 31 | 31 / 31 | 31 / 31 | dfe |
| DFE tap settled at the other phase's node | <= 71 ps | 38.1 / 37.0 | 49.0 / 47.8 | 31.4 / 30.5 | dfe |
| slicer resolves 20 mV at its input | <= 45 ps | 29.1 / 28.7 | 36.8 / 36.2 | 24.4 / 24.0 | slicer |
| strobe delay range | >= 75 ps | 147.9 / 148.0 | 203.1 / 203.0 | 109.5 / 109.5 | dly |
| largest strobe delay step | <= 3 ps | 1.69 / 1.70 | 2.37 / 2.38 | 1.27 / 1.28 | dly |

The summer's tail on its local diodes widened the tap range by 12 to 15 mV, and the CTLE's tails,
saturated now, raised the top boost by 0.3 to 0.7 dB. At ss 110 C the write eye opened from 0.375 to
0.4375 UI with the transmit stacks' headroom, still short of 0.45 UI with FFE at its top code, and the
row stands open in `signoff/pending`. The write energy rose by 0.05 pJ/bit with the stacks' wider
pairs. The strobe delay moved by at most 0.1 ps on the bias cell. With doubled wire loads the slowest
points are 56.8 ps for the tap and 42.6 ps for the slicer (ss 110 C) and 127.4 ps of strobe range
(ff 0 C). The same run holds the project's own rows at ss 110 C with fast passives (x3): CTLE top
boost 6.46 dB, DFE tap range 75.2 mV and settling 44.3 ps, ser8 0 of 40 bits wrong; and the transmit
swing at every corner and at x3 and x4 (281.2 to 324.6 mV against 304.0 at tt). The receive swing
misses its rows at x3 (177.0 mV) and x4 (227.9 mV), which stand open.

The channels (9.50, 3.25 and 11.50 dB at 7 GHz, pulse within 0.02% of the FFT of S21), the logic
bench (1 failure in 43 cases, open) and the reset test (0 unknown outputs) are as before.

## Status

Every data-path block is transistors with junctions, no device has drain and source on one node,
and no deck sets a shunt or raises gmin. The lane carries PRBS7 through the 9 dB channel both ways
at every corner, and through the 3 dB channel at tt. Every CML block is biased by the swing loop,
and the transmit swing holds within 10% of tt at every corner and crossing. The receive swing at
three crossings, the write eye at ss 110 C, the model's agreement, the error slicers' threshold
range, the mismatch bench, the logic's flow and the stretch rows are open; each is listed with its
reason in `signoff/pending`.

## Blocks

| block | datasheet |
|---|---|
| serialiser: cml_ckbuf, ck_div, sel_gen, mux_latch, ser8 | `docs/ser8.md` |
| post tap, cml2cmos, tx_drv, pad | `docs/tx_backend.md` |
| vref_dac, ctle | `docs/ctle.md` |
| dfe_sum, sa_slicer | `docs/dfe.md` |
| strobe_rx, dly_line, ck_split | `docs/strobe.md` |
| the logic | `docs/logic.md` |
| the real-number model | `docs/model.md` |
| rx_div, deser4 | `docs/rx_div_deser4.md` |
| bias | `docs/bias.md` |
| bench channels, DRAM pin, sources | `docs/channels.md` |
