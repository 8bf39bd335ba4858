# Real-number model

The model describes `pilmux_afe`, its two channels and the bench DRAM bit by bit in SystemVerilog,
for Verilator. Each block is one module whose body is its equation, and each module takes its
figures from a parameter file written for one corner and temperature. It is a bench model and no
part of the IP. Training, long runs and the logic's bench run on it; the transistor lane checks it
on the eye.

## Signal flow

Every transmitter drives a source level, the open-circuit voltage behind its output resistance.
A `channel` keeps each change of that level as an event and gives the voltage at the receiving pad
as

    v(t) = rest + sum_j dv_j s(t - t_j)

where s is the channel's step response per volt of source step, tabulated 64 times a UI over
130 UI, and rest is the pad voltage with the source at 0 V. A run of equal bits adds no event, and
events older than the table fold into one settled level, so the cost of a sample is the number of
transitions in the last 124 UI. Receivers evaluate v(t) at their own sampling instants; nothing
runs on a time grid finer than the bit.

The read channel sits inside `afe_model` and the write channel inside `dram_model`, because each
receiver shapes its own copy of the table: the CTLE is linear up to its output limit, so its
transfer function is applied once to the step response at each boost code, and the slicers sum
events over that shaped table.

## Blocks

| module | equation | figures |
|---|---|---|
| `channel` | v(t) above | step table from `model/pulse.py` |
| `transmitter` (ser8, post tap, tx_drv) | source level VDDQ ((1 - f) b(n) + f (1 - b(n-1))), f = post slices' share; idle VDDQ | `ffe_step1..3_pct`, `vddq`, `tx_latency_ui` |
| `ctle` | H(s) = G (1 + s/wz) / ((1 + s/wp1)(1 + s/wp2)); code 0 is G / (1 + s/wp2); output L tanh(u / L) | `ctle_gain*_db`, poles and zeros, `ctle_limit_v` |
| `vref_dac` | vref = VDDQ (low + (high - low) code / 63) | `vref_low_of_vddq`, `vref_high_of_vddq` |
| `dfe_sum` | y = g u - A ((1 - r)(2 q1 - 1) + r (2 q3 - 1)), A = tap x step | `summer_gain`, `tap_step_mv`, `tap_residual_pct` |
| `slicer` | q = (y + n - offset - threshold > 0), offset the systematic part plus a random draw; random when t20 + tau ln(20 mV / \|x\|) exceeds the time to the other phase's tap | `slicer_*`, `noise_mv`, `tap_settle_ps` |
| `strobe_path` | t = channel crossing(duty) + line(dly) + RJ + DJ, line() interpolated between every 16th code; clk_o adds skew0 + trim x trim step; swap hands each clock the other edge | `dly_code*_ps`, `trim_*`, `rj_ui`, `dj_ui`, strobe table |
| `deserialiser` (rx_div, two deser4) | edges counted from the first clk_e edge 15 ps after rx_rst falls; words load at edges 5, 9, 13 with the decisions of edges n-5 to n-2; rck rises at 3, 7, 11 | none |
| `dram_model` | 40 ohm driver and strobe on its own grid; write receiver at one phase and VrefDQ | `dram_*`, plusargs |
| `prbs7_checker` | locks a reference to seven bits, then predicts r(n-6) xor r(n-7) from it | none |

In `dfe_sum`, q1 is the other phase's latest data decision and q3 the one it held before, and r is
the part of the tap step still on the summing node at this phase's edge. The slicer input noise is
drawn for each slicer and decision. The data path from the pad to the summing node has a fixed
delay `rx_delay_ps` beyond the CTLE's poles.

## Ports of afe_model

The logic-side ports are exactly the AFE interface of the logic: `txd[7:0]`, `tck`, `rxe[3:0]`,
`rxo[3:0]`, `erre`, `erro`, `rck`, `vref[5:0]`, `boost[1:0]`, `cal_en`, `tap[4:0]`, `thr_de`,
`thr_do`, `thr_ee`, `thr_eo` (6 bits each), `dly[6:0]`, `swap`, `trim[2:0]`, `ffe[1:0]`, `ser_rst`,
`rx_rst`, `tx_en`, `oe`, `rx_en` and `odt_en`. The pad side is:

| port | dir | meaning |
|---|---|---|
| `dq_drive` | out (real, V) | the write driver's source level, VDDQ while `tx_en` or `oe` is low |
| `dq_far` | in (real, V) | the DRAM driver's source level |
| `dqs_far` | in | the DRAM's strobe at its source, edge-aligned with its data |

Time zero is a rising edge of the bench's 14 GHz clock, and ck3p5 rises at 1 UI + 4k UI. `tck` is
held low while `ser_rst` is high, which ck_div's `tck` is not (Serialiser, Ports: no word clock in
reset, and at ss 110 C a fall as its first edge after the release); the logic holds everything on
tck in reset until `ser_rst` falls, so the difference does not reach it. From the first ck3p5 edge
at least 15 ps after its release it toggles 70 ps after every ck3p5 edge, the first toggle a rise, a
period of exactly 8 UI computed from absolute time, so it keeps phase with an 875 MHz `wclk` that
the bench makes on the same grid (16 UI). A word is taken 2 UI after a `tck` rise, and its bit 0
leaves 14 UI after the ck3p5 edge before that rise (`tx_latency_ui`, typed, not measured). `rck`
follows the strobe through the deserialiser's edge count and is high in reset.

