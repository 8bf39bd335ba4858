# Design conventions

## Files
| what | where |
|---|---|
| leaf cell, one xschem schematic each | `cells/NAME.sch` |
| upper levels, hand-written SPICE | `spice/NAME.spice` (ser8, tx_path, rx_path, pilmux_afe) |
| block benches, plain ngspice decks | `benches/NAME.sp`, with any post script beside them |
| bench-only models (channels, DRAM pin, sources) | `benches/models/` |
| netlists built from the schematics | `build/netlist/NAME.spice` (`make netlists`, never committed) |

## Schematics
Leaf schematics are label-connected: every device pin ends on a `lab_pin.sym` label whose `lab` names
the net, so a net is its name. Ports are `ipin.sym`, `opin.sym` or `iopin.sym` with the same `lab`.
The project's ASAP7 symbols are `asap7/nfet.sym` and `asap7/pfet.sym` with the attributes `flavour`
(lvt, rvt or slvt), `nfin`, `nf` and `l`; they netlist to the kit's `nmos_FLAVOUR` and `pmos_FLAVOUR`.
Placed at (x, y) unrotated, their pins are d (x+20, y-30), g (x-20, y), s (x+20, y+30) and b (x+20, y).
Resistors and capacitors are xschem's `res.sym` and `capa.sym` (pins at (x, y-30) and (x, y+30)),
always with a spread value: `value="\{480*rs\}"`, `value="\{20f*cs\}"`. The reason for a size is a
short text (`T {...}`) beside the device.

`make build/netlist/NAME.spice` runs `xschem -n -s -q -x` (which fails on an unconnected pin) and then
`tools/wireload.py`, which puts `{cw*cs}` from every inner net to `vss`. Benches and upper levels put
the same load on every net that joins two blocks.

## Ports
Lower case. Supplies `vdd`, `vss` and, where used, `vddq`; the upper levels join `vdd` to VDD_TX or
VDD_RX. A differential signal is `NAMEp`/`NAMEn`. Bus bits are numbered without brackets (`tap0` to
`tap4`), bit 0 the least significant. Codes and enables are CMOS levels (0 or vdd).

## Bias
Every CML tail mirrors the port `nb`, which `bias` makes from a diode-connected reference of
`nmos_lvt nfin=4 nf=1 l=20n` carrying the unit current I_u = 50 uA * (vdd / 0.7 V) / rs. A tail of
`nmos_lvt nfin=4 nf=K l=20n` therefore carries about K * I_u, and a load of R * rs gives a swing that
follows vdd and holds over the resistor spread. `nb_tx` and `nb_rx` fall to 0 with `tx_en` and `rx_en`.
Block benches stand in for `bias` with a bench current source into that reference device.

CML signals swing about 0.3 V single-ended below vdd, as a CML latch on ASAP7 needs.

## Corners and parameters
Decks read `vdd`, `vddq`, `rs`, `cs` and `cw`, which the corner supplies (tt 0.70 V 25 C, ss 0.665 V
110 C, ff 0.735 V 0 C; rs and cs 1.0, 1.2, 0.8; cw 0.15 fF, 0.30 fF for the doubled wire loads).
A deck never sets its own `.temp`. ngspice runs one thread (`set num_threads=1`).

## Benches
Each block is loaded by its next stage and fed through a real source impedance with real edges. A
deck prints each figure as `name = number` in the unit of its row, and names every measure that may
find nothing in the bench's `may_fail`. One bench at one corner while designing:
`signoff sim signoff/pilmux.toml BENCH --corner tt` (add `--at temp=110` or `--at cw=0.30e-15`).
