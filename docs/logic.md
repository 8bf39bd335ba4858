# Logic

`core` is the synthesisable SystemVerilog of the data slice, in `rtl/`, one module a file. It runs on
`wclk` (875 MHz) and moves one 16-bit word a cycle in each direction. On the write side `tx_gear` turns
each word into two bytes on `tck`. On the read side `rx_gear` makes words of the bytes on `rck`, with a
bit slip and an even/odd exchange. Each gear meets `wclk` through an 8-entry Gray-pointer FIFO,
and these are the only clock-domain crossings apart from the two-flop synchronisers of static settings
and sticky flags.

Around the read path sit the training engines: `offset_cal`, `lms`, `centre` (phase search, codes per
UI, centring and clk_o trim), `word_lock`, `eye_scan`, two `prbs7` checkers and the sequencer `seq`.
`regs` is the register block. Every wait and every time-out is a count of `wclk` cycles or of words.

```
wdata -> [tx fifo] -> tx_gear @tck -> txd[7:0]
rxe, rxo, erre, erro -> rx_gear @rck -> [rx fifo] -> rdata
                                          |
                 prbs7, offset_cal, lms, centre, word_lock, eye_scan <- seq <- regs
                                          |
              vref boost cal_en tap thr_* dly swap trim ffe (registered, to the AFE)
```

## Ports

| port | dir | clock | function |
|---|---|---|---|
| wclk, rst | in | | word clock, and the asynchronous reset (active high) that each domain releases through its own synchroniser |
| wdata[15:0], wr_en | in | wclk | write word (bit 0 sent first) and its burst |
| rdata[15:0], rd_valid | out | wclk | read word (bit 0 the earliest), valid only for words of a user burst while the logic holds no reads |
| rd_en | in | wclk | read burst, each of which restarts the read path |
| gap_req, gap_gnt, far_mode[1:0] | out, in, out | wclk | training read handshake and the far end's pattern (0 user, 1 framing word 0x00FF, 2 PRBS7) |
| reg_addr[4:0], reg_wdata[15:0], reg_we, reg_rdata[15:0] | in, in, in, out | wclk | register port, with reg_rdata one cycle after reg_addr |
| txd[7:0], oe | out | tck | write bits, txd[0] first, and the driver enable of the same bits |
| tck, rck | in | | 1.75 GHz write and read word clocks from the AFE |
| rxe[3:0], rxo[3:0], erre, erro | in | rck | data slicer bits of both phases and the error slicer bits of rxe[3] and rxo[3] |
| vref, boost, cal_en, tap, thr_de, thr_do, thr_ee, thr_eo, dly, swap, trim, ffe | out | wclk | AFE codes, each from a flop |
| ser_rst, rx_rst | out | wclk | serialiser divider reset and rx_div reset |
| tx_en, rx_en, odt_en | out | wclk | wr_en and rd_en, registered |

Inside the logic every threshold is an offset-binary code that rises with the threshold, with 32 at
zero. The slicer DACs take sign and magnitude (bit 5 set raises the threshold by bits 4:0 steps, bit 5
clear lowers it), so each code is converted at the output, and internal code 0 goes out as 31, the
largest step down. CODE_THR_* hold the converted codes. The tap code rises with the amount of the
previous bit subtracted, and it is held at 0 while calibration runs. A higher trim code delays clk_o.

## Write path

`wclk` writes the tx FIFO on every cycle, with wr_en stored beside each word. `tck` reads a word every
second cycle once the FIFO is half full and sends its low byte first. A reader of either FIFO starts
when it sees two words through the pointer synchroniser, which is about four stored, and the level then
stays within a word of that. A word written without wr_en goes out as zeros with oe low. The FIFO and
`tx_gear` stay in reset while ser_rst is high, which is for the first 16 `wclk` cycles after reset, so
both sides start together. With `tx_prbs` set in CTRL the words come from the PRBS7 generator instead
of wdata.

## Read path

rx_rst is high while rd_en is low and for 8 `wclk` cycles after it rises, so rx_div, `rx_gear` and the
rx FIFO start from the same point of every read preamble. The controller raises rd_en at least 10
`wclk` cycles before the far end's first strobe edge, while the strobe is still low in the preamble.
rx_div then starts on the burst's first strobe edge, and the bit where a word starts depends only on
the strobe code, the swap and the far end, never on the phase of the strobe against `wclk`.