Every module carries `timeunit 1ps` and `timeprecision 1fs`. A bench that compiles the model with
files that carry no time unit passes `--timescale 1ps/1fs` to Verilator.

A bench compiles `model_pkg.sv` first, then `channel`, `ctle`, `vref_dac`, `dfe_sum`, `slicer`,
`strobe_path`, `deserialiser`, `transmitter`, `prbs7_checker`, `afe_model` and `dram_model`, joins
`dq_drive`, `dq_far` and `dqs_far` between the two top modules, and gives the files on the
simulator's command line:

| plusarg | file |
|---|---|
| `+params=` | the corner's parameter file |
| `+read_pulse=`, `+write_pulse=` | `readN.txt` and `writeN.txt` of the channel |
| `+strobe_table=` | `strobeN.txt` of the channel |

## dram_model

| port or control | meaning |
|---|---|
| `dq_drive` | in: the IP's driver source level |
| `write` | in: the write receiver decides and counts while high |
| `read`, `far_mode[1:0]` | in: read burst and its pattern: 0 the written bits in order, 1 the word 0x00FF bit 0 first, 2 PRBS7 |
| `dq_far`, `dqs_far` | out: driver source level and strobe |
| `configure(phase_ps, vref_v)` | sets the receiver's phase on the grid and its VrefDQ, once, before the first write |
| `+read_skew_ps=`, `+strobe_duty=` | the DRAM's grid against the IP's (0 ps) and its strobe duty (0.5) |

A read starts with 16 UI or more of preamble, strobe and data low, and the first bit leaves on an
even UI with a rising strobe edge. The write receiver's decisions feed a `prbs7_checker` and a
memory of 4096 bits that far_mode 0 replays. Its eye is monitored from the run over 508 bits, at
129 noise-free offsets from one UI before to one UI after its phase, labelled by the checker's
reference.

## Parameter file

`model/params.py --corner C [--temp T] --out FILE` writes one `name value  # kind: source` a line,
which every module reads through `figure()` in `model_pkg` (`$fopen`, `$fgets`, `$sscanf`) from the
file given by `+params=FILE`. A missing name or a value that is not a number stops the run. The
kinds are measured (by `model/blocks.py` at the corner and temperature, with the deck that gave
it), typed (from a project datasheet, with its section and the corner and temperature it was
measured at), derived (fitted or divided from other figures), assumed (no bench measures it yet),
bench (the bench DRAM, sources and pad) and specification. Where a datasheet has a figure at one
temperature end only, the nearest one stands in and the file says so.

With `--measured FILE` the figures of a `measured_T.txt` replace the typed ones name by name, and
the run fails unless the file holds every figure that the measurement gives. The strobe line's
delay is then the measured table `dly_code0_ps` to `dly_code127_ps`, from which `dly_base_ps`,
`dly_step_ps` (mean step) and `dly_step_max_ps` (largest mean step between two table codes) are
derived. Without it, the file is typed as in the table below, and the delay table is derived as a
straight line from `dly_base_ps` and `dly_step_ps`.

The typed figures:

| figure | tt 25 C | ss 110 C | ff 0 C | kind and source |
|---|---|---|---|---|
| `tx_r_ohm` | 40.0 | 50.6 | 31.8 | typed, docs/tx_backend.md, Figures (mean of rdown and rup) |
| `tx_edge_ps` (20-80%) | 8.25 | 12.35 | 5.65 | typed, same |
| `ffe_step1/2/3_pct` | 8.0 / 16.1 / 24.3 | 8.0 / 16.1 / 24.3 | 7.9 / 16.0 / 24.2 | typed, same |
| `odt_r_ohm` | 61.0 | 78.7 | 47.9 | typed, same |
| `ctle_gain0/1/2_db` | 2.10 / 0.01 / -3.85 | 1.10 / -0.80 / -4.05 | 2.37 / 0.20 / -3.88 | typed, docs/ctle.md, Figures |
| `ctle_boost0/1/2_db` | -0.27 / 4.28 / 8.42 | -0.43 / 3.40 / 6.85 | -0.16 / 5.01 / 9.44 | typed, README, Results and docs/ctle.md |
| `ctle_peak2_db` at GHz | 10.2 at 14.2 | 8.1 at 12.6 | 11.4 at 15.9 | typed, docs/ctle.md, Figures |
| `ctle_pole2_ghz` | 27.6 | 21.7 | 36.1 | derived from the flat code's boost |
| `ctle_zero2_ghz`, `ctle_pole1_ghz` | 2.10, 8.89 | 2.51, 8.81 | 1.83, 8.27 | derived, fitted to the top code's boost and peak |
| `ctle_zero1_ghz` | 3.68 | 4.08 | 3.25 | derived, fitted to the mid code's boost with the same first pole |
| `ctle_limit_v` | 0.36 | 0.36 | 0.36 | typed, docs/ctle.md, Limits of use |
| `tap_range_mv` | 70.7 (tt 0 C) | 60.5 | 75.4 | typed, README and docs/dfe.md |
| `tap_residual_pct` | 0.97 | -0.25 | 1.33 | typed, docs/dfe.md, Figures |
| `slicer_resolve_ps` | 21.6 (tt 0 C) | 29.2 | 18.1 | typed, docs/dfe.md, Figures |
| `slicer_offset_sigma_mv` | 5 | 5 | 5 | typed, docs/dfe.md, Not met and open |
| `summer_gain` | 1.285 | 1.064 | 1.379 | typed, docs/lane.md, Trained codes |
| `slicer_thr_step_mv` | 2.0 | 2.0 | 2.0 | assumed, not measured |
| `slicer_tau_ps` | 4 | 4 | 4 | assumed, not measured |
| `rx_delay_ps` | 1.85 | 4.77 | 0.42 | typed, docs/lane.md, Trained codes |
| `dly_step_ps` (range / 127) | 1.227 | 1.369 | 1.198 | derived from docs/strobe.md and README |
| `dly_step_max_ps` | 1.33 | 1.44 | 1.40 | typed, docs/strobe.md and README |
| `dly_base_ps` | 284.8 | 380.1 | 284.8 (tt) | typed, docs/strobe.md, Figures |
| `trim_step_ps`, `trim_skew0_ps` | 1.386, -6.6 | tt | tt | typed at tt, docs/strobe.md, Figures |
| `rj_ui`, `dj_ui`, `noise_mv` | 0.02, 0.05, 2 | same | same | the specification's model row |

