# Receiver front end: ctle and vref_dac

The read path's first stage. The pad (POD: high VDDQ, low 0.4 VDDQ, ODT 60 ohm to VDDQ) is compared
against a reference from a 6-bit ladder by one CTLE stage with three boost codes; its differential
output drives the even and odd `dfe_sum` input pairs. Schematics: `cells/ctle.sch`, `cells/vref_dac.sch`.
Benches: `benches/ctle.sp` (AC, every code, linearity, cal), `benches/vref_dac.sp` (all 64 codes),
`benches/ctle_pulse.sp` (one read bit through the 9 dB channel, cursors per code; 4 minutes a corner).

## Ports

| cell | port | dir | level | note |
|---|---|---|---|---|
| ctle | inp | in | 0.28..0.70 V at tt | the pad; about 3.7 fF, 0.4 fF while cal_en is high |
| ctle | vref | in | 0.37..0.62 V | gate only, no DC current |
| ctle | outp, outn | out | CM 0.45..0.51 V | outp rises when inp > vref |
| ctle | boost0, boost1 | in | CMOS on vdd | code = 2 boost1 + boost0; 0 flat, 1 mid, 2 top, 3 acts as 2 |
| ctle | cal_en | in | CMOS on vdd | high: pad side opened, both gates on vref |
| ctle | nb | in | | bias reference gate (Design conventions, Bias); one unit device, each tail 6 I_u through a local mirror |
| ctle | vdd, vddq, vss | supply | | vdd is VDD_RX; vddq only biases the input gates' pmos bodies |
| vref_dac | code0..code5 | in | CMOS on vddq | binary, code0 the least significant |
| vref_dac | vref | out | 0.55..0.85 VDDQ | about 6 k ohm, decoupled by 2 pF |
| vref_dac | vddq, vss | supply | | |

## Circuit

**ctle.** One pseudo-differential pair (slvt, 4 fins x 16) against vref, each source on its own tail of
6 I_u (about 300 uA at tt), 700 ohm loads. The pad's common mode of 0.7 VDDQ leaves only 0.18 to
0.26 V across the tails, hence slvt input devices sized for moderate inversion and tails at a low
current density. The tails do not mirror `nb` directly. One unit device on `nb` (N30) feeds a pmos
mirror of 4 fingers a side (N31, N32), which drives a local diode of 6 fingers (N33) on `nbl`, and
each tail is 36 fingers on `nbl`. At a sixth of the unit's density the tails' V_DSAT is 82 to 114 mV
instead of about 0.2 V, so they stay saturated at ss 110 C with fast passives, where the bias cell
gives the most current for the least headroom. The pmos diode's low density keeps the unit's drain
above 0.34 V, so the unit stays saturated there too. Both tails share `nbl`, so an error of the local
mirror moves only the common mode of the two currents. The local mirror draws two units from vdd.
Between the sources:

| code | degeneration between sources | capacitor switch N7 |
|---|---|---|
| 0 | 2 k \|\| 0.9 k \|\| 1.2 k, about 440 ohm | off |
| 1 | 2 k \|\| 0.9 k, about 640 ohm | on |
| 2 | 2 k | on |

Each source drives a capacitor of 120 fF ({120f*cs}, C3 and C4) to a node of its own (`ma`, `mb`), and
an lvt switch of 4 fins x 32 (N7, gate `cg`, the inverse of t0) joins `ma` and `mb` at codes 1 and 2,
which puts 60 fF between the sources. The branch's series resistance at 7 GHz, 38 ohm at tt and
50 ohm at ss (58 ohm with fast passives), is small beside the 380 ohm that the two capacitors present
in series at 7 GHz (316 ohm at ss). The switch and its wiring add about 4 fF, so the capacitance is
63.3 to 64.9 fF times cs at every corner and crossing run, a spread of 2.5% beyond that of cs. A 20 k
resistor from each of `ma` and `mb` to vss sets their DC level at every code. At 0 V the switch has its
whole gate drive, and at code 0, with the switch open, each capacitor sees only its 20 k, far above the
440 ohm of degeneration. Code 0 therefore stays flat even though it carries enough degeneration to stay
nearly linear over the pad swing. Pull-downs switched by the complement were not used because at code 0
they would tie each capacitor from its source to vss and peak the flat code.

