Design review
=============

The plan was reviewed twice before circuits existed, by reading only. The first round found nine
faults (DR1 to DR9); the plan carries each fix. A second reading found six further cases (R1 to R6),
entered here with the part of the design that answers them. Each row names the test or run that
covers it; the status of each is kept in the review table of the documents (Review status).

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 20

   * - Id
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
   * - DR1
     - The DFE loop was timed to a full UI, but the other phase samples half a strobe period later:
       at ss 110 C with 48% strobe duty and 1 ps skew, clk_o follows clk_e by 67.5 ps and a tap that
       just meets 71 ps still carries about 16% of its step.
     - High
     - Loop budget of 62 ps at ss with doubled wire loads (slicer 38, SR latch 8, tap 16); clk_o trim
       in ck_split.
     - dfe bench: settling from the deciding edge, and the residual at the other phase's own edge
       with 48% duty.
   * - DR2
     - A 6-bit strobe delay line cannot hold its range and step over corners, nor make the one-UI move.
     - High
     - 7-bit line of MOS-gate unit loads; the one-UI move is ck_split's clock swap.
     - dly bench at ff 0 C and ss 110 C with doubled wire loads; cksplit bench (swap without a runt).
   * - DR3
     - The read eye width budget summed to 0.40 UI and left out duty, skew, noise and quantisation.
     - High
     - Per-phase clk_o trim, finer delay step, noise term, ISI allowance 0.22 UI: margin 0.23 UI.
     - Budget script and the model bench at 48% strobe duty (not built yet).
   * - DR4
     - A 4-bit DFE tap gives 15 steps, and its range falls with the supply at ss.
     - High
     - tap[4:0] as 31 thermometer unit cells, at least 60 mV at ss.
     - dfe bench at ss 110 C; mismatch bench (not built yet).
   * - DR5
     - CTLE boost and flatness were budgeted at tt only, while resistors and capacitors spread 20%.
     - High
     - Top code at least 5.5 dB at ff 0 C with doubled wire loads; code 0 pole at least 14 GHz at ss;
       MOS-gate degeneration capacitance.
     - ctle bench at every corner and with doubled wire loads.
   * - DR6
     - The write FFE was tied to the read CTLE code, which leaves too little de-emphasis at ss.
     - Medium
     - The FFE code has its own register, trained from h1/h0 at the flat CTLE code.
     - Logic bench case per channel; lane write eye at ss with the trained code (not built yet).
   * - DR7
     - Training could not start: word lock came before any phase search, LMS before centring.
     - High
     - Coarse phase search with a self-synchronous PRBS7 check in quarter-UI steps at the top CTLE
       code, then word lock, then LMS and centring alternately.
     - Logic bench case sweeping the strobe-to-data skew over one UI (not built yet).
   * - DR8
     - The read energy included the always-on transmit CML.
     - High
     - tx_en and rx_en power each direction down; separate VDD_TX and VDD_RX; energy per burst.
     - Lane energy per supply and direction; turnaround run for the wake time.
   * - DR9
     - The strobe termination was left free while its budget fits none.
     - Medium
     - Differential 2 x 50 ohm with a decoupled centre tap, 2.7 mW budgeted.
     - Lane read energy, with and without doubled wire loads.
   * - R1
     - PRBS7 cut into 16-bit words is a valid PRBS7 word sequence at every bit slip, so word lock on
       PRBS7 alone can settle on a rotated word.
     - High
     - A framing word whose 16 rotations all differ sets the bit slip before PRBS7; the logic bench
       compares ordinary words at rdata.
     - Logic bench (not built yet).
   * - R2
     - After a write burst rx_div can restart in any of four phases, so the stored bit slip is wrong
       for every later read.
     - High
     - rx_div and rx_gear are held in reset until strobe_rx has settled and released at a defined
       point of the read preamble.
     - deser bench reset case; read-write-read case in the logic bench (not built yet).
   * - R3
     - The strobe range move (swap plus a one-UI code move) was paired with an even/odd exchange in
       rx_gear, which the net sampling shift of zero UI does not call for.
     - Medium
     - rx_gear exchanges even and odd only when the net sampling shift is an odd number of UI; the
       word boundary is checked after the move.
     - Logic bench case forcing the move (not built yet).
   * - R4
     - Centring in idle gaps had no agreed pattern, gap length or stop: an undriven POD line reads
       all ones and a user read during the sweep is corrupted.
     - High
     - A request and grant for the gap, with its minimum length and PRBS7 plus strobe from the far
       end; reads are held off until a valid code is restored.
     - Logic bench (not built yet).
   * - R5
     - The txd handover from the logic to the serialiser had no timing window, so a corner can move
       txd across a select window.
     - High
     - The ser bench measures the txd window against tck; the flow constrains txd to it; the lane
       is run with txd at both limits.
     - ser_window bench at every corner (rows txd_window_early, txd_window_late); lane with txd from
       kit flip-flops on tck (rows txd_launch_early, txd_launch_late); flow constraint and lane at
       both limits (not built yet). Flip-flops on the former tck lost bits at tt and ss: fixed.
   * - R6
     - A 100 ps strobe line is shorter than one UI plus the widest eye plus drift (about 120 ps).
     - High
     - dly_line sized for at least 125 ps at ff 0 C with doubled wire loads, steps within 3 ps.
     - dly bench at ff 0 C with doubled wire loads; skew sweep over 2 UI in the model (not built yet).

