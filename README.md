# pilmux

pilmux is the write and read data slice of a GDDR-style memory-controller PHY: one DQ with its
forwarded read strobe, at 14 Gb/s NRZ, on one pad shared by both directions. It is pre-layout IP on
the ASAP7 predictive FinFET models at 0.7 V, for a 3 dB soldered-down channel and a 9 dB long
channel, from 0 to 110 C.

The write path is a full-rate 8:1 CML serialiser of MUX-latches: each stage's storage loop takes the
place of the sequencing latches, so all eight data paths are symmetric and the last two stages form
an edge-triggered MUX-FF (after "A Novel MUX-FF Circuit for Low Power and High Speed Serial Link
Interfaces", sections III.A and III.B). It drives a post-tap flip-flop, two CML-to-CMOS converters
and a source-series-terminated pseudo-open-drain (POD) driver of twelve slices. The read path is
on-die termination to VDDQ, a one-stage CTLE against a Vref DAC, a half-rate direct one-tap DFE on
StrongARM slicers clocked by the strobe through a switched-load delay line, and two 1:4
deserialisers.

```
 txd[7:0] @1.75 Gb/s        ck14 ck7 ck3p5 (CML)                         iref  tx_en rx_en
     |                            |                                         |
 [ser8: latches on txd4..7, 4 mux_latch @3.5G -> 2 @7G -> 1 @14G, ck_div]    [bias] -> nb_tx, nb_rx
     | d (CML 14 Gb/s) ----> [cml_latch x2: post tap, d one UI late]
 [cml2cmos] main            [cml2cmos] post (inverted)
     |                          |
 [tx_drv: 12 SST slices = 40 ohm, 0-3 post slices, 8 pull-ups = 60 ohm ODT] ---+--- DQ [pad 150 fF]
                                                                               |
 [vref_dac 6b] -> [ctle, 3 codes] <--------------------------------------------+
                      |
        [dfe_sum even]     [dfe_sum odd]     <- tap[4:0], the other phase's decision
        [sa_slicer data, error] x 2 phases   (StrongARM + SR latch)
 DQS p/n -> [strobe_rx] -> [dly_line 7b] -> [ck_split: swap, trim_o] -> clk_e, clk_o
        [deser4 even] [deser4 odd] <- [rx_div]  -> rxe[3:0], rxo[3:0], erre, erro, rck
```

## Results

Every figure below comes from one `.ci/run` of a clean clone of commit 0df6f09 on 2026-12-22
(`signoff run signoff/pilmux.toml`, SIGNOFF OPEN, 42 of 59 items), with every CML block biased by
the swing loop. Rows marked schematic are ngspice runs of the xschem netlists, with junction areas
on every device and wire loads on every net; the lane compares 127 write bits and 144 to 152 read
bits a run, and a transistor run proves no low error rate. The lane trains its own codes at each of
its points (the logic on the real-number model, from block figures measured at that point) and
lane3 trains through the 3 dB channel (`docs/lane.md`). The strobe pins carry the DRAM's 200 fF and
the IP's pad cell, and the read outputs the logic's capture flip-flops. Block figures are the worse
temperature end at cw 0.15 fF; the doubled wire loads are in the same run's `spec/table.md`, and
`docs/datasheet.md` gives each figure beside the one of the former run.

| row | limit | tt | ss 110 C | ff 0 C | bench, source |
|---|---|---|---|---|---|
| PRBS7 write, 9 dB, errors in 127 bits | 0 | 0 | 0 | 0 | lane, schematic |
| PRBS7 read, 9 dB, errors (bits compared) | 0 | 0 (144) | 0 (152) | 0 (144) | lane, schematic |
| PRBS7 at tt, doubled wire loads, errors write / read | 0 | 0 / 0 | | | lane, schematic |
| PRBS7 through the 3 dB channel at tt, errors write / read (bits compared) | 0 | 0 (127) / 0 (152) | | | lane3, schematic |
| write eye height at the DRAM pad | >= 50 mV | 128.4 | 89.6 | 138.1 | lane, schematic |
| write eye width at 50 mV, one level | >= 0.45 UI | 0.625 | 0.4375 (open) | 0.594 | lane, schematic |
| write energy, supplies and DRAM termination supply | <= 1.8 pJ/bit | 0.68 | 0.53 | 0.88 | lane, schematic |
| read energy, supplies and strobe termination | <= 1.0 pJ/bit | 0.39 | 0.30 | 0.51 | lane, schematic |
| model eye against the transistors', read / write | <= 20% | 43.4 / 16.5 (open) | 28.5 / 36.4 (open) | 15.2 / 12.3 | lane, schematic and model |
| CTLE boost at 7 GHz, top code | >= 5.5 dB | 9.61 | 9.41 | 8.01 | ctle, schematic |
| CTLE boost at 7 GHz, flat code | within 1 dB | -0.42 | -0.63 | -0.25 | ctle, schematic |
| DFE tap range | >= 60 mV | 86.9 | 82.9 | 93.4 | dfe, schematic |
| DFE monotonic tap steps | >= 16 | 31 | 31 | 31 | dfe, schematic |
| DFE tap settled at the other phase's node (worse end) | <= 71 ps | 38.0 | 49.0 | 31.6 | dfe, schematic |
| slicer resolves 20 mV at its input (worse end) | <= 45 ps | 29.2 | 36.7 | 24.4 | slicer, schematic |
| strobe delay range (worse end) | >= 75 ps | 148.0 | 203.1 | 109.5 | dly, schematic |
| largest strobe delay step (worse end) | <= 3 ps | 1.69 | 2.37 | 1.33 | dly, schematic |
| channel loss at 7 GHz, 9 dB / 3 dB / 11 dB | 9-10 / 3-3.5 / 11-12 dB | 9.50 / 3.25 / 11.50 | | | channel, bench model |
| channel pulse against the FFT of S21 | <= 5% | 0.02% | | | channel, bench model |
| logic bench on the model, failures in 43 cases | 0 | 1 (open) | | | logic, logic |
| reset test, unknown outputs | 0 | 0 | | | reset, logic |

The lane trained at ss 110 C with FFE at its top code 3, and the write eye there is 0.4375 UI wide
against 0.45. The model's eyes are up to 43% taller than the transistors' (read at tt). With doubled
wire loads the slowest points are 56.9 ps for the tap and 42.6 ps for the slicer (ss 110 C) and
127.4 ps of strobe delay range at ff 0 C; the lane at tt with doubled wires gives 0 errors and a
write eye of 122.2 mV and 0.609 UI.

The model's own ramp (`make model`, model with measured block parameters, not in CI, run before
junctions) gives 0 errors
in 2,000,057 bits a channel a direction over 0 to 110 C at every corner, with a strobe margin of
0.311, 0.247 and 0.305 UI at tt, ss and ff through the 9 dB channel; it assumes 0.02 UI rms random
jitter, 0.05 UI deterministic jitter and 2 mV rms noise, and its codes come from its own scan. The
eye plots `docs/plots/write_eye_tt.png` and `docs/plots/read_eye_tt.png` are from design runs of the
first lane at tt, before this change (schematic, 127 write and 152 read bits, 1 ps steps);
`docs/plots/training_trace.png` is from the logic bench (logic, on the model with typed parameters).

