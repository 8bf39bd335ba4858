# Bench channels, DRAM pin and sources

These are bench-only models in `benches/models/`. None of them is part of the IP, and they may use
ideal elements. Channels are the project's own models, and no compliance with any standard is
claimed. The channel's resistors and capacitors are the board's and the DRAM's, so they hold their
values at every corner.

## Channels

Each channel is a single-ended RLGC ladder that carries all of the loss, followed by a lossless
T line (`rel=10`) that carries the rest of the delay. A ladder section is a series inductance and DC
resistance with six parallel R-L branches for skin loss, and a shunt capacitance with six series R-C
branches for dielectric loss. The branch corners are spaced by a factor of 3 (skin 0.3 to 73 GHz,
dielectric 0.5 to 122 GHz), and their weights are a non-negative least-squares fit of a sqrt(f)
resistance and a linear conductance from 0.5 to 40 GHz, within 2.3% and 3.8%. At 7 GHz the ladder's
loss is split evenly between skin and dielectric, so R/wL equals G/wC there and the ladder holds
45 ohm. Its impedance rises to 46.5 ohm at 1 GHz and 55 ohm at 100 MHz, where the ladder is
electrically short. The ladder keeps about half the delay, because loss packed into a much shorter ladder makes
R/wL large and pulls its impedance away from 45 ohm. Sections are short enough for a 70 GHz ladder
cut-off. The branches' own inductance and capacitance at 7 GHz are taken out of the main L and C.

The 60 mm and 72 mm channels have a via stub at each end of the T line, a 7 ps open stub of 40 ohm
in four lossy sections, whose notch falls at 31.5 GHz. The reflections between the two stubs give the
ripple above 10 GHz in the loss plot.

`benches/models/gen_channels.py` (numpy only) solves the loss scale of each channel for its target at
7 GHz with a two-port model of the same network, and writes `channel9.spice`, `channel3.spice` and
`channel11.spice`. Each holds `.subckt channelN a b vss`. Regenerate them with
`python3 benches/models/gen_channels.py` after any change to the generator.
`tests/test_channels_generated.py` checks that the committed files are the generator's output.

| subcircuit | stands for | delay | ladder | 1 GHz | 3.5 GHz | 7 GHz | 14 GHz | DC |
|---|---|---|---|---|---|---|---|---|
| channel3 | 25 mm package and board | 170 ps | 18 sections, 80 ps | 0.87 dB | 1.97 dB | 3.25 dB | 5.61 dB | 0.05 dB |
| channel9 | 60 mm with via stubs | 400 ps | 44 sections, 200 ps | 2.35 dB | 5.39 dB | 9.50 dB | 17.22 dB | 0.12 dB |
| channel11 | 72 mm with via stubs (stretch) | 480 ps | 53 sections, 240 ps | 3.00 dB | 7.00 dB | 11.50 dB | 22.51 dB | 0.13 dB |

Insertion loss is -20 log10 |S21| with both ports in 45 ohm, from the bench's `.ac` sweep.

![insertion loss](plots/channel_loss.png)

## Channel bench

`benches/channel.sp` drives the three channels from one source through 45 ohm, each loaded by
45 ohm. It runs `.ac` from 0 to 150 GHz in 100 MHz steps and a 10 ns transient of one 71.4 ps pulse
(15 ps linear edges, 0.25 ps maximum step), and writes both with `wrdata`. Its post script
`benches/channel_pulse.py` prints:

| figure | meaning | tt |
|---|---|---|
| `loss9_db` | channel9 insertion loss at 7 GHz | 9.50 dB |
| `loss3_db` | channel3 insertion loss at 7 GHz | 3.25 dB |
| `loss11_db` | channel11 insertion loss at 7 GHz | 11.50 dB |
| `pulse_error_pct` | worst channel's largest difference between the transient pulse response and the reference, over the reference's peak | 0.022% |

The reference is the inverse FFT of the channel's transfer function times the spectrum of the
transient's own source pulse, sampled every 0.25 ps over the 10 ns window that the 100 MHz step sets.
The pulse peaks at 420 mV (channel3), 286 mV (channel9) and 242 mV (channel11) for a 1 V source.
With a 0.5 ps maximum step the error is 0.085%, and with a 2 ps step it grows to 1.2%, so lane decks
should keep their step at or below 0.5 ps. The run takes about 30 s. The post script's tests are in
`tests/test_channel_pulse.py` (plain asserts, or under pytest).

![pulse responses](plots/channel_pulse.png)

The plots are made by `python3 benches/models/plot_channels.py RUN_FOLDER` from the files that a
channel bench run leaves. It needs matplotlib.

## Write eye with an ideal driver

A linear estimate, made with the same channels and not a signoff figure, checks the plan's case for
the post tap. The driver is an ideal 40 ohm source of 0 to VDDQ with 15 ps edges, 150 fF at the pad
and the DRAM pin's 60 ohm and 200 fF at the far end, over one PRBS7 period at 14 Gb/s at tt. The post
tap is k of 12 driver slices driving the inverse of the previous bit. The table is printed by
`python3 benches/models/write_eye_estimate.py`, which runs one ngspice `.ac`.