Review of the logic and model plan
----------------------------------

A reading of the logic, model and strobe sections of the plan after the first lane found five more
cases (DR10 to DR14).

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 20

   * - Id
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
   * - DR10
     - Idle-gap centring ran with the receiver off and no pattern: in a bus-idle gap every code
       counts 0 errors over 0 bits and centring settles anywhere.
     - High
     - The grant is a training read: rd_en held for at least 1024 words with PRBS7 and strobe, and
       errors count only over a minimum number of bits.
     - logic bench idle-gap case; model ramp with reruns.
   * - DR11
     - The strobe margin counted off-centre terms at half weight (0.185 UI with edge error against
       0.20).
     - High
     - Quantisation, drift and edge error come off one side in full; clk_o trim in training.
     - model/budget.py prints every term; model ramp strobe margin.
   * - DR12
     - 4-entry Gray FIFOs cannot carry a word a cycle between equal-rate clocks; rx_gear cannot
       stall, so words drop.
     - High
     - 8 entries, reads from half full, sticky overflow and underflow.
     - logic bench case stepping the rck-to-wclk phase over one wclk period; rtl fifo bench.
   * - DR13
     - Codes per UI taken from the eye's width (32 instead of 59.5) land the strobe on the crossing,
       and the range move's even/odd exchange swaps every bit pair.
     - High
     - Codes per UI from the same edge after a swap; the code stepped one at a time; no exchange on
       a zero net shift.
     - logic bench forced range move with rdata compared.
   * - DR14
     - A 100 ps line at ff 0 C is below one UI plus the eye plus drift: for 12% of skews no setting
       holds both edges.
     - High
     - At least 125 ps at ff 0 C with doubled wire loads.
     - dly bench at ff 0 C with doubled wire loads; logic bench skew sweep at the ff step size.

Review of the first lane
------------------------

A reading of the first lane's netlists, benches, logs and plots, with the dfe and ctle benches rerun
at ss 110 C, found six faults (LR1 to LR6).

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 20

   * - Id
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
   * - LR1
     - The write compare decided each bit at a level and phase chosen afterwards from the same bits,
       so write errors were 0 whenever the eye was open at any phase.
     - High
     - The bench DRAM's write receiver trains its VrefDQ and phase on a clock pattern ahead of the
       compared bits and holds both for the run; the eye width is the widest 50 mV rectangle at one
       level.
     - measure test of a tilted eye (one-level width below the per-phase width); lane write rows at
       every corner.
   * - LR2
     - strobe_rx was single-ended: 10 mV of common mode moved the edge about 3 ps.
     - High
     - A differential receiver; both legs reach the output; off with nb_rx at 0.
     - strobe bench: a 20 mV common-mode step moves the edge under 0.5 ps; duty at the lane's swing.
   * - LR3
     - The dfe_sum tail sat in triode at ss 110 C (gain 0.55 from the CTLE output).
     - High
     - Tail headroom at the CTLE's output common mode; gain of 0.8 or more.
     - dfe bench prints the tail's margin and the gain at every corner.
   * - LR4
     - The dly bench drove the strobe chain with 0.84 V differential and forced the receiver's state.
     - Medium
     - The bench drives through the strobe source and its channel ladders, lets the receiver settle,
       and steps every code in one transient.
     - dly bench at every corner.
   * - LR5
     - Write energy counted only the DRAM resistor's dissipation.
     - Low
     - VDDQ times the DRAM termination supply's current is counted.
     - lane energy per supply.
   * - LR6
     - The read deck had no operating point at most strobe delay codes.
     - High
     - No net lacks a DC path; the singular points are BSIM-CMG inner nodes under the sparse
       solver's gmin and source stepping. The lane finds each deck's operating point with the KLU
       solver and starts the transient from it.
     - lane_op bench (make lane-op): short read runs at every 16th dly code and both tap ends, at
       each corner.

