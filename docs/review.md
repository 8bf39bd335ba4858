# Review status

The status of each finding of the design review (see doc/design_review.rst), with the test or run
that shows it. Figures are from schematic runs (`signoff sim signoff/pilmux.toml BENCH`).

| id | test or run | status |
|---|---|---|
| DR1 | `dfe` bench: `settle_ps` from the deciding edge, and `residual_pct` at the other phase's own edge with 48% strobe duty | met: settle 34.0 ps at ss 110 C (limit 71, budget 62); residual at the other phase's edge 0.67% of the step at ss 110 C with clk_o 67.5 ps after clk_e |
| DR2 | `dly` bench at every corner and temperature end, with doubled wire loads; `cksplit` bench for the swap | met at every corner and temperature end: range 152.1 ps or more, largest step 1.44 ps or less, monotonic (sign-off run, schematic). cksplit at tt: no runt (shortest pulse 62.8 ps of 143) |
| DR3 | budget script and the model bench at 48% strobe duty | not built yet (the model) |
| DR4 | `dfe` bench: 31 thermometer unit cells, range and monotonic steps at ss 110 C | met: 31 monotonic steps and 60.5 mV at ss 110 C (limit 60); the mismatch bench is not built yet |
| DR5 | `ctle` bench at every corner and with doubled wire loads | met at tt, ss 110 C and ff 0 C, both wire loads: top code 6.87 dB at worst (ss), flat code within 0.44 dB |
| DR6 | logic bench case per channel; lane write eye at ss with the trained FFE | not built yet (the logic); tx_drv has its own ffe register inputs |
| DR7 | logic bench case sweeping strobe-to-data skew over one UI | not built yet (the logic) |
| DR8 | lane: energy per supply and direction over its own burst, with the other direction's tails off | met at tt: write 0.50 pJ/bit, read 0.32 pJ/bit, each over its own burst with the other direction's tails off; wake time 3.6 ns at tt, 5.7 ns at ss (bias bench) |
| DR9 | lane read energy with the strobe's 2 x 50 ohm termination counted | counted: the strobe's 2 x 50 ohm dissipation is part of the read energy (0.009 pJ/bit at tt; the 9 dB channel leaves little swing) |
| R1 | logic bench: framing word before PRBS7 | not built yet (the logic) |
| R2 | `deser` bench reset rule; read-write-read case in the logic bench | rx_div reset built and documented; the logic case is not built yet |
| R3 | logic bench case forcing the range move | not built yet (the logic) |
| R4 | logic bench: idle-gap request and grant | not built yet (the logic) |
| R5 | `ser` bench txd window against tck; flow constraint; lane at both limits | window measured at tt only (-40 to +100 ps); the rest is not built yet |
| R6 | `dly` bench at ff 0 C with doubled wire loads against 125 ps | 152.2 ps at ff 0 C with doubled wire loads (sign-off run, schematic), over the 125 ps the case asks; its own row is not written yet |