`rx_gear` keeps the bytes of the last four `rck` cycles and writes one word every second cycle, once
the window is full. Slip 0 to 15 selects the bit where the word starts, and only selects, so a new
slip never adds or drops a word. With exchange set the odd bit of each pair is taken first. The error slicer bits travel with the word as four bits
whose positions follow from the slip, so the wclk side needs no further alignment.

`wclk` reads the rx FIFO on every cycle once it is half full. The line side of each FIFO moves every
second cycle of its 1.75 GHz clock and takes its full or empty flag from the cycle before, which keeps
the pointer arithmetic out of that cycle. Both FIFOs keep sticky overflow and underflow bits, which the
FIFO register collects. A burst belongs to the user when it starts in mission
(state RUN) with no gap granted and no word check pending. Only words of such a burst raise rd_valid.
The logic does not know the read latency of the far end, so the first words of a burst are the
preamble's and the controller picks its data words. The rx FIFO starts reading when two words have
passed its pointer synchroniser, so the first data word can come a cycle or two earlier or later
from one burst to the next.

## Training

A write of CTRL.train starts training at once in IDLE, RUN or FAIL, and otherwise when the training or
gap in progress ends. `seq` raises gap_req for the whole of training, and the controller answers with
gap_gnt and holds rd_en, sending the pattern that far_mode names. The states and their codes, as
STATUS shows them:

| code | state | what happens |
|---|---|---|
| 0 | IDLE | after reset, until CTRL.train |
| 1 | GRANT | waits for gap_gnt and rd_en |
| 2 | BIAS | 64 cycles for the receive bias to wake |
| 3 | CAL | cal_en high while `offset_cal` sweeps all four thresholds from 0 to 63 and keeps each slicer's toggle code |
| 4 | PHASE | CTLE at code 2, eight phases (two swap settings, four delays of 15 codes from code 24), PRBS7 errors counted by the self-synchronous check |
| 5 | PERIOD | errors at every delay code from 0 to 127, giving codes per UI from two like edges and the middle of the first whole eye for the strobe |
| 14 | REGRANT | gap_req low until the controller ends the training read, then GRANT and BIAS again on a new read, and LOCK |
| 6 | LOCK | with far_mode 1, `word_lock` tries each slip, then each slip with the other exchange, until 8 words in a row read 0x00FF |
| 7 | ADAPT | 24 blocks of sign-sign LMS on the tap and both data levels |
| 8 | CENTRE | both edges of each phase, then the strobe to the middle of the common eye |
| 9 | TRIM | centring passes that step trim by one code until the even and odd eye centres agree within one code |
| 10 | RUN | trained, with reads and mission tracking |
| 11 | GAP | centring in a granted gap |
| 12 | CHECK | framing word check after a range move |
| 13 | SCAN | one eye-scan point in a granted gap |
| 15 | FAIL | training stopped until CTRL.train |

The phase search takes the phase with the fewest errors, and a second checker that sees each bit pair
exchanged decides the exchange. A time-out of one measurement restarts the read path and measures again,
twice at most. A phase that still times out counts as closed, and only a search with no open phase
fails.

Word lock always runs on a new read. A swap hands rx_div the other strobe edge, which always comes
later, so within one burst every toggle of swap moves the word boundary by one bit, while a new burst
places it from the swap setting alone. After the phase search, which sets swap and clears it again,
and after a range move in CENTRE, the sequencer therefore drops gap_req (REGRANT) until the controller
has ended the read, and locks once the new one has run for the 64 cycles of BIAS.

After word lock, ADAPT and CENTRE alternate at each CTLE code, from code 2 down to 0, until a round moves
neither the LMS codes nor the centre by more than one code, or after 8 rounds. The width of the last
centring is kept per code, and the widest CTLE code is then trained once more and trimmed. The FFE code
is taken at code 0 from h1 = tap x 2.2 mV and h0 = (data level - zero point) x 2.0 mV, the threshold
step that `lms` assumes. It is the number of post slices k of 12 nearest to h1 / (h0 + h1), at most 3.

LMS is data-aided in training. The expected bits come from the PRBS7 reference checker, which reseeds
itself from the line whenever a word shows 5 or more errors. Only samples whose bit is a one vote. The
error bit raises the level of its own slicer, and the error bit equal to the previous bit raises the
tap. A block of 64 samples moves a code by one when its vote passes 8.