Second review of the lane
-------------------------

Two readings of the lane, one of the circuits and benches and one of the logic, the model and the
training, each working cases through the netlists, logs and the logic bench, found five circuit
faults (CR1 to CR5) and six in the logic and training (TR1 to TR6).

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 20

   * - Id
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
   * - CR1
     - The bias regulated a current into a diode reference, not the swing, and the three-high CML
       stacks had no headroom: at ss with fast passives (rs = cs = 0.8) a mux_latch tail sat 68 mV
       below V_DSAT and ser8 gave 74 mV with 12 of 40 bits wrong.
     - High
     - A swing loop: a replica of the three-high stack with its load drives nb; every stack
       saturated at 1.25 I_u at ss 110 C.
     - The rows ``bias_swing_tx``, ``bias_swing_rx`` (every corner) and their ``_x3`` and ``_x4``
       twins (bias bench), ``ser_bits_x3`` (ser bench), ``dfe_tap_range_x3``,
       ``dfe_tap_settle_x3``, all at ss 110 C with rs = cs = 0.8 on the bias cell, and the slicer
       at x3 in ``make crossed``. The receive swing at x3 and x4 is still open (``signoff/pending``).
   * - CR2
     - The error slicers' threshold DAC could not reach the data level (top code 54 to 120 mV against
       120 to 180 mV), so the error thresholds trained to 63 and LMS left the tap at 0.
     - High
     - The error level from bias units into resistor loads at the summing node, at least 250 mV at
       every corner; the slicers' DAC trims offset only.
     - dfe bench prints the error level's range at every corner; trained codes strictly inside
       their ranges (not built yet).
   * - CR3
     - clk_o trim ended at its top code at every corner: the chain's offset and the strobe's 46.7%
       duty need more than the one-sided range.
     - Medium
     - A two-sided trim of at least +/-8 ps about the chain's own offset.
     - cksplit bench through strobe_rx and dly_line at 48% strobe duty at every corner; trained trim
       inside its range (not built yet).
   * - CR4
     - Devices with drain and source on one node (dly_line's unit loads, ck_split's trim loads, the
       CTLE's MOS capacitors) left operating points singular without a 1 Gohm shunt and a raised
       gmin, and stopped 2 ps transients; no device carried junction areas.
     - High
     - Switched-capacitor loads whose inner nodes are held at every code; every device gets junction
       areas and perimeters from the kit's layout rules in the netlist step, which refuses a device
       with drain and source on one node; no deck sets rshunt or gmin.
     - tests/test_leaf_netlist.py; lane_op bench (make lane-op) at every corner and with doubled wire
       loads; dly, dfe and the lane's decks at their 2 ps step with no rerun.
   * - CR5
     - The CTLE's top boost fell to 4.05 dB at ss with fast passives: its MOS degeneration capacitor
       fell from 90 to 66 fF near threshold and its tail sat in triode.
     - High
     - Degeneration by ideal capacitors behind a switch; the tail saturated at 1.25 I_u; the top code
       placed for 0.8 R.
     - ctle bench at the locked corners, and the project's row ``ctle_boost_top_x3`` (ctle bench at
       ss 110 C with rs = cs = 0.8): the tail on a local low-density mirror keeps 56 mV over V_DSAT
       there, and the top code gives 6.46 dB with the swing-loop bias (schematic).
   * - TR1
     - Every write burst lost its last four words: tx_en followed wr_en while oe reached the driver
       four words later.
     - High
     - tx_en generated on tck from the word stream, up a wake time before the first oe and down
       after the serialiser's latency.
     - logic bench case reading back a whole written burst (not built yet).
   * - TR2
     - A cut CHECK gap left gap_req high for good.
     - High
     - Every path out of a gap clears released.
     - logic bench cases cutting CHECK and SCAN gaps (not built yet).
   * - TR3
     - A gap cut during a strobe range move ended one UI off.
     - High
     - The home code moves with the range move.
     - logic bench case cutting a gap during the move (not built yet).
   * - TR4
     - Leaving override jumped the strobe to a code the engines chose blind (48 of 48 words wrong at
       ss).
     - High
     - The engines freeze under override and load from the CODE registers on release.
     - logic bench case leaving override at ss (not built yet).
   * - TR5
     - The reset test could not fail on a flop without reset.
     - Medium
     - A 0-to-1 reset edge, clocks as the AFE gives them, every output checked at every edge.
     - reset test with a planted no-reset patch as its fault (not built yet).
   * - TR6
     - The FFE code was computed from two step sizes typed into the RTL.
     - High
     - h1/h0 from the error levels split by the previous bit, in one unit.
     - logic bench FFE cases on parameter files measured at every corner; the lane's write eye with
       the trained FFE (not built yet).

