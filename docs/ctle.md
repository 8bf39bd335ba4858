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
| ctle | outp, outn | out | CM 0.49..0.53 V | outp rises when inp > vref |
| ctle | boost0, boost1 | in | CMOS on vdd | code = 2 boost1 + boost0; 0 flat, 1 mid, 2 top, 3 acts as 2 |
| ctle | cal_en | in | CMOS on vdd | high: pad side opened, both gates on vref |
| ctle | nb | in | | bias reference gate (Design conventions, Bias); each tail is 6 I_u |
| ctle | vdd, vddq, vss | supply | | vdd is VDD_RX; vddq only biases the input gates' pmos bodies |
| vref_dac | code0..code5 | in | CMOS on vddq | binary, code0 the least significant |
| vref_dac | vref | out | 0.55..0.85 VDDQ | about 6 k ohm, decoupled by 2 pF |
| vref_dac | vddq, vss | supply | | |

## Circuit

**ctle.** One pseudo-differential pair (slvt, 4 fins x 16) against vref, each source on its own tail of
6 I_u (about 270 uA at tt), 700 ohm loads. The 0.49 V input common mode leaves only about 0.22 V across
the tails, hence slvt input devices sized for moderate inversion. Between the sources:

| code | degeneration between sources | capacitor switch N7 |
|---|---|---|
| 0 | 2 k \|\| 0.9 k \|\| 1.2 k, about 440 ohm | off |
| 1 | 2 k \|\| 0.9 k, about 640 ohm | on |
| 2 | 2 k | on |

Each source drives a capacitor of 120 fF ({120f*cs}, C3 and C4) to a node of its own (`ma`, `mb`), and
an lvt switch of 4 fins x 32 (N7, gate `cg`, the inverse of t0) joins `ma` and `mb` at codes 1 and 2,
which puts 60 fF between the sources. The switch's on resistance, 41 ohm at tt and 57 ohm at ss, is
small beside the 380 ohm that the two capacitors present in series at 7 GHz (316 ohm at ss). A 20 k
resistor from each of `ma` and `mb` to vss sets their DC level at every code. At 0 V the switch has its
whole gate drive, and at code 0, with the switch open, each capacitor sees only its 20 k, far above the
440 ohm of degeneration. Code 0 therefore stays flat even though it carries enough degeneration to stay
nearly linear over the pad swing. Pull-downs switched by the complement were not used because at code 0
they would tie each capacitor from its source to vss and peak the flat code.

The capacitors spread with cs as the resistors do with rs, so the code-2 zero, about 1/(pi R1 C), moves
with both: 1.3 GHz at tt, 0.9 GHz at ss and 2.1 GHz at ff. The value is set by ff, where both passives
are fast and the zero is highest, and 120 fF leaves 7.8 dB of boost there. 4 fF on each output, with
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

`benches/ctle.sp`: ctle fed through 30 ohm and 150 fF of pad, vref from a `vref_dac` at code 32,
outputs loaded by two `dfe_sum` cells (taps at code 0), bias by a bench current into the reference device.
Gains are v(outp, outn) over v(inp, vref), DC at 1 MHz. Schematic figures (ngspice on the xschem
netlists) at each corner's own temperature, doubled wire loads (cw = 0.30 fF).

| figure | tt 25 C | ss 110 C | ff 0 C | row |
|---|---|---|---|---|
| boost_top_db, code 2, 7 GHz over DC (dB) | 9.15 | 8.72 | 7.77 | >= 5.5 |
| boost_mid_db, code 1 (dB) | 5.03 | 5.28 | 3.68 | |
| boost_low_db, code 0 (dB) | -0.43 | -0.65 | -0.25 | -1..1 |
| dc_gain0_db / dc_gain1_db / dc_gain2_db | 2.10 / 0.01 / -3.85 | 1.10 / -0.80 / -4.05 | 2.37 / 0.20 / -3.88 | |
| code 2 peak, over DC (dB at GHz) | 9.7 at 10.5 | 8.7 at 7.3 | 9.6 at 15.2 | |
| compress0_db, code 0, +/-0.21 V at the pad | -1.61 | -1.75 | -1.53 | |
| compress2_db, code 2 | 0.13 | -0.29 | 0.14 | |
| cal_gain_db, cal_en high, pad to output | -157 | -109 | -179 | |
| ctle_idd_ua, ctle from vdd (uA) | 548 | 426 | 729 | |
| power_mw, ctle + vref_dac (mW) | 0.40 | 0.30 | 0.56 | budget 1.5 |
| out_cm_v (V) | 0.508 | 0.486 | 0.531 | |
| output noise, 10 MHz-40 GHz, code 0 / 2 (mV rms) | 1.4 / 1.8 | 1.6 / 2.0 | 1.3 / 1.6 | |

