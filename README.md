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
 [ser8: 4 mux_latch @3.5G -> 2 @7G -> 1 @14G, sel_gen 25% selects, ck_div]  [bias] -> nb_tx, nb_rx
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

Every figure below is from the schematic (ngspice on the xschem netlists with wire loads), from
one `signoff run signoff/pilmux.toml` on a clean clone on 2026-12-20 unless the row says otherwise.
The lane compares 127 write bits and at least 127 read bits a run; a transistor run proves no low
error rate. Codes are set in the bench, not yet trained (see Status).

| row | limit | tt | ss 110 C | ff 0 C | bench |
|---|---|---|---|---|---|
| PRBS7 write, 9 dB, errors in 127 bits | 0 | 0 | 0 | 0 | lane |
| PRBS7 read, 9 dB, errors in 152 bits | 0 | 0 | 6 (open) | 0 | lane |
| PRBS7 read at tt, doubled wire loads, errors in 152 bits | 0 | 29 (open) | | | lane |
| write eye height at the DRAM pad | >= 50 mV | 127 mV | 96 mV | 154 mV | lane |
| write eye width at 50 mV | >= 0.45 UI | 0.61 UI | 0.47 UI | 0.66 UI | lane |
| write energy, supplies and DRAM termination | <= 1.8 pJ/bit | 0.50 | 0.37 | 0.70 | lane |
| read energy, supplies and strobe termination | <= 1.0 pJ/bit | 0.32 | 0.25 | 0.42 | lane |
| CTLE boost at 7 GHz, top code | >= 5.5 dB | 8.42 | 6.85 | 9.44 | ctle |
| CTLE boost at 7 GHz, flat code | within 1 dB | -0.27 | -0.43 | -0.16 | ctle |
| DFE tap range (worst temperature end) | >= 60 mV | 67.3 | 60.5 | 72.1 | dfe |
| DFE monotonic tap steps | >= 16 | 31 | 31 | 31 | dfe |
| DFE tap settled at the other phase's node (worst end) | <= 71 ps | 28.1 | 34.0 | 23.9 | dfe |
| slicer resolves 20 mV (worst end) | <= 45 ps | 24.1 | 29.2 | 20.5 | slicer |
| strobe delay range (worst end) | >= 75 ps | 152.3 | 159.7 | 152.1 | dly |
| largest strobe delay step (worst end) | <= 3 ps | 1.37 | 1.44 | 1.40 | dly |
| channel loss at 7 GHz, 9 dB / 3 dB / 11 dB | 9-10 / 3-3.5 / 11-12 dB | 9.50 / 3.25 / 11.50 | | | channel |
| channel pulse against the FFT of S21 | <= 5% | 0.02% | | | channel |

Block figures are at cw 0.15 fF and both temperature ends; the doubled wire loads are in the same
run's `spec/table.md`. `docs/plots/channel_loss.png` is from the channel bench; the eyes
`docs/plots/write_eye_tt.png` and `docs/plots/read_eye_tt.png` are from design runs of the same lane
bench at tt (schematic, 127 write and 152 read bits), drawn by `make plots`.

## Status

Every data-path block is transistors, and the lane carries PRBS7 through the 9 dB channel both ways.
The logic (`rtl/`, training sequencer, PRBS7, LMS, centring, eye scan, gears) trains on the
real-number model (`model/`) in the logic bench, and the model takes its parameters from block
decks at each corner, 0 and 110 C. The lane's transistor decks still run with codes set in the bench
for the typical corner: training the logic on the model at the lane's own corner and handing its codes
to the decks is the next step, and with it the read direction at the slow corner and with doubled
wire loads, the 3 dB lane and the model's agreement with the transistors. The mismatch bench, the
logic's OpenROAD flow and the stretch rows are not built. Each open item stands with its reason in
`signoff/pending`.

CI builds the netlists, runs the unit tests (the logic's lint, synthesis and benches, and the
measurement, model and runner tests), then `signoff run` on each configuration in `signoff/`. It
takes longer than the 30 minutes and 200 CPU-minutes the project allows itself: the dly bench steps
all 128 codes through the real strobe path in one run (about 12 CPU-minutes a point, 12 points), the
read lane takes about 15 CPU-minutes a run, and the dfe and slicer benches, clocked by ck_split with
their real loads, about 3 each.

## Use

| command | what it does |
|---|---|
| `make lane` | the lane at one corner (`CORNER=tt` by default): PRBS7 both ways through the 9 dB channel on transistors, printing errors, bits, the write eye and energy per bit |
| `make test` | builds the netlists from the schematics, runs the unit tests, then `signoff run` on each configuration in `signoff/` |
| `make logic` | the logic's lint, synthesis (no latch) and unit benches, and the Icarus reset test |
| `make model` | the model's 0 to 110 C ramp at every corner, with parameters measured from block decks and codes from the model's own scan |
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
| `docs/model.md` | the real-number model: equations, parameters, block decks and the ramp |
| `docs/logic.md` | the logic: ports, registers, training, mission and the logic bench |
| `docs/*.md` by block | block datasheets |