Third review of the lane
------------------------

A reading of the circuits and benches with probe decks of single blocks (the bias loop's gain,
start-up and replica offsets, the ser bench with the post path timed, the txdrv bench at x5, the
strobe bench with pad capacitance), and lanes trained at their own corner, found six faults
(CR6 to CR11). The loop's stability (phase margin 74 to 96 degrees), its start-up from 0 V and its
single crossing were checked and hold.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 20

   * - Id
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
   * - CR6
     - Every swing hangs on one unit device: the replica's 4-fin tail sets about 155 tails, and a
       3 sigma offset (10.6 mV) moves the transmit swing to 353.6 mV at ff 0 C with slow passives
       and 273.1 mV at ss with fast passives; the ctle and dfe_sum mirror references are one unit.
     - High
     - References of several units at the tail's own density, at most 3% of swing for a 3 sigma
       offset of any one reference device; 50 mV of drain room on the loop amplifier.
     - bias bench with each reference device at +3 and -3 sigma at x3 and x4 (not built yet).
   * - CR7
     - The post tap reaches the driver 9.8 to 13.6 ps early, because the mux_latch's clock-to-output
       is 8 to 10 ps longer than the cml_latch slave's; the posttap bench drives d from ideal sources.
     - High
     - Main and post launched alike; the posttap bench fed by ser8.
     - ser bench ``post_skew_ps`` within +/-2 ps at every corner; the write eye at ss 110 C (not
       built yet).
   * - CR8
     - The pending reason of the txdrv bench at x5 was untrue: it stops at 2.928 ns on
       ``epp#branch`` with junction areas and runs to its end without them.
     - Medium
     - Find the junction that stops it and mend the circuit or deck.
     - Rows ``txdrv_rise_x5`` and ``txdrv_fall_x5`` (txdrv bench at tt with vdd 0.665 V and vddq
       0.735 V). The stop came with the bench's controls at 0.7 V above that vdd and its ideal
       sources on the input inverters' gates; the controls follow vdd and the sources drive through
       100 ohm (``docs/failures.md``, Transmit back end). The ``oeb`` node's 0.2 to 0.3 V movement
       found on the way stays open (``txdrv:oeb`` in ``signoff/pending``).
   * - CR9
     - The strobe pins had no pad capacitance, so the strobe channel lost 0.7 dB less at 7 GHz and
       3.6 dB less at 21 GHz than the data's.
     - Medium
     - The DRAM's 200 fF on each strobe leg (``strobe_source``) and the IP's pad cell on dqsp and
       dqsn (``pilmux_afe``), in every deck that carries the strobe.
     - lane, dly and strobe benches and training's strobe decks with the pads; the strobe duty and
       delay figures come from those runs. The cksplit bench drives ck_split from a clock through
       kit inverters and carries no strobe.
   * - CR10
     - The swing loop's amplifier is thin at the crossing: 16.7 dB of loop gain at ss with fast
       passives, and a -20 mV replica offset takes its output pmos out of saturation.
     - Medium
     - Amplifier devices with at least 50 mV of drain room at every corner and crossing.
     - bias bench prints the amplifier's device margins and loop error at every corner and crossing
       (not built yet).
   * - CR11
     - The lane could not train at ss or ff: training's block decks had no operating point at ss
       110 C (a slicer's thermal node) and ff 0 C (a gate-load stand-in with drain, source and body
       on ground), and CI's lane ran codes trained at tt.
     - High
     - Real next stages as the decks' loads; every deck that training or the model runs reaches its
       operating point at every corner and temperature end.
     - ``make training-decks`` at tt, ss and ff, both temperature ends and doubled wires; CI's lane
       trained at its own corner.