Centring counts the errors of each phase apart. Each half of the interleave is itself a PRBS7 sequence,
so each is checked self-synchronously on its own, and one slicer's errors never enter the other's
count. Each delay code is judged over 64 words (512 bits a phase), and a phase is closed there when it
shows more than one error flag. The strobe then goes to the middle of the eye that both phases share.

## Mission

In RUN with CTRL.mission set, LMS follows the tap and data levels decision-directed on every read word,
and centring asks for a gap 65536 cycles after its last run. Centring in a gap runs as in TRIM, so trim
also follows any change of the even/odd skew, such as the one a swap can bring. The gap protocol is as
follows.

1. `seq` raises gap_req.
2. The controller raises gap_gnt and holds rd_en with the pattern of far_mode (2) for at least 1024
   words, for as long as gap_req stays high.
3. Centring runs, and gap_req falls once the strobe sits at a valid code.
4. A controller that needs the bus drops gap_gnt and waits for gap_req to fall. Centring then stops and
   returns the strobe, one code a step, to the code it started from (after a range move, to the moved
   code) before gap_req falls.

After a gap, `seq` raises no new request until the controller has dropped gap_gnt, so each gap is a
read burst of its own.

When the centre comes within 24 codes of either end of the delay line, centring first makes a range
move. It toggles swap and moves the code by one UI towards the middle, one code every 4 cycles. Codes
per UI is the distance between two like edges at one swap setting. Once clk_o is trimmed this is the
shift that brings an edge back after a swap, and it is never the eye's width. Near the top end the move
is a net shift of zero. Near the bottom end both the swap and the code move the sampling one UI later,
an even shift. No even shift calls for an exchange, but the slip can change, so after every range move
the word boundary is checked on the framing word in the next gap (state CHECK), which is a new burst
for the reason given under Training. Reads stay held off until that check has passed. A range move
made by the centring passes of TRIM is checked the same way.

With CTRL.scan set, each gap measures the point in SCAN_ADDR instead. The strobe moves there one code a
step, vref is set to the point's code, 64 words of errors are counted, and both codes are restored
before the gap ends. Writing SCAN_DATA acknowledges the result and steps SCAN_ADDR to the next delay
code, and after code 127 to the next vref code.

## Failures and time-outs

Calibration fails when a slicer never toggles or toggles on the first or the last step. STATUS.cal_fail
is then set, the CAL register names the slicers, and the sequencer stops in FAIL. Every training state
has a time-out of 32768 cycles (131072 for PHASE and TRIM). A time-out sends `seq` to FAIL with the state
recorded in STATUS. Each engine also ends by its own counts, which is how GAP, CHECK and SCAN end when
the line stops. A failed word check in mission clears trained.

## Registers

| address | name | fields |
|---|---|---|
| 0 | CTRL | 0 train (pulse), 1 mission, 2 override, 3 scan, 4 tx_prbs, 5 clear counters (pulse), 6 count self-synchronous errors instead of reference errors |
| 1 | STATUS | 3:0 state, 4 trained, 5 cal_fail, 9:6 state that timed out, 13:10 slip, 14 swap, 15 exchange |
| 2 | FIFO | sticky bits, cleared by writing 1 (0 tx overflow, 1 tx underflow, 2 rx overflow, 3 rx underflow) |
| 3 to 12 | CODE_VREF, CODE_BOOST, CODE_TAP, CODE_THR_DE, CODE_THR_DO, CODE_THR_EE, CODE_THR_EO, CODE_DLY (6:0 dly, 7 swap), CODE_TRIM, CODE_FFE | codes in use, writable only under override |
| 13, 14 | ERR_LO, ERR_HI | PRBS7 error count, saturating at 2^32 - 1 |
| 15, 16 | BITS_LO, BITS_HI | bits counted, saturating |
| 17 | SCAN_ADDR | 6:0 delay code, 13:8 vref code |
| 18 | SCAN_DATA | 14:0 errors over 1024 bits (all ones without words), 15 valid |
| 19 | EYE | 6:0 width of the last centring, 14:8 codes per UI |
| 20 | CAL | 3:0 failed slicers (de, do, ee, eo), 4 calibration timed out |

Setting override copies the codes in use into the CODE registers, so no code jumps. The training engines
keep running under override, but the AFE takes the CODE registers.

## Verification

The runs below are `make lint`, `make synth`, `make benches` and `make reset` in `rtl/`, the last of
which runs `benches/reset/run.py`, and the logic bench of the next section. Every bench uses fixed
seeds.