## Block measurements

`model/blocks.py` measures the blocks on their schematics at one corner. It copies
`$SIGNOFF_HEADER` with its `.temp` replaced by 0 and by 110, includes `$SIGNOFF_NETLIST`, and runs
one short ngspice deck a block group and temperature, three at a time, one thread each. Each cell's
ports are read from `build/netlist/CELL.spice` (rebuilt by make) and must equal those of the run's
netlist; every instance is written by port name, so a changed port list fails the run instead of
miswiring it. A figure that a deck does not print, an ngspice error or a failed `.meas` fails the
run, and so does a threshold found at the end of its search or a resolve run that missed its input
level.

| deck | blocks, source and load | figures |
|---|---|---|
| `tx` | `tx_drv` driven by inverters like cml2cmos's output stage, on the pad, the CTLE's input device and a 45 ohm line to the DRAM pin (60 ohm to VDDQ, 200 fF) | `tx_r_ohm` (mean of pull-down and pull-up at dc), `odt_r_ohm`, `ffe_step1..3_pct` (settled far-end levels), `tx_edge_ps` (20-80% at the pad, mean of rise and fall) |
| `ctle` | pad at 0.7 VDDQ through 30 ohm, `vref_dac` at code 32, the CTLE loaded by both summers | `ctle_gain*_db`, `ctle_boost*_db`, `ctle_peak2_db`, `ctle_peak2_ghz` (.ac), `vref_low_of_vddq`, `vref_high_of_vddq` (codes 0 and 63) |
| `dfe` | the same front end at boost 2, a summer in series with a differential source, loaded by a data and an error slicer | `summer_gain` (plus and minus 5 mV a leg), `tap_range_mv` (codes 0 and 31, feedback either way), the output common mode |
| `threshold` | four `sa_slicer`s, at codes 32, 63 and 31 after a high decision and at 32 after a low one, each fed through the summer's load resistor (read from its netlist) at the summer's output level, clock through kit inverters | `slicer_offset_mv` (code 32, the mean over both histories), `slicer_hysteresis_mv` (after low less after high), `slicer_thr_step_mv` ((code 63 - code 31) / 62), ten halvings of +/-250 mV over one-edge runs |
| `resolve` | `sa_slicer` at code 32 fed the same way, loaded by the other phase's summer and a `deser4`, inputs alternating in sign from one edge to the next | `slicer_resolve_ps` at 20 mV beyond the threshold for its history, `slicer_tau_ps` from 20 mV and 5 mV, the slower sign of each |
| `strobe_codes1` to `strobe_codes3` | `strobe_rx`, `dly_line` and `ck_split` loaded by their next stage as in rx_path (four `sa_slicer`s, `rx_div` and both `deser4`s), strobe 0.4 VDDQ to VDDQ a leg through 50 ohm as a 7 GHz clock, with the DRAM's 200 fF and the pad cell on each pin, one run a code, three codes a deck, the line's inverters started at their levels and every other net at `strobe_op`'s operating point; the fifth rise is timed and followed through every fourth line node | `dly_code0_ps` to `dly_code127_ps`, clk_e's rise after the input crossing at every 16th code |
| `strobe_op` | the code decks' circuit at code 64, run to its transient's operating point by gmin stepping | no figure; the operating point, read from the log, which the code decks take as nodesets |
| `strobe_duty` | the DRAM's 48% strobe (40 ohm, 21 ps, 200 fF at its pins) through channel9 into the same chain and load at dly 40, trim 0 and then 7 | `strobe_duty_pins`, `strobe_duty_rx`, `trim_skew0_ps` (clk_o's spacing less one UI at trim 0, less the spacing the pins bring), `trim_step_ps` |
| `rx_timing` | the pad stepped from 0.4 VDDQ to VDDQ in 30 ps through 30 ohm, `vref_dac` at code 32, the CTLE at boost 2 loaded by both summers (taps at code 0), the even summer's data and error slicers; the slicer clock through kit inverters, its one rise moved by seven halvings of -40 to +60 ps about the step | `rx_delay_ps`: the earliest clock rise at the slicer that takes the new level, less the time at which the model's own CTLE (the fitted top code), driven by the same pad less vref, crosses zero |