The peak's frequency and the output noise come from the bench's own deck with a finer AC sweep
(50 points a decade) and a .noise analysis from the pad source added; the bench itself does not
print them.

At the other temperature end (doubled wires): boost_top_db 9.60 at ss 0 C, 7.26 at ff 110 C, 9.34 and
8.59 at tt 0 and 110 C; boost_low_db within -0.69..-0.22 dB everywhere. The normal wire loads change
every figure by less than 0.03 dB. At ss 110 C with fast passives (rs = cs = 0.8), a crossing outside
the locked corners (x3 in docs/crossed_corners.md), boost_top_db is 5.34 dB against the row's 5.5 dB,
with the code-2 peak only 6.1 dB over DC; the MOS-gate capacitors gave 4.09 dB there.

`benches/vref_dac.sp`: all 64 codes, loaded by a ctle's vref input.

| figure | tt | ss 110 C | ff 0 C | budget |
|---|---|---|---|---|
| low_of_vddq, code 0 | 0.5519 | 0.5522 | 0.5519 | 0.55 |
| high_of_vddq, code 63 | 0.8492 | 0.8490 | 0.8493 | 0.85 |
| step_max_mv | 3.41 | 3.26 | 3.58 | <= 5 |
| step_min_mv (monotonic) | 2.16 | 1.85 | 2.29 | > 0 |
| power_max_mw | 0.033 | 0.025 | 0.045 | 0.2 |

![boost per code](plots/ctle_boost.png)

## Read pulse through the 9 dB channel

`benches/ctle_pulse.sp`: the DRAM pin model drives one bit high after zeros through `channel9` to our
pad (60 ohm ODT, 150 fF), the ctle at each code, both `dfe_sum` loads, doubled wire loads. Cursors are
differential at the ctle output, one UI apart, at the sampling phase that opens the eye most with one
DFE tap; the inner eye is the peak-distortion eye over 28 UI (h0 less the other cursors' magnitudes).
Schematic figures, each corner at its own temperature.

| corner | code | h0 (mV) | h1 (mV) | h1/h0 | eye, 1-tap DFE (mV) | eye, no DFE (mV) |
|---|---|---|---|---|---|---|
| tt 25 C | 0 / 1 / 2 | 282 / 319 / 300 | 89 / 36 / 0 | 0.31 / 0.11 / 0.00 | 174 / 226 / 228 | 85 / 190 / 228 |
| ss 110 C | 0 / 1 / 2 | 243 / 301 / 297 | 75 / 31 / 10 | 0.31 / 0.10 / 0.04 | 159 / 236 / 238 | 84 / 205 / 228 |
| ff 0 C | 0 / 1 / 2 | 288 / 284 / 246 | 94 / 49 / 6 | 0.33 / 0.17 / 0.02 | 160 / 177 / 167 | 66 / 128 / 161 |

The pad's own pulse peaks at 222-236 mV over a 0.42 V step. The remaining ISI is mostly the channel's
long tail (10-15 mV a UI for several UI) and its stub reflections near 5 and 6.5 UI, which one tap
cannot remove.

![pulse response per code](plots/ctle_pulse.png)

## Limits of use

- Code 0 compresses by 1.6 dB at the full +/-0.21 V pad swing (the output reaches about 70% of its
  +/-0.36 V limit); codes 1 and 2 stay within 0.3 dB. A flat-code measurement of h1/h0 on a 3 dB line
  sees that compression on long runs.
- The output common mode, 0.49-0.53 V, leaves the `dfe_sum` tail (lvt input pair) only 0.11-0.12 V.
- On the 9 dB channel code 0 leaves h1 at 75-94 mV, above a 60-70 mV DFE tap; codes 1 and 2 leave
  at most 49 mV.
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

## Signoff

    signoff sim signoff/pilmux.toml ctle vref_dac --corner tt --at cw=0.15e-15,0.30e-15
    signoff sim signoff/pilmux.toml ctle vref_dac --corner ss --at temp=110 --at cw=0.15e-15,0.30e-15
    signoff sim signoff/pilmux.toml ctle vref_dac --corner ff --at temp=0 --at cw=0.15e-15,0.30e-15
    signoff sim signoff/pilmux.toml ctle_pulse --corner tt --at cw=0.30e-15
    signoff sim signoff/pilmux.toml ctle --corner ss --at rs=0.8 --at cs=0.8

The configuration lists `ctle`, `vref_dac` and `dfe_sum` among its cells.