The capacitors spread with cs as the resistors do with rs, so the code-2 zero, about 1/(pi R1 C), moves
with both: 1.3 GHz at tt, 0.9 GHz at ss and 2.1 GHz at ff. The value is set by ff, where both passives
are fast and the zero is highest, and 120 fF leaves 8.0 dB of boost there. 4 fF on each output, with
the `dfe_sum` load, puts the output pole near 28 GHz (21 GHz at ss with doubled wires), so code 2 peaks
at 7 to 15 GHz instead of 18 to 20 GHz, and code 0 droops by 0.25 to 0.65 dB at 7 GHz.

For cal_en, transmission gates (nmos and pmos, the pmos body on vddq since the pad reaches VDDQ) open
the pad side and tie the pad-side gate to vref; the vref side carries a matching always-on gate.

**vref_dac.** A voltage-mode R-2R ladder (R = 20 k) driven by code buffers on vddq, so that a one is
exactly VDDQ; a dummy on-nmos in the 2R termination matches the drivers' pull-down. Two resistors at the
output set the offset and the scale: vref = VDDQ (0.55 + 0.3 code / 63). The decoupling is split 1.4 pF
to vddq and 0.6 pF to vss, like the pad level itself, so supply noise moves vref as it moves the pad.
After a code change it settles to half a step in about 85 ns at ss (time constant 12 ns at tt).

## Figures

`benches/ctle.sp`: the pad held at its mid level (0.7 VDDQ) through the ODT ({60*rs}) in parallel with
the DRAM's 40 ohm, 150 fF of pad, vref from a `vref_dac` at code 32, outputs loaded by two `dfe_sum`
cells (taps at code 0). The bias cell, fed with 10 uA of reference current with rx_en high, biases the
ctle and both summers. Gains are v(outp, outn) over v(inp, vref), DC at 1 MHz. The tail figures are
for the pad-side tail N3 (`tail_ua`, `tail_v`) and the worse of the two tails (`tail_vdsat_mv`,
`tail_margin_mv`, which is V_DS - V_DSAT). `degen_c_ff` and `degen_r_ohm` are the code-2
degeneration branch between the sources at 7 GHz, the switch included, as a series C and R.
Schematic figures (ngspice on the xschem netlists) at each corner's own temperature, doubled wire
loads (cw = 0.30 fF).

| figure | tt 25 C | ss 110 C | ff 0 C | row |
|---|---|---|---|---|
| boost_top_db, code 2, 7 GHz over DC (dB) | 9.64 | 9.43 | 8.06 | >= 5.5 |
| boost_mid_db, code 1 (dB) | 5.26 | 5.64 | 3.82 | |
| boost_low_db, code 0 (dB) | -0.43 | -0.65 | -0.25 | -1..1 |
| dc_gain0_db / dc_gain1_db / dc_gain2_db | 2.16 / -0.02 / -4.11 | 1.17 / -0.86 / -4.45 | 2.46 / 0.25 / -3.96 | |
| code 2 peak, over DC (dB at GHz) | 10.2 at 10.5 | 9.4 at 7.3 | 10.0 at 15.2 | |
| compress0_db, code 0, +/-0.21 V at the pad | -1.62 | -1.65 | -1.69 | |
| compress2_db, code 2 | 0.01 | -0.02 | -0.28 | |
| cal_gain_db, cal_en high, pad to output | -158 | -109 | -179 | |
| iu_ua, the bias cell's unit (uA) | 50.9 | 40.7 | 66.8 | |
| tail_ua (uA) | 303 | 243 | 410 | |
| tail_v (V) | 0.218 | 0.204 | 0.237 | |
| tail_vdsat_mv | 92 | 108 | 88 | |
| tail_margin_mv | 126 | 96 | 149 | budget > 0 |
| degen_c_ff / degen_c_of_cs_ff (fF) | 63.9 / 63.9 | 76.2 / 63.5 | 51.9 / 64.8 | |
| degen_r_ohm | 37.8 | 49.8 | 36.6 | |
| ctle_idd_ua, ctle from vdd (uA) | 708 | 567 | 957 | |
| power_mw, ctle + vref_dac (mW) | 0.51 | 0.39 | 0.73 | budget 1.5 |
| out_cm_v (V) | 0.488 | 0.461 | 0.505 | |
| output noise, 10 MHz-40 GHz, code 0 / 2 (mV rms) | 1.5 / 1.9 | 1.7 / 2.1 | 1.4 / 1.7 | |

