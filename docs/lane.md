# Lane bench

The lane bench (`benches/lane.py`, benches `lane` and `lane3`) runs PRBS7 through the pad and one
bench channel in each direction on the transistors of every data-path block, at the corner that
signoff gives it. Each direction is one ngspice deck written from `$SIGNOFF_HEADER` and
`$SIGNOFF_NETLIST`. The write deck holds ser8, the post tap, both cml2cmos, tx_drv, the bias, the pad
and the powered-down CTLE and Vref DAC that sit on it, the channel and the DRAM pin. The read deck
holds the DRAM pin sending PRBS7 with its strobe, one channel ladder on DQ and one on each strobe leg,
a pad cell on DQ and on each strobe leg, the whole receive path, the driver whose pull-ups are the
ODT, and the logic's capture flip-flops.

## Loads

Each net between the bench's blocks carries the wire load `{cw*cs}`, as the schematics' local nets
do. The pins and the read outputs also carry what the chip and its logic put on them.

| net | load besides the wire load |
|---|---|
| dq, dqsp, dqsn | the `pad` cell, 150 fF scaled by cs |
| rxe0 to rxe3, rxo0 to rxo3, erre, erro | the D input of a DFFHQNx1_ASAP7_75t_R clocked by rck |
| rck | the clock inputs of those ten flip-flops |

The flip-flops stand in for the logic's capture stage. They run on vdd_rx, so the read energy
includes them, and their outputs are left open. The compare still samples the deserialiser
outputs on rck, not the flip-flops. The DRAM's strobe pins carry 200 fF, as its DQ pin does
(`strobe_source` in `benches/models/sources.spice`). The stand-in run (`lane_behavioural`) has the
strobe pads but no flip-flops, since the stand-ins' outputs are ideal sources.

## Codes

The decks run with the codes that the logic trains on the real-number model at the lane's own
corner (`benches/training.py`), before any transistor deck runs:

1. `model/blocks.py` measures the blocks on the schematics at the corner and temperature of the
   lane's header (`docs/model.md`, Block measurements).
2. `model/params.py` builds the model's parameter file from those figures. The slicers' random offset
   is set to zero, since the schematic has no mismatch, so each slicer keeps its measured
   systematic offset. `model/pulse.py` writes the channel tables with that corner's driver and
   terminations.