| channel | no post tap | 1/12 | 2/12 | 3/12 |
|---|---|---|---|---|
| channel3 | 296 mV, 0.81 UI | 301 mV, 0.84 UI | 252 mV, 0.75 UI | 194 mV, 0.67 UI |
| channel9 | 91 mV, 0.41 UI | 111 mV, 0.53 UI | 131 mV, 0.64 UI | 150 mV, 0.69 UI |
| channel11 | 38 mV, closed | 61 mV, 0.23 UI | 84 mV, 0.45 UI | 104 mV, 0.59 UI |

Each entry is the inner eye height and the width at 50 mV. The 9 dB channel needs two or three post
slices for a 0.45 UI write eye with margin, and the stretch channel needs three.

## DRAM pin

`benches/models/dram_pin.spice` holds `.subckt dram_pin pad data_in mode_rd vddq vss`.

| port | function |
|---|---|
| pad | the DRAM's pad, with 200 fF to vss |
| data_in | read data, CMOS level; switches at 0.35 V |
| mode_rd | high (above 0.35 V) for reads: the driver is on and the termination off; low for writes |
| vddq | the DRAM's VDDQ; the termination returns to it and the driver's high level follows it |
| vss | ground |

In writes the pad sees 60 ohm to VDDQ and 200 fF. In reads a 40 ohm driver pulls between VDDQ and
vss, so against the controller's 60 ohm the low level is 0.4 VDDQ (280 mV at tt). The driver's
decision is shaped by two 6 ps poles, giving 18 ps 10-90% at its open-circuit node from a 10 ps input
edge. Mode changes go through ideal switches (10 mohm on, 1 Gohm off). The driver's edge current
is drawn from its internal source, not from the vddq port, while the termination's current is.

## Sources

`benches/models/sources.spice` holds the bench's sources. Each `edge` is the 0-100% time of a linear
edge. The clock and strobe legs are a dc source at the leg's level at time 0 plus a B source that
writes the pulse source's trapezoid as an expression of time: ngspice cuts its step at every corner
of a pulse or PWL source, and the expression has none. `tests/test_sources.py` holds them equal to
pulse sources; the lane writes its txd and DRAM data the same way (B sources with `pwl(time, ...)`).

| subcircuit | ports | parameters (default) | behaviour |
|---|---|---|---|
| cml_clock | outp outn | freq (14e9), swing (0.3), edge (12p), delay (0), duty (0.5), top (vdd) | legs between top and top - swing through 50 ohm each, common mode vdd - 0.15 V; outp rises at delay |
| strobe_source | farp farn | freq (7e9), edge (21p), delay (0), duty (0.5), level (vddq) | two POD legs of 0 to VDDQ through 40 ohm each; farp rises at delay |
| iref_source | vdd out | current (50u), rout (1meg), cout (20f), rise (200p) | current from vdd into out, with rout from vdd and cout to ground; it ramps up over rise |
| iref_sink | out vss | the same | current out of out into vss |

The strobe enters the IP through its own pair of channel ladders, one on each leg, of the same channel
as the data. Into the strobe receiver's 2 x 50 ohm with a decoupled centre tap, through channel9, the
strobe arrives at 290 mV peak-to-peak differential at tt and dissipates 0.13 mW in the termination.
Note that a linear channel does not keep the strobe's duty: the duty error rides on the signal's DC
part, which the channel passes, while the 7 GHz part is cut by 9.5 dB. A 48% duty at the source
arrives as 46.6% through channel9. The strobe also needs a preamble to settle its crossings, because
of the channel's slow skin and dielectric tails. A 50% strobe through channel9 arrives at 49.4% duty
2 ns after it starts and at 50.0% after 7.5 ns.

## Design failures

| failure | cause | fix |
|---|---|---|
| the first branch fit was 45% off at its low band edge and wrote an infinite resistor into the netlist | four dielectric corners spaced by 4 could not follow a linear G, and one weight came out zero | corners spaced by 3, six of each kind, the fit from 0.5 GHz, and zero-weight branches dropped |
| a 10 ps via stub put its notch at 21.9 GHz and 20.9 dB of loss at 14 GHz, too steep for the 9 dB channel | the stub's lumped sections and its own capacitance at the line pull the notch below 1/(4 x delay) = 25 GHz | a 7 ps stub, notch at 31.5 GHz and 17.2 dB at 14 GHz |
| the pure-delay known-answer test of the post script read 2.4% error | an ideal delay of the trapezoid keeps spectrum beyond the 150 GHz sweep, and the cut rings | the test uses a delayed one-pole response with an exact time-domain answer |
| the write eye estimate gave the 3 dB channel only 0.53 UI | the eye's centre sat near the edge of the sampled UI, so its width was split across two bit latencies and only one part counted | the waveform is rolled to put the best phase in the middle of the UI before the width is counted |