The peak's frequency and the output noise come from the bench's own deck with a finer AC sweep
(50 points a decade) and a .noise analysis from the pad source added; the bench itself does not
print them. The normal wire loads (cw = 0.15 fF) change every figure by less than 0.03 dB.

The other temperature ends and the crossings of `tools/crossed_corners.py` (ctle bench, schematic).
The crossings are at cw = 0.15 fF, the temperature ends at cw = 0.30 fF; x3 at 0.30 fF gives the same
figures within 0.01 dB.

| point | boost_top_db | boost_mid_db | boost_low_db | tail_margin_mv | tail_vdsat_mv | tail_ua / iu_ua | degen_c_of_cs_ff | out_cm_v |
|---|---|---|---|---|---|---|---|---|
| ss 0 C | 10.37 | 6.03 | -0.68 | 102 | 87 | 5.56 | 63.4 | 0.480 |
| ff 110 C | 7.53 | 3.72 | -0.22 | 139 | 110 | 6.57 | 64.9 | 0.486 |
| x1: ss 0 C | 10.39 | 6.06 | -0.66 | 102 | 87 | 5.56 | 63.3 | 0.480 |
| x2: ff 110 C, 0.665 V, rs = cs = 0.8 | 7.41 | 3.77 | -0.22 | 108 | 107 | 6.20 | 64.8 | 0.454 |
| x3: ss 110 C, rs = cs = 0.8 | 6.72 | 3.76 | -0.25 | 71 | 114 | 5.55 | 64.3 | 0.491 |
| x4: ff 0 C, rs = cs = 1.2 | 11.51 | 6.30 | -0.71 | 175 | 82 | 6.57 | 63.8 | 0.487 |
| x5: tt, vdd 0.665 V, vddq 0.735 V | 9.60 | 5.50 | -0.39 | 155 | 90 | 5.92 | 63.9 | 0.466 |
| x6: tt, vdd 0.735 V, vddq 0.665 V | 9.51 | 5.08 | -0.41 | 98 | 93 | 5.96 | 63.8 | 0.511 |

At x3 the top code's peak is 7.5 dB over DC at 11.5 GHz (doubled wires), and the output noise is
1.5 / 1.8 mV rms at codes 0 / 2. The tails are saturated at every point, with 71 mV of margin at x3,
where the bias cell gives 1.38 times its ss 110 C unit current. With the tails' current restored
there, the top code holds 6.72 dB without moving its degeneration, so the codes stay as they were
and code 3 still acts as code 2. The tails carry 5.55 to 6.57 units, the spread of the local mirror
and of channel-length modulation across 0.18 to 0.26 V of drain voltage.