| check | run | result |
|---|---|---|
| lint | `verilator --lint-only -Wall` on every module, top `core` | no warning |
| synthesis | Yosys `read_slang`, `synth -top core`, fails on any latch cell | no latch, 9630 generic cells of which 1686 are flops |
| reset | Icarus, all inputs known and all clocks running, every output of `core` read 100 cycles after reset | unknown_outputs = 0 |
| reset script | `python3 -m pytest benches/reset/test_run.py`: x and z counted, a missing output, a garbled line, an unfinished run | 6 passed |
| prbs7 | known first words from the all-ones seed, period 127 with 64 ones, clean streams at four bit offsets, one planted error (1 reference error, 3 self-synchronous flags, 3 flags in its own phase only) | 20 passed |
| fifo | rck (or tck) phase stepped over one wclk period in 16 steps with 400 words each way, then the reader stopped and the writer stopped | 37 passed, no word lost, 3 to 5 words stored, overflow and underflow sticky |
| rx_gear | 16 stream offsets, each found by exactly one slip and each by a different one, error bits at their data positions at every slip and both exchanges, one word every second cycle while the slip changes, and word lock from slip 0 at all 32 alignments | 52 passed |
| offset_cal | behavioural slicers with noise, with offsets inside the trim, one beyond either end, toggles on the first and last step, and no words | 10 passed, cal_fail without a hang, a time-out without words |
| train | `core` around an idealised read channel: strobe skew at 8 points over one UI, a drift of 150 ps in mission with range moves and user reads compared, gaps cut short by user reads, scan points, write bursts of counting words and of PRBS7 read back from txd, no FIFO flag raised, and a slicer offset beyond its trim | 93 passed |
| logic bench | `python3 benches/logic/run.py`: `core` on the model, see below | 43 cases, 1 failure |
| logic runner | `python3 -m pytest tests/test_logic_runner.py`: counts, a FAIL line, a missing count, a garbled case line, an unfinished run, model assertions | 9 passed |

The train bench stands in for the real-number model with an eye of a set width per CTLE code, a post
cursor per CTLE code and slicer offsets. Its checks come from those settings, fixed before each run.
The OpenROAD flow has not been run on this logic.

## Logic bench

`benches/logic/run.py` builds `core` with `afe_model` and `dram_model` under Verilator, top
`benches/logic/logic_tb.sv`, and runs it once for each setting below, two runs at a time, on the tt
parameter file and channel tables of `make -C model params tables` with 48% strobe duty. It prints
one line a case, then `failures` and `cases`, and exits 1 when the build fails, a run stops or ends
before its counts, a case line cannot be read, or the model raises an assertion. `signoff sim
signoff/pilmux.toml logic` runs it.

The bench makes `wclk` on the model's grid, 16 UI a cycle, and stands in for the controller. It
grants every gap_req as a training read with the pattern that far_mode names, and it issues user
reads with a pattern of its own choosing. The far end starts each read 160 UI after rd_en rises and
stops it 4 cycles before rd_en falls, so that no read clock runs without ODT. The strobe reaches the
AFE 100 ps plus the case's skew after its data. `core` runs with a rerun interval of 4096 cycles, so
that mission centring comes round often in a short run.

User words go into the far end's memory behind 24 words of zeros and are read back in a user burst.
They pass when every word appears once and in order, after zeros only. PRBS7 on rdata is checked
self-synchronously from the ninth word of the burst, and its ones must lie between 45% and 55%.

| case | setting | passes when |
|---|---|---|
| train_9db, train_3db | training on each channel, then 48 words (0x0001, 0x8000, 0xA5C3 and others) and 200,000 PRBS7 bits read | trained, words right, no PRBS7 error, no FIFO flag, no word at rdata outside a user burst |
| ffe_9db, ffe_3db | the FFE code after training | k of 12 nearest to h1 / (h0 + h1) of the model's cursors at CTLE code 0, or either neighbour when that ratio lies within 0.15 of a rounding point |
| cal_fail | slicer offset sigma of 100 mV in the parameter file | FAIL with cal_fail, CAL naming exactly the slicers beyond 31 steps, and no offset within 3 steps of that |
| skew_000 to skew_200 | strobe-to-data skew from 0 to 2 UI in steps of 0.25 UI | as train_9db with 20,000 bits |
| skew_ff_000 to skew_ff_200 | the same, with the ff corner's strobe line steps on the tt delay of code 0 | as above |
| slip_00 to slip_15 | the strobe delayed by 0 to 15 UI, which moves the first bit of a burst's words by one bit each | as above |
| read_write_read | a read, 1000 cycles of PRBS7 written into the far end's receiver at the trained FFE, a read | both reads right, no error over more than 15,000 bits at the far end |
| rck_phase | `wclk` moved one UI later 16 times, 400 cycles apart, during one PRBS7 read | no PRBS7 error, no FIFO flag, words right afterwards |
| idle_gap | mission; three gaps granted until gap_req falls, then three cut short after 600 cycles by a user read | far_mode 2 in every gap, each cut gap ends with the strobe at the code it started from before gap_req falls, every read right |
| range_move | mission with the strobe drifting 0.0005 ps a cycle, user reads throughout, until 30,000 cycles after a range move | a swap, every read right, no strobe code step over one code while rd_en is high, codes per UI within 2 of the model's UI over its step, still trained |

