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

RESULTS_TABLE

## Use

| command | what it does |
|---|---|
| `make lane` | the lane at one corner (`CORNER=tt` by default): PRBS7 both ways through the 9 dB channel on transistors, printing errors, bits, the write eye and energy per bit |
| `make test` | builds the netlists from the schematics, runs the unit tests, then `signoff run` on each configuration in `signoff/` |

`make lane-behavioural` runs the same bench with ideal stand-ins for the transmit and receive
paths, as a test of the bench, its channel and its compare. Block benches run one at a time with
`signoff sim signoff/pilmux.toml BENCH --corner tt`.

The project needs `signoff`, the sign-off tool of this design environment, which judges every row
of the specification from the project's benches. Only a run whose last line is SIGNOFF PASS is
signed off. Items not yet met are listed with their reasons in `signoff/pending`, which CI prints.
The other tools are xschem, ngspice 45 with the ASAP7 BSIM-CMG models under `$PDK_ROOT`, Python 3
with NumPy and pytest; `.ci/run` installs what is missing.

## Documents

| document | contents |
|---|---|
| `docs/conventions.md` | files, schematic style, ports, bias and corners |
| `docs/channels.md` | bench channels, DRAM pin and sources |
| `docs/failures.md` | design failures met, with cause and fix |
| `docs/review.md` | status of each design-review finding |
| `doc/design_review.rst` | the design review of the plan |
| `docs/*.md` by block | block datasheets |