The table above was run on the former bias cell. On the swing-loop bias (`bias`, with the summers'
new tails as the CTLE's load) the ctle bench gives, at the locked corners and both temperature ends,
a top boost of 7.44 to 10.37 dB and a low code of -0.67 to -0.21 dB, and at x3 6.46 dB with 56 mV of
tail margin (ctle bench, schematic, tt/ss/ff at 0 and 110 C and ss with rs = cs = 0.8).

`benches/vref_dac.sp`: all 64 codes, loaded by a ctle's vref input, the ctle biased by the bias cell.

| figure | tt | ss 110 C | ff 0 C | budget |
|---|---|---|---|---|
| low_of_vddq, code 0 | 0.5519 | 0.5522 | 0.5519 | 0.55 |
| high_of_vddq, code 63 | 0.8492 | 0.8490 | 0.8493 | 0.85 |
| step_max_mv | 3.41 | 3.26 | 3.58 | <= 5 |
| step_min_mv (monotonic) | 2.16 | 1.85 | 2.29 | > 0 |
| power_max_mw | 0.033 | 0.025 | 0.045 | 0.2 |

At ss 0 C and ff 110 C and at the six crossings the largest step is 3.59 mV (ff 110 C) and the
smallest 1.20 mV (x3), and code 0 and code 63 stay within 0.0032 of 0.55 and 0.85 VDDQ (vref_dac
bench, schematic).

![boost per code](plots/ctle_boost.png)

## Read pulse through the 9 dB channel

`benches/ctle_pulse.sp`: the DRAM pin model drives one bit high after zeros through `channel9` to our
pad (60 ohm ODT, 150 fF), the ctle at each code, both `dfe_sum` loads, the bias cell fed with 10 uA
of reference current, doubled wire loads. Cursors are
differential at the ctle output, one UI apart, at the sampling phase that opens the eye most with one
DFE tap; the inner eye is the peak-distortion eye over 28 UI (h0 less the other cursors' magnitudes).
Schematic figures, each corner at its own temperature.

| corner | code | h0 (mV) | h1 (mV) | h1/h0 | eye, 1-tap DFE (mV) | eye, no DFE (mV) |
|---|---|---|---|---|---|---|
| tt 25 C | 0 / 1 / 2 | 290 / 326 / 302 | 98 / 35 / -7 | 0.34 / 0.11 / -0.02 | 162 / 223 / 225 | 64 / 188 / 218 |
| ss 110 C | 0 / 1 / 2 | 260 / 321 / 314 | 92 / 38 / 12 | 0.35 / 0.12 / 0.04 | 151 / 239 / 241 | 59 / 201 / 229 |
| ff 0 C | 0 / 1 / 2 | 291 / 283 / 239 | 97 / 44 / -5 | 0.33 / 0.16 / -0.02 | 158 / 178 / 171 | 61 / 134 / 165 |
| ss 0 C | 0 / 1 / 2 | 278 / 354 / 350 | 91 / 33 / 4 | 0.33 / 0.09 / 0.01 | 182 / 275 / 273 | 90 / 242 / 269 |
| ff 110 C | 0 / 1 / 2 | 258 / 251 / 217 | 88 / 43 / 4 | 0.34 / 0.17 / 0.02 | 136 / 154 / 151 | 48 / 111 / 147 |
| x1 (cw 0.15 fF) | 0 / 1 / 2 | 279 / 355 / 350 | 91 / 33 / 3 | 0.33 / 0.09 / 0.01 | 182 / 275 / 273 | 91 / 242 / 270 |
| x2 (cw 0.15 fF) | 0 / 1 / 2 | 227 / 225 / 198 | 77 / 39 / 6 | 0.34 / 0.17 / 0.03 | 121 / 138 / 135 | 44 / 100 / 129 |
| x3 (cw 0.15 fF) | 0 / 1 / 2 | 194 / 200 / 184 | 66 / 35 / 14 | 0.34 / 0.17 / 0.07 | 104 / 124 / 122 | 38 / 89 / 109 |
| x4 (cw 0.15 fF) | 0 / 1 / 2 | 366 / 457 / 428 | 118 / 28 / -37 | 0.32 / 0.06 / -0.09 | 222 / 346 / 312 | 104 / 318 / 275 |
| x5 (cw 0.15 fF) | 0 / 1 / 2 | 285 / 323 / 297 | 96 / 32 / -15 | 0.34 / 0.10 / -0.05 | 163 / 229 / 225 | 68 / 198 / 210 |
| x6 (cw 0.15 fF) | 0 / 1 / 2 | 292 / 325 / 304 | 101 / 41 / 4 | 0.34 / 0.13 / 0.01 | 162 / 214 / 210 | 61 / 173 / 206 |

The 1-tap eye is smallest at x3, where the slow devices at 110 C and the 0.8 load resistors lower
the gain and the fast passives raise the zero: 122 mV at the top code. A negative h1 is overshoot,
which the tap can also cancel.

The pad's own pulse peaks at 222-236 mV over a 0.42 V step. The remaining ISI is mostly the channel's
long tail (10-15 mV a UI for several UI) and its stub reflections near 5 and 6.5 UI, which one tap
cannot remove.

![pulse response per code](plots/ctle_pulse.png)

## Limits of use

- Code 0 compresses by 1.6 dB at the full +/-0.21 V pad swing (the output reaches about 70% of its
  +/-0.36 V limit); codes 1 and 2 stay within 0.3 dB. A flat-code measurement of h1/h0 on a 3 dB line
  sees that compression on long runs.
- The output common mode is 0.45-0.51 V over the corners and crossings, 20 mV below the former
  design's at ss 110 C because the tails now carry their full six units. The `dfe_sum` input pair
  sits on that common mode.
- On the 9 dB channel code 0 leaves h1 at 66-118 mV, above a 60-70 mV DFE tap; codes 1 and 2 leave
  at most 44 mV (every point in the table above).
- The smallest ladder step, at the middle code, is 0.58-0.65 of a nominal step (driver resistance against 2R);
  the ladder stays monotonic at every corner.

## Design notes

- Code 0 first shorted the sources with a switch (about 100 ohm): 6 dB of flat gain, which saturated
  the output at the pad swing. Fix: 1.2 k in the code-0 branch, and the MOS capacitors switched off at
  code 0 so the extra degeneration brings no peaking.
- With only the `dfe_sum` gates on the outputs the output pole sat near 45 GHz and code 2 peaked at
  18-20 GHz, far past Nyquist. Fix: 4 fF on each output; the MOS capacitors grew from 80 to 96 fins to keep
  the boost, which raised the ss margin from 6.3 to 6.9 dB.
- The bench first measured each code in its own AC plot and combined them at the end: ngspice could no
  longer see the earlier plots' measures. Fix: each figure is formed in the plot where it is measured,
  the DC gain carried on as a control variable.
- A `when g = peak` measure found nothing at some corners (equality on a sampled curve). Fix: the
  peak frequency was dropped from the bench; the peak gain stays.
- A DC sweep's end point (`at = -0.21` on a sweep from -0.21) fell outside the interval by rounding.
  Fix: the sweep runs to +/-0.22 V.
- Stepping a second ladder through 64 operating points inside the ctle deck took 3 minutes (the
  `dfe_sum` loads), and a counter of behavioural sources in a DC sweep did not converge. Fix: a separate
  `vref_dac` bench loaded by a ctle alone, 6 s a corner.
- The MOS-gate capacitors had drain and source on one node, which left the operating point singular
  at their inner nodes, and their value followed the process (90 fF at tt, about 65 fF at ss 110 C,
  129 fF at ff 0 C). Fix: ideal capacitors behind a switch. They are 120 fF rather than 90 because
  they now spread with cs, and ff, with both passives fast, sets the size.
- Fed by the bias cell instead of a bench current, the tails were in triode at ss 110 C with fast
  passives (194 mV across them against a V_DSAT of 214 mV, 280 uA of 336 uA) and the top code gave
  5.55 dB there. Fix: the local low-density mirror; 71 mV of margin and 6.72 dB.
- The first local mirror had 1-finger pmos devices, whose diode left the unit nmos 0.18 V at ss
  110 C with fast passives, and the tails carried 4.3 units. Fix: 4-finger pmos devices.

## Signoff

The figures above come from these runs:

    signoff sim signoff/pilmux.toml ctle vref_dac --corner tt,ss,ff --at cw=0.15e-15,0.30e-15 -j 2
    signoff sim signoff/pilmux.toml ctle vref_dac --corner ss --at temp=0 --at cw=0.15e-15,0.30e-15 -j 2
    signoff sim signoff/pilmux.toml ctle vref_dac --corner ff --at temp=110 --at cw=0.15e-15,0.30e-15 -j 2
    signoff sim signoff/pilmux.toml ctle --corner ss --at rs=0.8 --at cs=0.8 --at cw=0.15e-15,0.30e-15 -j 2
    signoff sim signoff/pilmux.toml ctle_pulse --corner tt,ss,ff --at cw=0.30e-15 -j 2
    signoff sim signoff/pilmux.toml ctle_pulse --corner ss --at temp=0 --at cw=0.30e-15
    signoff sim signoff/pilmux.toml ctle_pulse --corner ff --at temp=110 --at cw=0.30e-15
    python3 tools/crossed_corners.py WORK --jobs 2 --benches ctle,vref_dac,ctle_pulse

The eyes in the pulse table come from the bench's `pulse_c*.txt` files. The lane was not run with
this ctle, nor were the dfe and slicer benches, which load the ctle's outputs.

The configuration lists `bias`, `ctle`, `vref_dac` and `dfe_sum` among its cells.