Results of `signoff sim signoff/pilmux.toml logic` (logic, on the model with typed parameters):

| case | result |
|---|---|
| train_9db, train_3db | pass, trained in 76,549 and 81,413 cycles, both at CTLE code 1 and trim 7, with 200,201 PRBS7 bits each read without error |
| ffe_9db | pass, ffe 3 against 3.04 from the model's cursors |
| ffe_3db | FAIL, ffe 0 against 1.11 from the model's cursors (see Design notes) |
| cal_fail | pass, FAIL with cal_fail after 3,333 cycles, CAL 1111 for offsets of -95.6, 81.2, -105.5 and 75.5 mV |
| skew_000 to skew_200 | 9 of 9 pass, 76,549 to 97,797 cycles to train, dly 30 to 74, swap 0 |
| skew_ff_000 to skew_ff_200 | 9 of 9 pass, 82,693 to 99,845 cycles to train, dly 31 to 81, swap 0 |
| slip_00 to slip_15 | 16 of 16 pass, at slips 13 down to 0 and then 15 and 14, exchange 0 |
| read_write_read | pass, 15,993 bits written at ffe 3 without error |
| rck_phase | pass, 111,561 PRBS7 bits without error over the 16 steps |
| idle_gap | pass, 3 full gaps and 3 cut short, all 3 codes restored, 30 reads right |
| range_move | pass, one swap after 50 ps of drift, 126 reads right, codes per UI 58 against 58.2 |
| whole run | 43 cases and 1 failure, from 37 runs in 507 s of CPU (4.7 minutes on two jobs), with trim at 7 in every run |

The run of train_9db writes every code change to `build/logic/training_trace.csv`, and
`benches/logic/plot_trace.py` draws the training part of it.

![Codes against wclk cycles while training on the 9 dB channel](plots/training_trace.png)

Three things in the bench work around the model. While cal_en is high, `afe_model` never samples its
read channel, whose events then pile up until the channel stops the run, so the bench folds them at
each `wclk` edge. A swap lengthens one rck period by a UI, which the deserialiser's period assertion
reports. run.py excuses that assertion within two `wclk` cycles of a swap and fails the run on any
other. The strobe skew is applied by a process that finds each rise of the far end's strobe at
mid-UI, because an always block relaying the strobe lost edges under Verilator 5.046.

## Design notes

- The LMS and centring engines judged "moved by more than one code" with the code plus one in the
  code's own width, so a level at 62 or 63 always counted as moved and every CTLE code ran all 8
  rounds (206,000 cycles of training on the model). The comparison is now one bit wider.
- A swap inside a burst moved the word boundary of that burst by a bit each time it toggled, but a
  new burst places it from the swap alone. Word lock ran in the training read after the phase search,
  whose swap had been set and cleared, so every user read came out two bits off. Word lock now runs on
  a new read (REGRANT), and the check after a range move runs in the next gap.
- The first data word of a user burst comes one or two cycles earlier in some bursts than in
  others, after the rx FIFO's pointer synchroniser. The bench finds the words by their place after
  the zeros, and a controller cannot count on a fixed read latency in words.
- The slicer threshold DACs reach 62 mV (31 steps of the assumed 2 mV), below the data level at the
  summing node (about 120 mV on the 3 dB channel at CTLE code 0). The LMS data levels end at code 63,
  so h0 is underestimated, the tap vote carries little information and the 3 dB FFE code comes out 0
  where the model's cursors give 1. The 9 dB code of 3 is right, but from a level at the same end.
  This stays open until the threshold step is measured.