3. The logic bench's binary (`logic_tb` with `core`, `afe_model` and `dram_model`, built by `make
   logic-build`) trains once through the lane's channel, case `lane_train`, and reads 20,000 PRBS7
   bits back. The far end sends its strobe edge-aligned with its data, as the lane's DRAM does, and
   the logic is told neither that nor any delay.
4. The codes it ends with (boost, tap, FFE, the four slicer thresholds, strobe delay, swap, trim) go
   into both decks; Vref stays at mid-scale, where the logic holds it outside the eye scan.

Each deck finds its operating point at the bench's own codes, which reach one at every corner, and
every trained code that differs moves to its value at 50 ps with a 20 ps edge, as the logic writes
a code, well before any reset is released. The write deck at ff with the trained FFE code 0 found no
operating point (clean clone of 4e7cb3b).

The lane prints each code as `code_NAME` and a note naming where they came from. `--untrained`
runs the bench's own codes instead, and `--code NAME=VALUE` overrides one. The stand-in run
(`lane_behavioural`) and the operating-point check (`lane_op`) keep the bench's own codes.

## Compares

The DRAM's write receiver trains its VrefDQ and phase on a 32-bit clock pattern that opens the
burst, then decides the 127 compared bits at that one level and phase. The write eye is the inner
height at the best phase at the DRAM pad, and its width the widest 50 mV rectangle at one level.
The read compare takes the deserialisers' outputs on rck and matches them to the bits sent, in
either phase order. The read eye is the inner height at the even summing node, the slicer's input,
sampled at each clk_e rise plus an offset of up to half a UI and sorted by the bit sent there.

The model's eyes at the trained codes (the noise-free inner height at the even summing node over a
PRBS7 period, and at the DRAM pad with the trained FFE, each at its best delay) are printed by the
same training run, and `read_eye_model_error_pct` and `write_eye_model_error_pct` are their
distance from the transistors' in percent of the transistors'.

## Trained codes

The codes and some of the block figures behind them, from `signoff sim signoff/pilmux.toml lane`
at each corner (schematic, 9 dB channel, before the clean-clone run of README, Results). `thr` is
sign and magnitude, bit 5 the sign; the error slicers' data level ends at the top of the threshold
DAC (63) at tt and ff, whose range is short of the data level at the slicer input (see
`signoff/pending`), so the tap trains on a data level that is too low.

| run | boost | tap | ffe | thr de/do/ee/eo | dly | swap | trim | summer gain | rx_delay_ps |
|---|---|---|---|---|---|---|---|---|---|
| tt 25 C, cw 0.15 fF | 2 | 0 | 3 | 32/33/63/63 | 38 | 0 | 6 | 1.285 | 1.85 |
| tt 25 C, cw 0.30 fF | 2 | 0 | 3 | 32/33/63/63 | 26 | 0 | 4 | 1.285 | 3.53 |
| ss 110 C, cw 0.15 fF | 2 | 0 | 3 | 33/33/58/59 | 75 | 1 | 5 | 1.064 | 4.77 |
| ff 0 C, cw 0.15 fF | 2 | 2 | 1 | 33/33/63/63 | 26 | 0 | 5 | 1.379 | 0.42 |
| lane3, 3 dB, tt 25 C | 1 | 0 | 0 | 32/33/63/63 | 44 | 0 | 5 | 1.285 | 1.85 |

The summer gain and `rx_delay_ps` of the three locked corners are the typed figures of the model's
parameter files (`docs/model.md`, Parameter file), which the logic bench uses. The threshold DAC's
step is not in the table: the step that these runs printed came before the junction areas and the
present 550 ohm summer. The threshold deck of training (`model/blocks.py`), in the lane runs of
commit 0b8bd81 (`signoff sim signoff/pilmux.toml lane`, schematic), puts the error slicers' code 63 at
+135.0 mV and code 31 at -141.4 mV at the slicer input at tt (4.46 mV a step), and at +216.6 and
-216.6 mV at ss 110 C (6.99 mV a step).

## Results

In CI the lane trains at each of its points. The codes of the clean-clone run of c5113cb
(schematic and model, 9 dB channel unless named), with the eyes at those codes:

| run | boost | tap | ffe | thr de/do/ee/eo | dly | swap | trim | read eye, mV (model) | write eye, mV (model) |
|---|---|---|---|---|---|---|---|---|---|
| tt 25 C, cw 0.15 fF | 1 | 12 | 3 | 32/33/63/63 | 83 | 0 | 5 | 255.4 (366.2) | 128.4 (149.5) |
| tt 25 C, cw 0.30 fF | 1 | 10 | 3 | 33/33/63/63 | 56 | 0 | 4 | 262.0 (377.4) | 122.2 (149.4) |
| ss 110 C, cw 0.15 fF | 1 | 5 | 3 | 32/32/57/57 | 51 | 0 | 5 | 261.8 (336.3) | 89.6 (122.2) |
| ff 0 C, cw 0.15 fF | 2 | 1 | 2 | 33/33/63/63 | 84 | 0 | 4 | 247.7 (285.3) | 138.1 (155.1) |
| lane3, 3 dB, tt 25 C | 1 | 0 | 0 | 32/33/63/63 | 86 | 0 | 4 | 367.2 (521.8) | 287.1 (296.6) |

Every run is error-free both ways. The error thresholds end at 63 everywhere but ss, and lane3's tap
and FFE end at 0, so those trainings count as failed (`signoff/pending`, `training:codes_at_ends`).
The table below is from the earlier runs.


The same runs, with the read and write eyes and the model's eyes at the trained codes (schematic;
127 write bits and 144 or 152 read bits a run; the model's eyes are noise-free, over a PRBS7
period). At tt the agreement figures come from the run's recorded waveforms and its training files,
read again after the run, since the bench printed them from the next run on.

| run | write errors | read errors | write eye, transistors / model | read eye, transistors / model | read eye offset from clk_e |
|---|---|---|---|---|---|
| tt 25 C, cw 0.15 fF | 0 in 127 | 0 in 144 | 143.9 / 149.6 mV (+4.0%) | 243.5 / 257.2 mV (+5.6%) | -10.0 ps |
| tt 25 C, cw 0.30 fF | 0 in 127 | 0 in 144 | 140.4 / 149.5 mV (+6.5%) | 243.8 / 257.6 mV (+5.7%) | -13.4 ps |
| ss 110 C, cw 0.15 fF | 0 in 127 | 0 in 152 | 112.5 / 122.3 mV (+8.7%) | 185.0 / 206.5 mV (+11.6%) | -19.0 ps |
| ff 0 C, cw 0.15 fF | 0 in 127 | 0 in 144 | 127.6 / 133.3 mV (+4.5%) | 237.7 / 258.1 mV (+8.6%) | -16.7 ps |
| lane3, 3 dB, tt 25 C, cw 0.15 fF | 0 in 127 | 0 in 152 | 291.3 / 296.6 mV (+1.8%) | 350.2 / 449.0 mV (+28.2%) | -16.7 ps |

The read eye offset is where the even summing node's eye is tallest, measured from the clk_e rise;
the slicer takes its input a few picoseconds after the rise (`docs/model.md`, Block measurements).
With the bench's own codes (tap 12, dly 40, trim 4, FFE 2, set for tt) the read direction had 13
errors in 152 bits at ss 110 C and 5 in 144 at tt with doubled wires (clean clone of 99136c7).

Through the 3 dB channel the model's read eye is 28% taller than the transistors'. The CTLE's
output swing there is about twice that of the 9 dB channel, and the transistors compress it
progressively, while the model limits it only at 0.36 V (`ctle_limit_v`). No row compares the two
through the 3 dB channel; the rows `model_agreement_read` and `model_agreement_write` name the
9 dB channel.

## With junctions and switched-capacitor loads

The tables above come from the netlists before every device carried its junction areas and before
dly_line, ck_split and the CTLE lost their shorted-channel loads. The trained lane was run again on
the new netlists (`signoff sim` with the lane bench's trained command, schematic, cw 0.15 fF; 127
write bits and 144 or 152 read bits a run). The strobe delay codes are larger, since the new line
has 32 stages and a different delay a code.

| run | boost | tap | ffe | thr de/do/ee/eo | dly | trim | write errors | read errors | write eye, transistors / model | width | read eye, transistors / model |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt 25 C | 1 | 13 | 3 | 32/33/63/63 | 86 | 4 | 0 in 127 | 0 in 144 | 138.3 / 149.5 mV (+8.1%) | 0.66 UI | 243.0 / 319.3 mV (+31.4%) |
| ss 110 C | 1 | 7 | 3 | 32/32/52/51 | 52 | 4 | 0 in 127 | 0 in 152 | 91.0 / 122.2 mV (+34.3%) | 0.375 UI | 226.8 / 287.3 mV (+26.7%) |
| ff 0 C | 2 | 1 | 3 | 33/33/63/63 | 85 | 3 | 0 in 127 | 0 in 144 | 164.7 / 175.2 mV (+6.4%) | 0.69 UI | 229.4 / 252.6 mV (+10.1%) |
| lane3, 3 dB, tt 25 C | 1 | 5 | 2 | 32/33/63/63 | 28 | 4 | 0 in 127 | 0 in 152 | 246.2 / 255.3 mV (+3.7%) | 0.875 UI | 328.0 / 436.5 mV (+33.1%) |

Every run is error-free, but at ss 110 C the write eye is 0.375 UI wide against the 0.45 UI row
with FFE at its top code, and the model's eyes are 27 to 34% taller than the transistors' there
and 31% taller in the read direction at tt. The transmit path's junction capacitance slows its
edges at ss, and the model's block decks do not yet carry that into its eyes (`signoff/pending`).

With the swing-loop bias, the CTLE's local tail mirror and the summer's new tail, the logic trained
on the model at tt 25 C, from block figures measured on those schematics, to boost 1, tap 17,
FFE 3, thr 32/33/63/63, dly 83 and trim 3, in 63,493 wclk cycles.
Run with FFE 3, boost 1, tap 17, thr_do 33, dly 83 and trim 3 and the error slicers at the bench's
44, the lane at tt (one run each, schematic) carried 0 of 127 write bits and 0 of 144 read bits
wrong, with a write eye of 128.4 mV and 0.625 UI (122.2 mV and 0.609 UI with doubled wire loads).
CI's `lane` bench now trains at its own corner and temperature, as `lane3` does, so `make lane
CORNER=ss` trains at ss before its decks run.

Trained at tt 25 C with the strobe pads and the capture flip-flops (`signoff sim
signoff/pilmux.toml lane --corner tt`, schematic, cw 0.15 fF), the logic reached the same codes,
with thr 32/33/63/63 and swap 0, in 63,493 wclk cycles. The lane carried 0 of 127 write bits and 0
of 144 read bits wrong, with a write eye of 128.35 mV and 0.625 UI, 0.676 pJ a bit written and
0.397 pJ a bit read. The model's write eye was 149.5 mV, 16.5% taller than the transistors'. Its
read eye was 338.7 mV against 222.65 mV, 52.1% taller, which misses the 20% of
`model_agreement_read`. In the trained tt run with junctions above, the transistors' read eye was
243.0 mV and the model's 319.3 mV. The strobe pads take 3.0 mV of the read eye at tt (225.4 mV
without them and 222.4 mV with them, untrained codes of the table below).

## Run length and CPU

Both decks integrate by gear with KLU under a 2 ps step cap. Every step sits at the cap, with about
four Newton iterations a point (`rusage`, printed at the end of each deck's log), so a deck's CPU
follows its simulated time. The write deck starts with `tx_en` high and the bias settled, as the
bias is once the logic has raised `tx_en` ahead of a burst, and the bias bench measures the wake
itself. txd comes from the logic's word register as the flow places it: eight kit DFFHQNx1 on `tck`
through one BUFx4, each driving its txd pin through an INVx3, on the logic's own supply (not counted
in the write energy); word w reaches the flip-flops' D inputs midway between two tck rises, a word
ahead of the rise that launches it. ngspice found no operating point for that deck at ff 0 C
(`docs/failures.md`, Operating points with the word register), so the bench first runs the deck
without the register from 0 V for 10 ns, every source held at its first level and every CML latch
and the cross-coupled inverters of both converters held by `.ic` in the state that idle txd words
leave (p low, `main` low, `post` high), checks that `nb_tx` moved under 0.5 mV in its last ns, and
starts the write run (`uic`) from that run's last point, with the register's slaves at the idle
word. It releases `ser_rst` at 5 UI, at the same phase of the three clocks as a release at 5.5 ns,
so tck's phase, on which the D timing rests, holds. The lane prints the register's launch, the
earliest and latest txd change after a tck rise at ser8's pin (`write_txd_launch_min_ps`,
`write_txd_launch_max_ps`). The burst then carries the 32-bit clock pattern, 16 settle bits, the 127
compared bits and 16 spare bits. The write latency search covers 0 to 13 UI (11 UI at tt, 12 UI at
ss 110 C). The read deck releases `rx_rst` at 0.5 ns, starts the data at 0.8 ns and compares the rck
words from 32 UI on, 144 or 152 bits a run.

The runs below used the codes trained at tt (`--untrained` with FFE 3, boost 1, tap 17, thr_do 33,
dly 83 and trim 3), with the strobe pads and capture flip-flops, on a machine where
`tools/cpuref` prints 24.8 s. CPU is user and system seconds of the deck's own process. The read
deck is the same before and after.

| deck, run | CPU before / after | time points before / after | figures before / after |
|---|---|---|---|
| write, tt 25 C | 477 / 421 s | 10,637 / 10,201 | 0 errors; 128.352 / 128.350 mV; 0.625 / 0.625 UI; 0.67568 / 0.67568 pJ |
| write, ss 110 C | 443 / 448 s | 10,579 / 10,156 | 0 errors; 89.624 / 89.603 mV; 0.4375 / 0.4375 UI; 0.52989 / 0.52988 pJ |
| read, tt 25 C | 1029 s | 6,976 | 0 errors in 144; 0.3969 pJ; eye at the summing node 222.4 mV |
| read, ss 110 C | 1076 s | 7,029 | 0 errors in 144; 0.3098 pJ; eye at the summing node 191.9 mV |

The CPU of one deck varies by about 10% from run to run on a shared machine, so the time points
are the better measure of the change. The capture flip-flops add 3.5% to the read deck (2 ns of
it, 168 against 162 s). Training at the lane's corner adds about 520 CPU-s a point (the trained tt
run's 2,741 s less its decks and a stopped second point), so a trained point costs about 1,970
CPU-s against the 1,506 s that the two decks cost before.

Starting the write deck awake took 4.57 ns out of its run. The runs below used the codes that CI
trained at each point (`--untrained` with those codes, write direction only) against the write decks
of the clean-clone CI run of c5113cb, on a shared machine where `tools/cpuref` printed 23.4 s to
32.2 s. CPU is user and system seconds of one deck with another deck running beside it. Every run
has 0 errors in 127 bits and the same latency before and after, and each model error sets the same
model eye against the transistors' eye.

| write deck, run | CPU before / after | time points before / after | eye before / after | pJ a bit before / after | model error before / after |
|---|---|---|---|---|---|
| tt 25 C | 381 / 318 s | 10,201 / 7,910 | 128.350 / 128.372 mV, 0.625 / 0.625 UI | 0.67568 / 0.67573 | 16.517 / 16.497% |
| tt 25 C, doubled wires | 391 / 379 s | 10,185 / 7,872 | 122.220 / 122.191 mV, 0.609 / 0.609 UI | 0.68101 / 0.68106 | 22.271 / 22.300% |
| ss 110 C | 422 / 340 s | 10,156 / 7,855 | 89.603 / 89.594 mV, 0.4375 / 0.4375 UI | 0.52988 / 0.52999 | 36.397 / 36.411% |
| ff 0 C | 434 / 369 s | 10,668 / 8,344 | 138.113 / 138.139 mV, 0.594 / 0.594 UI | 0.87932 / 0.87937 | 12.325 / 12.304% |
| 3 dB channel, tt 25 C | 395 / 320 s | 10,640 / 8,304 | 287.107 / 287.105 mV, 0.781 / 0.781 UI | 0.62414 / 0.62422 | 3.295 / 3.295% |

The CPU with doubled wires, and at ff after, is half of what signoff's two runs of that corner
took together (782 s before and 758 s after at tt, 738 s after at ff), with a busier machine
during the runs after. The receive supply's share of the write energy rose from about 1e-6 to
5e-5 pJ a bit (1.5e-4 pJ at ss 110 C), a few microamperes into the powered-down receive side once
the burst starts. Its cause was not traced, and it is below 0.01% of the energy limit.

Three further cuts were run at tt and not kept, since each moved a figure by more than 1% of its
limit, counting the model agreement rows (20%), which the eye heights feed:

| cut | CPU | what moved |
|---|---|---|
| 8 settle bits | write 396 s | write eye 127.58 mV and 0.609 UI |
| read run 4 UI past the compared bits (128 bits) | read 867 s | read eye 226.0 mV |
| both, with a 3 ps step cap | write 310 s, read 675 s | write eye 126.15 mV, read eye 219.2 mV |

The clock pattern's low-frequency tail still reaches the first compared write bits through the
9 dB channel (3.8 mV after 8 settle bits, 0.3 mV after 16). The read eye is the inner height over
every clk_e edge of the run, so a shorter run samples fewer patterns and reports a taller eye.