The write rows of the table came with txd from sources timed by the bench for tt's tck phase; with
that ser8, txd launched by kit flip-flops on tck lost bits at tt and ss 110 C (ff 0 C passed;
`docs/failures.md`, Serialiser). Since commit 0b8bd81 tck is ck_div's master inverse and txd4 to txd7
wait in latches that close on its rise, so ser8 takes a txd change from 10 ps to 314 ps after the
rise at every corner and crossing run, or wider (`ser_window` bench, schematic; the datasheet asks 25
to 300 ps), and the lane launches txd from the logic's word register, eight kit flip-flops on tck
through a clock buffer. Lane runs with that register (`signoff sim`, trained at each point,
schematic, 127 write bits a run): at tt (commit 0b8bd81) 0 of 127 write and 0 of 144 read bits
wrong, a write eye of 128.3 mV and 0.625 UI and 0.676 pJ a bit written, with the register launching
97 to 101 ps after the tck rise; at tt with doubled wires (0b8bd81) 0 and 0 of 152, 122.3 mV and
0.609 UI, launch 99 to 104 ps; at ss 110 C (0e0bddc) 0 and 0 of 152, 89.8 mV and 0.4375 UI (the open
`write_eye_width` row, as before), 0.530 pJ, launch 134 to 142 ps; at ff 0 C (0e0bddc) 0 and 0 of
144, 138.2 mV and 0.594 UI, 0.880 pJ, launch 73 to 77 ps; lane3 at tt (0e0bddc) 0 and 0 of 152,
287.1 mV and 0.781 UI. Every write figure is within 0.2 mV, 0.001 UI and 0.004 pJ of the table's.