The slicers of the strobe decks are fed through the summer's load resistors at the output level
that the `dfe` deck measured, 0.1 V apart (the even phase high), so these decks run after it. The
strobe legs rest near their mean level before the first edge, so that the ladder's slow tail does
not move the edges much. Each leg starts 0.15 V off its mean, p above and n below, so that the
receiver sits firmly high at the operating point; 50 mV gave none at ff 0 C. The figures are averaged over whole periods from the tenth source period to
the fifteenth, when the trim moves, and from the seventeenth to the twenty-first. The clock spacing
still drifts by about 0.1 ps a period there as the ladder's tail settles, and the arrival duty
through channel9 comes to 46.7% at tt, against the 46.6% of the channel bench.
`rx_delay_ps` thus holds the summer's delay, the slicer's aperture and whatever the fitted poles
leave out, so that the model's clock and data meet where the transistors' do. A peaking CTLE crosses
before its input does: at tt 25 C the slicer takes the new level on a clock rise 4.4 ps before the
pad crosses vref, the model's CTLE crosses 6.2 ps before it, and `rx_delay_ps` is 1.8 ps (schematic,
tt, cw 0.15 fF), against the 20 ps assumed before it was measured. `ctle_limit_v`, `tap_residual_pct`,
`tap_settle_ps`, `slicer_offset_sigma_mv` and `tx_latency_ui` stay typed or assumed.

## Channel tables

`model/pulse.py --params FILE --out FOLDER` runs one ngspice `.ac` of three networks on each
committed ladder (`channel9`, `channel3`) with the corner's terminations, 0 to 160 GHz in steps of
1/(512 UI), and turns each transfer function into a step response by an inverse FFT with the
source's own edge. The `.ac` was chosen over a transient pulse because the networks are linear,
the channel bench already shows the ladder's transient pulse within 0.02% of the FFT of its S21,
and the frequency response gives every phase of the UI without a time step's error, for every
corner's resistances, in about 5 s.

| table | source | far end |
|---|---|---|
| `writeN.txt` | `tx_r_ohm`, 150 fF x cs + 3.7 fF at the pad, linear edge of `tx_edge_ps` / 0.6 | 60 ohm to VDDQ, 200 fF |
| `readN.txt` | 40 ohm DRAM driver with two 6 ps poles, 200 fF at its pad | `odt_r_ohm` to VDDQ, 150 fF x cs + 3.7 fF |
| `strobeN.txt` | one leg, 40 ohm, 21 ps linear edge | 50 ohm to the centre tap |

The strobe table gives the rising and falling crossing delays for source duties of 0.44 to 0.56,
from the periodic steady state of a 7 GHz clock. A 48% strobe arrives at 46.6% through channel9,
as the channel bench found. The read pad pulse at tt peaks at 234 mV, within the 222 to 236 mV
that the ctle_pulse bench shows on transistors.

## Noise, jitter and seeds

Random jitter is Gaussian, 0.02 UI rms, on every strobe edge and every DRAM write sample.
Deterministic jitter, 0.05 UI peak to peak, is a dual Dirac of plus or minus 0.025 UI drawn on the
same edges. Noise is 2 mV rms at each slicer's input and at the DRAM receiver. All come from
xorshift64* streams with fixed seeds: slicers 0x11 to 0x14 (their offsets too), strobe path 0x5,
DRAM 0x21. Figures from the model are estimates under these assumptions.

## Assertions

| where | checks |
|---|---|
| every module | parameters inside a sane range at start (gains, poles in order, steps, jitter) |
| `channel` | table size, settling to its final level, fewer than 512 live events |
| `ctle`, `vref_dac`, `strobe_path`, `transmitter`, `afe_model` | codes known; boost at most 2 |
| `transmitter` | tck period 8 UI; txd changes only from a tck rise to 300 ps after it (the datasheet's window opens 25 ps after the rise, which the RTL's zero-delay launch stands for) |
| `strobe_path` | clk_o 0.6 to 1.4 UI after clk_e, except within 8 strobe periods of a code change or swap |
| `deserialiser` | rck period 8 UI within 0.5 UI while the strobe runs |
| `afe_model` | ODT on and the driver off whenever the read clocks run |
| `dram_model` | receiver set once, before the first write; far_mode 3 refused |

## Self-test

`make -C model selftest CORNER=tt` builds `build/model/tb_link/Vtb_link`, writes the corner's
parameters and tables under `build/model/CORNER/`, and runs both channels (`selftest9`,
`selftest3`). Each run writes PRBS7 and reads it back with fixed codes: boost 2, vref 32, FFE 2,
the tap at the first post-cursor (0 where it is negative), data thresholds at each slicer's
offset, the DRAM's phase at the best delay of its write eye and VrefDQ at the mid level. The strobe
delay is scanned over all 128 codes one step at a time, trim set from the even and odd eye centres,
the scan repeated, and the long read run made at the centre. The strobe margin is the distance
from the centre to the first failing code on the nearer side. `BITS` (2,000,000) and `SCAN_BITS`
(20,000 a code) set the counts, `DUTY` the strobe duty (0.48) and `TEMP` a temperature other than
the corner's own; `+tap=N` on the simulator's command line overrides the tap. The run fails on any
bit error, on fewer bits than asked, on a strobe margin under 0.2 UI on either side, and on any
assertion.

