# pilmux datasheet

pilmux is one DQ of a GDDR-style memory-controller PHY at 14 Gb/s NRZ, with its forwarded read
strobe, on one pad for both directions. This first cut is a schematic design on the ASAP7 models:
every block is transistors, with the estimated wire load on every net, and no block is laid out.
The figures below come from ngspice runs of the schematics; none comes from the model or an
extracted layout.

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

RESULTS_TABLE

## Blocks

| block | datasheet |
|---|---|
| serialiser: cml_ckbuf, ck_div, sel_gen, mux_latch, ser8 | `docs/ser8.md` |
| post tap, cml2cmos, tx_drv, pad | `docs/tx_backend.md` |
| vref_dac, ctle | `docs/ctle.md` |
| dfe_sum, sa_slicer | `docs/dfe.md` |
| strobe_rx, dly_line, ck_split | `docs/strobe.md` |
| rx_div, deser4 | `docs/rx_div_deser4.md` |
| bias | `docs/bias.md` |
| bench channels, DRAM pin, sources | `docs/channels.md` |