## Status

Every data-path block is transistors, every device carries junction areas and perimeters estimated
from the kit's layout rules, and no device has drain and source on one node, in the cells or in the
benches: the blocks' loads in the bench decks and in training's decks are the real next stages
(`docs/conventions.md`, `docs/strobe.md`, `docs/model.md`). No deck sets a shunt resistor or raises
gmin, and no transient reruns at a finer step. Every deck that training and the model run reaches
its operating point and runs to its end at tt, ss and ff at both temperature ends and at tt with
doubled wire loads (`make training-decks`, 77 decks, run of f060683). The lane trains at its own
corner and carries PRBS7 through the 9 dB channel both ways at tt, ss 110 C and ff 0 C and with
doubled wire loads, and through the 3 dB channel at tt (clean-clone CI of 0df6f09, txd from sources
timed by the bench; with txd from the logic's word register, the lane runs of 0b8bd81 and 0e0bddc
above). ser8 takes txd inside the datasheet's window at every corner and crossing run, and the word
register launches inside it (`docs/ser8.md`); the flow's output constraint on txd and the lane at
both limits of the window are not built (`review:R5`). At ss 110 C the
write eye is 0.4375 UI wide against the 0.45 UI row, and the model's eyes are up to 43% taller than
the transistors'. The error slicers' threshold DAC does not reach the data level at the slicer input,
so their thresholds train to the top code at most points. The mismatch bench, the logic's OpenROAD
flow and the stretch rows are not built. Each open item stands with its reason in `signoff/pending`.

CI builds the netlists and the logic bench's binary, runs the unit tests (the logic's lint,
synthesis and benches, and the measurement, model, runner and source tests), then `signoff run` on
each configuration in `signoff/`. The clean-clone run of 9785f72, with the word register in the lane
and the ser_window bench, gave SIGNOFF OPEN (46 of 63 spec items, every miss in `signoff/pending`)
in 31.6 minutes and 204.6 CPU-minutes (12,233 s user, 43 s system) on 8 cores with an empty HOME;
`tools/cpuref` printed 10.99 s before and 11.12 s after, so the run is about 222 CPU-minutes at 12 s,
over the 200 that CI may take (`budget:ci_cpu`). Its lane figures match the runs above to 0.04 mV.
The clean-clone run of 93d79e5, with the txdrv rows at x5, gave SIGNOFF OPEN (48 of 65 spec items)
in 37.7 minutes and 243.1 CPU-minutes (14,534 s user, 52 s system), with cpuref at 13.72 s before and
14.08 s after: 207 to 213 CPU-minutes at 12 s, still over 200. The run of 61d12e5, which changed
only text, took 44.8 minutes and 292.3 CPU-minutes with cpuref at 12.23 and 11.86 s (about 291 at
12 s), so this machine's speed moved between the runs more than cpuref shows.
The clean-clone run of 0df6f09 took 70 minutes and 468
CPU-minutes (27,994 s user and 94 s system, `/usr/bin/time -v`) on 8 cores with an empty HOME and
nothing beside it. `tools/cpuref` printed 27.7 s before it and 33.4 s after it, so the run is 168 to
203 CPU-minutes on a machine where cpuref prints 12 s (184 at the mean), against 130 asked of
today's benches. By run folder (CPU-minutes on this machine): dly 175 on 12 points, the lane 171 on
4 points, lane3 41, dfe 25 on 19, slicer 16 on 12, the logic bench 12, ser 5.7, bias 4.6, ctle 1.9
and the rest under 3. The dly decks did not change since the run of c5113cb, where they took 155,
so the machine ran those decks 13% slower than then. Every transient of the dly, lane and
training decks sits at its 2 ps step cap with about four Newton iterations a point, and three
quarters of the CPU go to the transistor model's evaluation, so a bench costs its simulated time
times its devices. The open item, with what was tried and why the locked rows' decks alone exceed
130, is `budget:ci_cpu` in `signoff/pending`.

