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

Every figure below comes from one `.ci/run` of a clean clone of commit 4e7cb3b on 2026-12-21 (`signoff run
signoff/pilmux.toml`), except the lane's figures at ff, which come from `signoff sim
signoff/pilmux.toml lane --corner ff` of the same tree before it (that clean-clone run found no
operating point for the ff write deck at the FFE code trained there, 0; the decks now start at the
bench's own codes and move to the trained ones at 50 ps). Rows marked schematic are ngspice runs of
the xschem netlists with wire loads; the lane compares 127 write bits and 144 to 152 read bits a
run, and a transistor run proves no low error rate. The lane's codes are trained by the logic on
the model at each corner (`docs/lane.md`); CI's lane bench now runs the bench's own codes (see
Status). Block figures are the worse temperature end at cw 0.15 fF; the doubled wire loads are in
the same run's `spec/table.md`.

| row | limit | tt | ss 110 C | ff 0 C | bench, source |
|---|---|---|---|---|---|
| PRBS7 write, 9 dB, errors in 127 bits | 0 | 0 | 0 | 0 | lane, schematic |
| PRBS7 read, 9 dB, errors (bits compared) | 0 | 0 (144) | 0 (152) | 0 (144) | lane, schematic |
| PRBS7 at tt, doubled wire loads, errors write / read (bits compared) | 0 | 0 (127) / 0 (144) | | | lane, schematic |
| PRBS7 through the 3 dB channel at tt, errors write / read (bits compared) | 0 | 0 (127) / 0 (152) | | | lane3, schematic |
| write eye height at the DRAM pad | >= 50 mV | 143.9 | 112.5 | 127.6 | lane, schematic |
| write eye width at 50 mV, one level | >= 0.45 UI | 0.66 | 0.55 | 0.53 | lane, schematic |
| write energy, supplies and DRAM termination supply | <= 1.8 pJ/bit | 0.63 | 0.47 | 0.80 | lane, schematic |
| read energy, supplies and strobe termination | <= 1.0 pJ/bit | 0.37 | 0.29 | 0.48 | lane, schematic |
| model's inner eye against the transistors', read / write, 9 dB | <= 20% | 5.6 / 4.0 | 11.4 / 8.7 | 8.6 / 4.5 | lane, schematic and model |
| CTLE boost at 7 GHz, top code | >= 5.5 dB | 8.22 | 6.61 | 9.29 | ctle, schematic |
| CTLE boost at 7 GHz, flat code | within 1 dB | -0.44 | -0.64 | -0.29 | ctle, schematic |
| DFE tap range (worse end) | >= 60 mV | 70.5 | 63.3 | 75.3 | dfe, schematic |
| DFE monotonic tap steps | >= 16 | 31 | 31 | 31 | dfe, schematic |
| DFE tap settled at the other phase's node (worse end) | <= 71 ps | 30.8 | 37.8 | 25.7 | dfe, schematic |
| slicer resolves 20 mV at its input (worse end) | <= 45 ps | 24.5 | 29.7 | 20.9 | slicer, schematic |
| strobe delay range (worse end) | >= 75 ps | 152.0 | 157.1 | 152.0 (0 C, rerun at 1 ps) | dly, schematic |
| largest strobe delay step (worse end) | <= 3 ps | 1.43 | 1.54 | 1.42 | dly, schematic |
| channel loss at 7 GHz, 9 dB / 3 dB / 11 dB | 9-10 / 3-3.5 / 11-12 dB | 9.50 / 3.25 / 11.50 | | | channel, bench model |
| channel pulse against the FFT of S21 | <= 5% | 0.02% | | | channel, bench model |
| logic bench on the model, failures in 43 cases | 0 | 1 (open) | | | logic, logic |
| reset test, unknown outputs | 0 | 0 | | | reset, logic |

The model's own ramp (`make model`, model with measured block parameters, not in CI) gives 0 errors
in 2,000,057 bits a channel a direction over 0 to 110 C at every corner, with a strobe margin of
0.311, 0.247 and 0.305 UI at tt, ss and ff through the 9 dB channel; it assumes 0.02 UI rms random
jitter, 0.05 UI deterministic jitter and 2 mV rms noise, and its codes come from its own scan. The
eye plots `docs/plots/write_eye_tt.png` and `docs/plots/read_eye_tt.png` are from design runs of the
first lane at tt, before this change (schematic, 127 write and 152 read bits, 1 ps steps);
`docs/plots/training_trace.png` is from the logic bench (logic, on the model with typed parameters).

## Status

Every data-path block is transistors, and the lane carries PRBS7 through the 9 dB channel both ways
at every corner, and through the 3 dB channel at tt, with codes that the logic trains on the
real-number model at the lane's own corner (`docs/lane.md`). The error slicers' threshold DAC does
not reach the data level at the slicer input. The write path's txd handover is timed by the bench
for the typical corner's tck phase. Each open item is listed with its reason in `signoff/pending`.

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
