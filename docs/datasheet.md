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
| txd0 .. txd7 | in | write bits at 1.75 Gb/s, CMOS, launched on tck's rise; txd0 is sent first; txd4 .. txd7 wait in ser8's latches, which close on that rise |
| ck14p/n, ck7p/n, ck3p5p/n | in | CML write clocks; ck7's edges lag ck14's falling edges by 0.25 UI, ck3p5's lag ck7's rising edges by 0.25 UI |
| ser_rst | in | serialiser divider reset, CMOS, active high; fixes the bit order |
| tck | out | 1.75 GHz CMOS word clock for the logic once ser_rst has fallen. While ser_rst is high tck is no word clock: it runs at the ck3p5 rate at tt and ff 0 C and stays high at ss 110 C (its first edge after the release a fall there), so logic on tck must be held in reset until ser_rst falls (the logic's reset synchroniser on tck holds it so). txd must change from 25 ps to 300 ps after its rise at the pin. ser8 takes every change from 10 to 314 ps after it at every corner and crossing run, 7 to 352 ps at tt, -1 to 336 ps at ss 110 C, 4 to 358 ps at ff 0 C (`ser_window` bench, schematic, commit 0b8bd81; `docs/ser8.md`) |
| ffe0, ffe1 | in | number of post-tap slices, 0 to 3 of 12 |
| oe, odt_en | in | driver enable; 60 ohm ODT to VDDQ while oe is low |
| dq | inout | the pad, 150 fF |
| dqsp, dqsn | in | forwarded 7 GHz read strobe, 2 x 50 ohm differential termination; each pin carries the pad cell, 150 fF |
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
| rck | out | 1.75 GHz read word clock; words are valid from 2 strobe periods before to 2 after its rise; rck and each read output are loaded by the logic's capture flip-flops in the lane |
| iref | in | 10 uA reference current for the bias amplifiers |
| tx_en, rx_en | in | power each direction down |
| vdd_tx, vdd_rx, vddq, vss | supply | |

## Results

The figures come from one `.ci/run` of a clean clone of commit c5113cb on 2026-12-22 (`signoff run
signoff/pilmux.toml`, SIGNOFF OPEN), schematic: ngspice on the xschem netlists with junction areas on
every device and wire loads on every net, every bench biased by `bias`. The lane trains its codes at
each of its points, the strobe pins carry the DRAM's 200 fF and the pad cell, and the read outputs
the capture flip-flops. Beside each stands the figure of the clean-clone run of 8b20f74, whose lane
ran codes trained at tt with neither pads on the strobe nor capture loads. Block figures are the
worse temperature end at cw 0.15 fF. The lane compares 127 write bits and 144 to 152 read bits a
run, and a transistor run proves no low error rate. The clean-clone run of 0df6f09, whose write
deck starts with the bias awake and whose strobe code runs start from one operating point, gave
every figure of the table to the digits shown (the write eye at tt 128.37 mV, at ss 110 C 89.59 mV).

| row | limit | tt now / before | ss 110 C now / before | ff 0 C now / before | bench |
|---|---|---|---|---|---|
| PRBS7 write and read, 9 dB, errors | 0 | 0 / 0 | 0 / 0 | 0 / 0 | lane |
| PRBS7 through the 3 dB channel at tt, errors | 0 | 0 / 0 | | | lane3 |
| write eye height at the DRAM pad | >= 50 mV | 128.4 / 128.4 | 89.6 / 89.6 | 138.1 / 156.4 | lane |
| write eye width at 50 mV, one level | >= 0.45 UI | 0.625 / 0.625 | 0.4375 / 0.4375 (open) | 0.594 / 0.67 | lane |
| write energy | <= 1.8 pJ/bit | 0.68 / 0.68 | 0.53 / 0.53 | 0.88 / 0.90 | lane |
| read energy | <= 1.0 pJ/bit | 0.39 / 0.40 | 0.30 / 0.31 | 0.51 / 0.51 | lane |
| CTLE boost at 7 GHz, top code | >= 5.5 dB | 9.61 / 9.61 | 9.41 / 9.41 | 8.01 / 8.01 | ctle |
| CTLE boost at 7 GHz, flat code | within 1 dB | -0.42 / -0.42 | -0.63 / -0.63 | -0.25 / -0.25 | ctle |
| DFE tap range | >= 60 mV | 86.9 / 85.9 | 82.9 / 78.3 | 93.4 / 93.4 | dfe |
| DFE monotonic tap steps | >= 16 | 31 / 31 | 31 / 31 | 31 / 31 | dfe |
| DFE tap settled at the other phase's node | <= 71 ps | 38.0 / 38.1 | 49.0 / 49.0 | 31.6 / 31.4 | dfe |
| slicer resolves 20 mV at its input | <= 45 ps | 29.2 / 29.1 | 36.7 / 36.8 | 24.4 / 24.4 | slicer |
| strobe delay range | >= 75 ps | 148.0 / 147.9 | 203.1 / 203.1 | 109.5 / 109.5 | dly |
| largest strobe delay step | <= 3 ps | 1.69 / 1.69 | 2.37 / 2.37 | 1.33 / 1.27 | dly |

The ff lane trained FFE 2 and boost 2 at its own corner, where the codes from tt gave FFE 3 and
boost 1, so its write eye is 18 mV lower and 0.08 UI narrower, still inside its rows. The DFE tap
range is read at each corner's own temperature in this run, and the former run gave the worse end.
The strobe pads moved the delay line's figures by at most 0.06 ps. The step caps of the dfe, slicer
and bias decks moved no figure by more than 0.32% of its limit (`docs/failures.md`). With doubled
wire loads the slowest points are 56.9 ps for the tap and 42.6 ps for the slicer (ss 110 C) and
127.4 ps of strobe range (ff 0 C). The project's own rows at x3 and x4 hold as before (CTLE top boost
6.46 dB, tap range 75.2 mV and settling 44.3 ps, ser8 0 of 40 bits wrong, transmit swing 281.2 and
324.6 mV); the receive swing misses at x3 (177.0 mV) and x4 (227.9 mV), which stand open.

