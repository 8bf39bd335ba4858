# bias

## Design

`bias` makes the CML tail bias voltages `nb_tx` and `nb_rx`. Each side has its own supply, error
amplifier, replica resistor and output mirror, so a side can be switched off while the other runs and
each direction's energy is measured on its own supply.

On each side a resistor divider sets vr = 0.6 VDD, a ratio that does not move with the resistor
spread. The error amplifier drives the gate of a PMOS replica source until the replica node carries
0.6 VDD across the replica resistor of 8.4 kohm * rs. The replica current,
I_u = 0.6 VDD / (8.4 kohm * rs) = 50 uA * (VDD / 0.7 V) / rs, is mirrored 1:1 into the diode-connected
reference device (`nmos_lvt nfin=4 nf=1 l=20n`) whose gate is `nb`. A tail of `nf=K` then carries
about K * I_u, and any CML load written {R*rs} swings I_u * K * R, proportional to VDD and free of the
resistor spread.

The reference current `iref` only biases the two error amplifiers (twice `iref` each), so the bias
currents do not depend on it. A 10 uA reference is assumed.

When `tx_en` or `rx_en` is low, that side's amplifier tail and divider are cut, the replica and mirror
gates are pulled to the supply and `nb` is pulled to 0.

## Ports

| port | direction | description |
|---|---|---|
| iref | in | reference current, 10 uA into the pin |
| tx_en | in | transmit side enable, CMOS, active high |
| rx_en | in | receive side enable, CMOS, active high |
| nb_tx | out | transmit tail bias, 0 when disabled |
| nb_rx | out | receive tail bias, 0 when disabled |
| vdd_tx | supply | transmit side, VDD_TX |
| vdd_rx | supply | receive side, VDD_RX |
| vss | supply | ground |

## Results

Testbench `bias`: `iref` from a 10 uA source with 1 Mohm output resistance, the enables through kit
inverters, each `nb` loaded by the gates of 100 unit tails (a transistor stand-in) and by a dummy CML
pair of 6 units (pair sized as the tail, inputs at VDD and VDD - 0.3 V) into 1 kohm * rs loads.
`tx_en` rises at 5 ns and `rx_en` at 10 ns. Figures from the schematic.

| figure | unit | tt 25 C | ss 110 C | ff 0 C |
|---|---|---|---|---|
| iu_ua | uA | 50.9 | 40.7 | 66.8 |
| target, 50 uA * (VDD / 0.7 V) / rs | uA | 50.0 | 39.6 | 65.6 |
| iu_error_pct | % | 1.7 | 2.8 | 1.8 |
| itail_ua | uA | 47.5 | 36.9 | 63.2 |
| swing_mv | mV | 284 | 262 | 302 |
| swing against tt | % | 0 | -7.8 | +6.4 |
| wake_ns | ns | 3.6 | 5.7 | 2.5 |
| off_na, both sides disabled | nA | 6.2 | 128 | 2.6 |
| bias_rx_uw, one side | uW | 85 | 65 | 115 |

The transmit side (`iu_tx`, `swing_tx_mv`) gives the same figures as the receive side.

`iu_ua` is the current of a unit device biased as the reference (drain at its gate), and
`iu_error_pct` compares it with 50 uA * (VDD / 0.7 V) / rs. `itail_ua` is the current per unit in
the dummy pair's tail, which sits at a lower drain voltage than the reference and so carries about
0.9 I_u. This ratio is the same in every block testbench that feeds its reference device from a bench
current, so the CML blocks see in the lane what they saw on their own. Wake time is from `rx_en`
crossing VDD/2 to `nb_rx` settling within 1% of its final value.

![CML swing and unit current over corners](plots/bias_corners.png)

## Design notes

- The first cut, with a replica PMOS of one 8-fin finger, left the replica node 3.4% low
  at ss 110 C, because the amplifier output sat at 0.2 V and its input device left saturation. The
  replica and mirror PMOS were made three times wider, which lifts that node to about 0.32 V.
- The dummy pair first had 4 fingers for 6 units of tail current, which put the tail node at 0.22 V
  and gave an ss swing 13.8% below tt. A pair sized as its tail (6 fingers) puts the tail at 0.26 V
  and the spread within 8%.
- With an 8-fin divider switch the transient stopped at the enable edge (time step too small at
  `iref`). A 6-fin switch with a 2 ps maximum step runs at every corner.
- The first amplifier tail of 10 uA into a 200 fF compensation capacitor slewed for 14.7 ns after
  `rx_en`. Twice `iref` into 100 fF wakes in under 6 ns.