Results below are from the model with typed parameters, 48% strobe duty, the jitter and noise
above, and 2,000,057 bits compared in each direction:

| corner | channel | write errors | read errors | write eye | read eye at the summing node | dly eye | strobe margin | trim | CPU, whole run |
|---|---|---|---|---|---|---|---|---|---|
| tt 25 C | 9 dB | 0 | 0 | 129.9 mV, 0.625 UI | 110.3 mV | 35..74 | 0.343 UI | 7 | 37 s |
| tt 25 C | 3 dB | 0 | 0 | 255.0 mV, 0.906 UI | 133.5 mV | 35..79 | 0.395 UI | 7 | 39 s |
| ss 110 C | 9 dB | 0 | 0 | 104.6 mV, 0.562 UI | 109.4 mV | 19..52 | 0.326 UI | 7 | 44 s |
| ss 110 C | 3 dB | 0 | 0 | 213.8 mV, 0.875 UI | 134.1 mV | 17..55 | 0.383 UI | 7 | 44 s |
| ff 0 C | 9 dB | 0 | 0 | 155.0 mV, 0.656 UI | 106.6 mV | 34..71 | 0.319 UI | 7 | 47 s |
| ff 0 C | 3 dB | 0 | 0 | 296.3 mV, 0.922 UI | 126.6 mV | 35..78 | 0.369 UI | 7 | 42 s |

The trim ends at its top code at every corner. With the differential strobe_rx the `strobe_duty`
deck finds a 48% strobe at 46.7% at the pins, clk_o 10.4 to 12.2 ps short of a UI after clk_e at
trim 0, and trim steps of 1.2 to 1.3 ps, so the top code still leaves 1.5 to 2.8 ps (Model bench,
measured figures). On the
3 dB channel the top code over-equalises (first post-cursor -146 mV at the CTLE output at tt), so
training would keep a lower code there.

## Temperature ramp

Every module that reads a temperature-dependent figure reads it from both files, `+params=` at
0 C and `+params_hot=` at 110 C (the same file when no hot one is given), and uses
`ramp(cold, hot)` from `model_pkg` wherever it applies the figure, so the figure follows the ramp's
fraction from 0 (0 C) to 1 (110 C). The channels load `+read_pulse_hot=` and `+write_pulse_hot=`
beside their tables and blend the two, and the CTLE shapes both. The bench sets the fraction with
`ramp_move(to, span)`, which moves it linearly in time, and `ramp_hold(at)`.

With `+ramp_segments=N`, tb_link trains at 0 C and runs each direction over the whole ramp. The
write run carries the fraction from 0 to 1 over its bits with the DRAM's receiver held. The read
run is cut into N segments that carry the fraction on by 1/N each at the trained codes; after each,
with the temperature held, the eye's two edges are found again from the old ones (one code at a
time, `scan_bits` a code), the margin of the code that ran is taken from the line's present delays,
and the strobe moves to the new centre, as centring does in idle gaps. The edges move linearly
within a segment, so the smaller margin is at its end, where it is measured. Errors and bits count
only within the segments. The boost code is the one with the widest eye with one tap among those
whose first post-cursor the tap can cancel.

`make training-decks` runs every one of these decks through `signoff sim signoff/pilmux.toml
model_scan` with `MODEL_DECKS=check`, which makes `model/bench.py` run the decks alone at the
header's own temperature and wire load and print a line a deck (its name, corner, temperature, cw,
ok or the failure, CPU seconds) and whether the figures could be taken from them. It then trains the
logic on the model from those figures through channel9, as the lane does (`benches/training.py`),
and prints the codes. The points are tt, ss and ff at 0 C and 110 C, and tt 25 C with doubled wires
(cw 0.30 fF), one at a time on three cores. The target exits 1 when any deck fails, when training
fails, or when it leaves a threshold, the tap, the strobe delay or the trim at an end of its range.
A deck whose input comes from a failed deck is reported as not run.

One run of the target on commit f060683 (schematic, 2026-12-22, 7,375 CPU-seconds of decks and
188 of training, with `lane_op` runs beside it for its first twenty minutes) ran all 77 decks to their
end with an operating point: eleven decks at each of the seven points, `strobe_op` included, 5 to 267
CPU-seconds a deck. The logic trained at every point, and the codes were those of the former run on
c5113cb, before `strobe_op`:

| point | boost | tap | ffe | thr_de, thr_do | thr_ee, thr_eo | dly | swap | trim |
|---|---|---|---|---|---|---|---|---|
| tt 0 C | 1 | 22 | 3 | 32, 33 | 63, 63 | 27 | 0 | 5 |
| tt 110 C | 1 | 6 | 3 | 33, 33 | 63, 63 | 66 | 0 | 4 |
| tt 25 C, cw 0.30 fF | 1 | 10 | 3 | 33, 33 | 63, 63 | 56 | 0 | 4 |
| ss 0 C | 1 | 10 | 3 | 32, 32 | 63, 63 | 28 | 1 | 6 |
| ss 110 C | 1 | 5 | 3 | 32, 32 | 57, 57 | 51 | 0 | 5 |
| ff 0 C | 2 | 1 | 2 | 33, 33 | 63, 63 | 84 | 0 | 4 |
| ff 110 C | 2 | 0 | 3 | 32, 33 | 63, 63 | 58 | 0 | 5 |