The block benches were also run at six crossings of process, temperature, supplies and passive
spread that the locked corners leave out (`make crossed`, outside CI; `docs/crossed_corners.md`).
In the third run, on the swing-loop cells with the txdrv bench mended, every block bench
runs to its end at every crossing; the receive swing at two crossings, cml2cmos's duty-cycle
distortion and ser8's power at some, and the driver's resistance spread miss a row or the plan's
budget there, each listed in `signoff/pending`. Rows of the project's own keep the mended cases in
CI (`ctle_boost_top_x3`, `ser_bits_x3`, `dfe_tap_range_x3`, `dfe_tap_settle_x3`, the bias swings
at x3 and x4, `txdrv_rise_x5`, `txdrv_fall_x5`).

## Use

| command | what it does |
|---|---|
| `make lane` | the lane at one corner (`CORNER=tt` by default): block figures measured at that corner, the logic trained on the model with them, then PRBS7 both ways through the 9 dB channel on transistors with the trained codes, printing errors, bits, eyes against the model's, energy per bit and the codes |
| `make test` | builds the netlists from the schematics, runs the unit tests, then `signoff run` on each configuration in `signoff/` |
| `make logic` | the logic's lint, synthesis (no latch) and unit benches, and the Icarus reset test |
| `make model` | the model's 0 to 110 C ramp at every corner, with parameters measured from block decks and codes from the model's own scan |
| `make training-decks` | every block deck of training and the model at tt, ss and ff at both temperature ends and at tt with doubled wires, a line a deck, then the logic trained on each point's figures; fails on a deck that does not run and on a code at an end of its range |
| `make lane-op` | short read runs at every 16th strobe delay code and both tap ends, at every corner: each must reach its operating point |

`make lane-behavioural` runs the same bench with ideal stand-ins for the transmit and receive
paths, as a test of the bench, its channel and its compare. Block benches run one at a time with
`signoff sim signoff/pilmux.toml BENCH --corner tt`; the logic bench is `signoff sim
signoff/pilmux.toml logic`.

The project needs `signoff`, the sign-off tool of this design environment, which judges every row
of the specification from the project's benches. Only a run whose last line is SIGNOFF PASS is
signed off. Items not yet met are listed with their reasons in `signoff/pending`, which CI prints.
The other tools are xschem, ngspice 45 with the ASAP7 BSIM-CMG models under `$PDK_ROOT`, Verilator
5, Icarus Verilog, Yosys with read_slang, and Python 3 with NumPy and pytest; `.ci/run` installs
what is missing and checks the rest.

## Documents

| document | contents |
|---|---|
| `docs/conventions.md` | files, schematic style, ports, bias and corners |
| `docs/channels.md` | bench channels, DRAM pin and sources |
| `docs/failures.md` | design failures met, with cause and fix |
| `docs/review.md` | status of each design-review finding |
| `doc/design_review.rst` | the design reviews of the plan, the first lane and the logic and model plan |
| `docs/datasheet.md` | pins, results and status |
| `docs/lane.md` | the lane bench, its training on the model, trained codes and agreement |
| `docs/model.md` | the real-number model: equations, parameters, block decks and the ramp |
| `docs/logic.md` | the logic: ports, registers, training, mission and the logic bench |
| `docs/*.md` by block | block datasheets |