The write rows above came with txd from sources timed by the bench for tt's tck phase. With that
ser8, txd launched by kit flip-flops on tck lost bits at tt and ss 110 C (ff 0 C passed). Since
commit 0b8bd81 tck is ck_div's master inverse and txd4 to txd7 wait in latches that close on its
rise; ser8 then takes txd from 10 to 314 ps after the rise at every corner and crossing run (the tck
row above), and the lane launches txd from the logic's word register, eight kit DFFHQNx1 on tck
through a BUFx4, each driving its pin through an INVx3. Lane runs with that register (`signoff sim`,
trained at each point, schematic, 127 write bits a run): at tt (commit 0b8bd81) 0 of 127 write and 0
of 144 read bits wrong, a write eye of 128.3 mV and 0.625 UI and 0.676 pJ a bit written, with the
register launching 97 to 101 ps after the tck rise; at tt with doubled wires (0b8bd81) 0 and 0 of
152, 122.3 mV and 0.609 UI, launch 99 to 104 ps; at ss 110 C (0e0bddc) 0 and 0 of 152, 89.8 mV and
0.4375 UI (the open `write_eye_width` row, as before), 0.530 pJ, launch 134 to 142 ps; at ff 0 C
(0e0bddc) 0 and 0 of 144, 138.2 mV and 0.594 UI, 0.880 pJ, launch 73 to 77 ps; lane3 at tt (0e0bddc)
0 and 0 of 152, 287.1 mV and 0.781 UI. Every write figure is within 0.2 mV, 0.001 UI and 0.004 pJ of
the table's.

## Status

Every data-path block is transistors with junctions, no device has drain and source on one node,
and no deck sets a shunt or raises gmin. Every deck of training reaches its operating point at every
corner and temperature end. The lane, trained at its own corner, carries PRBS7 through the 9 dB
channel both ways at every corner, and through the 3 dB channel at tt, with txd from the logic's word
register of kit flip-flops on tck (lane runs of 0b8bd81 and 0e0bddc; the table's run timed txd from
the bench). Every CML block is biased by the swing loop,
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