The target therefore exits 1: the error slicers' thresholds end at the top of their DAC at six of
the seven points, and the tap at 0 at ff 110 C. Both are failed trainings, listed in
`signoff/pending` (`training:codes_at_ends`, `review:CR2`).

## Model bench

`signoff sim signoff/pilmux.toml model --corner C` runs `model/bench.py` as a command bench: it
measures the blocks at 0 C and 110 C, writes `params_0.txt`, `params_110.txt` and the channel
tables for each, builds tb_link, and runs the ramp on channel9 and channel3 at once with
2,000,000 bits a channel a direction, 20,000 bits a code in scans, 16 read segments and a 48%
strobe. It prints a note that the codes come from the model's own scan, not the logic, the noise
and jitter assumed, the measured duty, skew and trim figures, each channel's result, the CPU time by
deck, and then:

| figure | meaning |
|---|---|
| `errors` | bit errors summed over both channels and directions |
| `bits_min` | fewest bits compared in any channel and direction |
| `strobe_margin_ui` | smallest margin over both channels, the trained code and every segment's end |
| `codes_in_range` | 1 when vref, tap, trim, the four thresholds and every strobe code over the ramp are off both ends of their ranges |

The boost and FFE codes are choices among settings rather than trims, so they are not held to an
end. The bench exits 1 when a deck, the table script, Verilator or a model run fails.

Results from the model with measured parameters (`signoff sim signoff/pilmux.toml model`, cw
0.15 fF, schematics), estimates under the noise and jitter above:

| corner | channel | write errors | read errors | bits, fewest | strobe margin | codes in range | codes at 0 C | CPU, blocks + the rest |
|---|---|---|---|---|---|---|---|---|
| tt | 9 dB | 0 | 0 | 2000057 | 0.311 UI | 0 | boost 1 vref 32 tap 19 ffe 2 thr_de 34 thr_do 1 thr_ee 63 thr_eo 63 trim 7 | 343 + 173 s |
| tt | 3 dB | 0 | 0 | 2000057 | 0.375 UI | 0 | boost 0 vref 32 tap 27 ffe 2 thr_de 34 thr_do 1 thr_ee 63 thr_eo 63 trim 7 | 343 + 173 s |
| ss | 9 dB | 0 | 0 | 2000057 | 0.247 UI | 0 | boost 1 vref 32 tap 27 ffe 2 thr_de 33 thr_do 1 thr_ee 63 thr_eo 63 trim 7 | 350 + 149 s |
| ss | 3 dB | 0 | 0 | 2000057 | 0.332 UI | 0 | boost 0 vref 32 tap 31 ffe 2 thr_de 33 thr_do 1 thr_ee 63 thr_eo 63 trim 7 | 350 + 149 s |
| ff | 9 dB | 0 | 0 | 2000057 | 0.305 UI | 0 | boost 1 vref 32 tap 13 ffe 2 thr_de 35 thr_do 2 thr_ee 63 thr_eo 63 trim 7 | 439 + 140 s |
| ff | 3 dB | 0 | 0 | 2000057 | 0.350 UI | 0 | boost 0 vref 32 tap 23 ffe 2 thr_de 35 thr_do 2 thr_ee 63 thr_eo 63 trim 7 | 439 + 140 s |

Every run is error-free with at least 0.247 UI of strobe margin over the ramp, but `codes_in_range`
is 0 at every corner: the error slicers' thresholds sit at their top code (the summer's measured
gain of 1.06 to 1.38 puts the data level near 180 mV at the summing node, beyond the threshold
DAC's top code in that run; the step it measured then came before the junction areas and the present
summer), the trim sits at its top code 7, and at ss the 3 dB channel's tap reaches
31. The strobe code moves by about 20 codes (0.35 UI) over each ramp and is tracked. The block
simulation takes 343 to 439 CPU seconds a corner for both temperatures, above the 3 minutes aimed
at; the threshold, resolve and tx decks are the largest.

Measured figures from the same runs:

| figure | tt 0 C | tt 110 C | ss 0 C | ss 110 C | ff 0 C | ff 110 C |
|---|---|---|---|---|---|---|
| `tx_r_ohm` | 39.61 | 41.36 | 48.14 | 50.59 | 31.77 | 33.03 |
| `tx_edge_ps` | 8.058 | 8.886 | 11.17 | 12.37 | 5.635 | 6.248 |
| `odt_r_ohm` | 60.22 | 63.43 | 73.93 | 78.74 | 47.91 | 50 |
| `ctle_gain2_db` | -3.75 | -4.262 | -3.48 | -4.048 | -3.88 | -4.365 |
| `ctle_boost0_db` | -0.4372 | -0.4143 | -0.6581 | -0.6322 | -0.2777 | -0.2599 |
| `ctle_boost2_db` | 8.469 | 7.547 | 7.406 | 6.626 | 9.305 | 8.249 |
| `summer_gain` | 1.342 | 1.128 | 1.267 | 1.064 | 1.379 | 1.158 |
| `tap_range_mv` | 74.3 | 70.47 | 67.11 | 63.38 | 79.33 | 75.34 |
| `slicer_offset_mv` | 0 | 0 | 0 | 0 | 0 | 0 |
| `slicer_thr_step_mv` | 2.914 | 2.953 | 3.481 | 3.867 | 1.756 | 2.213 |
| `slicer_resolve_ps` | 21.72 | 23.58 | 26.27 | 28.29 | 18.27 | 20.21 |
| `slicer_tau_ps` | 3.444 | 3.921 | 4.514 | 4.935 | 2.885 | 3.288 |
| `dly_code0_ps` | 280.5 | 304.2 | 356.3 | 384.1 | 226.8 | 246.7 |
| `dly_code127_ps` | 432.6 | 468.2 | 513.8 | 553.9 | 378.7 | 409.2 |
| `strobe_duty_pins` | 0.4671 | 0.4671 | 0.4669 | 0.4669 | 0.4673 | 0.4673 |
| `strobe_duty_rx` | 0.467 | 0.4734 | 0.4602 | 0.4682 | 0.4702 | 0.4754 |
| `split_spacing_trim0_ps` | -11.42 | -10.35 | -12.18 | -11.42 | -12.04 | -11.29 |
| `split_spacing_trim7_ps` | -2.764 | -1.453 | -2.779 | -2.407 | -2.822 | -2.579 |
| `trim_skew0_ps` | -6.73 | -5.657 | -7.458 | -6.697 | -7.372 | -6.621 |
| `trim_step_ps` | 1.237 | 1.271 | 1.343 | 1.288 | 1.317 | 1.245 |

## Agreement with the transistors

The lane (`docs/lane.md`) compares the model's noise-free inner eyes at the codes the logic trained
on it with the transistors' eyes from the same run: the read eye at the even summing node and the
write eye at the DRAM pad (rows `model_agreement_read` and `model_agreement_write`, within 20%).

| eye | run | transistors | model | difference |
|---|---|---|---|---|
| write, DRAM pad, 9 dB, trained FFE | lane, tt 25 C, cw 0.15 fF, 127 bits | 143.9 mV | 149.6 mV | +4.0% |
| same | lane, ss 110 C | 112.5 mV | 122.3 mV | +8.7% |
| same | lane, ff 0 C | 127.6 mV | 133.3 mV | +4.5% |
| read, even summing node, 9 dB, trained codes | lane, tt 25 C, cw 0.15 fF, 72 even bits | 243.5 mV | 257.2 mV | +5.6% |
| same | lane, ss 110 C | 185.0 mV | 206.5 mV | +11.6% |
| same | lane, ff 0 C | 237.7 mV | 258.1 mV | +8.6% |
| CTLE output, one-tap peak-distortion eye, code 2 | ctle_pulse, cw 0.30 fF, tt / ss 110 C / ff 0 C | 200 / 171 / 217 mV | 208.0 / 179.8 / 213.6 mV | +4.0 / +5.1 / -1.6% |
| same, code 1 | same | 205 / 177 / 210 mV | 203.9 / 174.2 / 215.3 mV | -0.5 / -1.6 / +2.5% |
| same, code 0 | same | 177 / 163 / 162 mV | 153.8 / 138.4 / 153.3 mV | -13 / -15 / -5.4% |

The transistor read eye is sampled at every clk_e rise plus an offset of up to half a UI, each
sample sorted by the bit sent for it, and the tallest opening counts; the model's is its best
delay over a PRBS7 period. The model's eyes are the taller in every run, by 4 to 12%. Code 0 is compressed on
transistors (-1.6 dB at full swing), which the model holds only as a static limit on the output.

## Budget

`model/budget.py --params FILE...` prints the terms of the read eye width budget for each corner's
parameter file and holds the worst corner's strobe margin to the row's 0.20 UI; it exits 1 when the
margin is missed or a figure is missing, negative or not a number. `make -C model budget` runs it
on one corner.

| term | UI at tt | from |
|---|---|---|
| residual ISI | 0.22 | allowance |
| DJ | 0.05 | `dj_ui` |
| RJ and noise, +/-5 sigma | 0.2108 | 10 sqrt(rj^2 + (noise / 300 mV/UI)^2) |
| duty and skew after trim | 0.0097 | half `trim_step_ps` |
| eye width | 0.5095 | |
| quantisation, one side | 0.0093 | half `dly_step_max_ps` |
| centring's edge error, one side | 0.01 | allowance |
| drift between reruns, one side | 0.015 | allowance |
| strobe margin | 0.2204 | half the width less the one-sided terms |

At ss 110 C the margin is 0.2197 UI (step 1.44 ps), the worst of the three corners. The budget
assumes the trim reaches the duty and skew, which the self-test above shows is not so at 48% duty.
Its tests are in `tests/test_model_budget.py`.

## Limits

- The transmitter is ideal ahead of the driver: ser8's data-dependent edges (its inner eye is
  175 mV of 392 mV at ss 110 C) are not modelled, which is the likely reason the model's write
  eye is wider than the lane's at ss.
- In the typed mode the summer gain at tt and ff, the threshold DAC step, the regeneration time
  constant and the ff strobe base delay are assumed. In every mode the pad to summing node delay,
  the CTLE's output limit, the tap residual and settling time and the slicers' mismatch stay typed
  or assumed, since no short deck measures them.
- The DFE tap only subtracts the previous bit's sign times a positive amplitude, as the circuit
  does; a negative first post-cursor cannot be cancelled.
- A read without ODT, and a driver whose resistance changes during an edge, are outside the model.
- Temperature moves every figure linearly between its 0 C and 110 C values. Whatever is not
  linear in temperature between the ends is not modelled.
- The strobe line is measured at every 16th code and interpolated between them, so its monotonic
  steps and its largest single step are the dly bench's to show.
- The model takes the slicer's threshold DAC as a straight line through codes 31 and 63, and its
  offset as the mean of the thresholds after a high and a low decision.

## Design notes

- A module's random state passed as an `inout` argument of a package function, from a function
  called across modules, read back as zero under Verilator 5.046, so one slicer decided 1 for
  every input. Each module now advances its own state with `state = xorshift(state)`.
- A delayed non-blocking assignment to `rxe[i]` inside a loop kept only the last bit under
  Verilator 5.046, so three of four deserialised bits were 0. The word is now built first and
  assigned once.
- The periodic eye summed only bits launched before the one judged, which at delays over a UI
  left out the main cursors of later bits and gave a write eye 11% too large. The sum now starts
  at the bits launched after it.
- Big jumps of the strobe code left pulses of the old delay in flight and merged clock edges,
  which the clock-order assertion caught. The self-test moves the code one step at a time, as
  centring does.
- A one-pole fit of ser8's output to its inner eye (tau 56 ps at ss) gave 14 ps of data-dependent
  jitter and a 52 mV write eye at ss, far below the lane's 96 mV, while ser8's measured edges are
  8 ps. It was dropped; the transmitter stays ideal ahead of the driver.
- Without a time unit in the sources Verilator rounded every delay to 1 ps, so `tck` came out at
  571 ps instead of 571.43 ps and the period assertion failed. Every module now carries
  `timeunit 1ps` and `timeprecision 1fs`, and every clock is scheduled from absolute time.
- At ss 110 C the line's two UI showed the odd phase's clean codes as two runs, and the widest one
  lay a UI away from the even phase's, which drove the trim to its end. Each phase's centre is now
  taken from the run that holds the common centre, or the nearest one.
- A scan at 50% duty picked the run 84..127, whose upper edge the line never reaches, so its margin
  on that side was unseen. A run that touches either end of the line now counts only when there
  is no other.
- With ck_split's latches given as a nodeset, the operating point of the strobe code deck chose the
  swapped state, so clk_e followed the falling strobe edge and no code gave a clk_e rise. They are
  initial conditions now, as in the dly bench.
- The line's unit loads (source on drain) leave their devices' inner nodes without a dc path, and
  the operating point failed at a different code in each run at ss 0 C. Every inverter of the line
  now starts at the level that its code and a high input give it, found from the netlist, the
  operating point goes straight to gmin stepping as in the dly bench, and the decks take 1 Gohm at
  every node with a gmin of 1e-10 as the lane does; the code deck's CPU time fell by half.
- The strobe duty deck's legs started 50 mV apart around their means with a nodeset on ck_split,
  and the operating point failed at ss 0 C; with the legs 0.15 V apart it converged but the
  ladder's tail moved the arrival duty by 1%. The legs then stayed 50 mV off their means, with
  ck_split started from initial conditions.
- Eight gate loads with drain, source and body on ground stood in for ck_split's next stage, and
  the strobe duty deck found no operating point at ff 0 C (singular at `nle2#t`). The strobe decks
  now carry the real next stage. With it, the duty deck still found none at ff 0 C with the legs
  50 mV off their means, also with the line started at its levels; with 0.15 V and the line
  started as in the code deck it converges at every corner. At tt 25 C the larger rest moves
  `strobe_duty_pins` from 0.4655 to 0.4687, `strobe_duty_rx` from 0.4639 to 0.4681 and the trim-0
  spacing from -11.53 to -10.44 ps, the ladder's tail not yet settled in the measured periods.
- Three slices with their summers and the CTLE, clocked low at the operating point, gave no
  operating point (gmin and source stepping failed) and took 35 s a bisection step. The slicers are
  fed through the summer's load resistor at its output level, the clock is high at the operating
  point, and 1 Gohm at every node with a gmin of 1e-10 gives the threshold DAC's switched-off nodes
  a dc path.
- The operating point left the slicer's output latch in the same state for either input sign, so
  the falling resolve runs timed no edge. Every timed decision now follows one made in the
  transient, with the inputs alternating in sign in one run.
- The resolve deck started its slicer's outputs high while the clock was high and the first input
  100 mV low, and found no operating point at ss 110 C; with the outputs alone started low, none at
  ss 0 C. The latch's nodes, its output inverters and the outputs now all start in the low
  decision, and the operating point converges at every corner and temperature end. It may still
  settle in the other or a balanced state, which the first clock edge of the run clears.
- ngspice keeps a vector in the plot of the analysis that made it, so bisection bounds kept as
  vectors vanished with each run's plot. They pass between runs as strings.
- The strobe line's delay grows by 30 ps from 0 C to 110 C at tt (code 64), 0.43 UI, so a strobe code
  held over the ramp leaves the eye. The read run is tracked in segments, as centring does in idle
  gaps.
- At ss 0 C the threshold deck read each slicer at the end of a 7 GHz evaluating phase, before a
  small input had resolved (20 mV takes 38 ps there), and found code 32 at -7.9 mV and code 31 at
  -150 mV; the resolve run, stepping 2 mV from that threshold, then timed no edge. The evaluating
  phase of the threshold deck now lasts 300 ps, which gives 0.2 mV at code 32 and a symmetric DAC.
  The deck also finds code 32 after a low decision, which shows no memory (under 0.5 mV), and tau
  comes from 20 mV and 5 mV.
