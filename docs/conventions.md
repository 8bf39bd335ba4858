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
`tools/leaf_netlist.py`, which gives every device its junctions and puts `{cw*cs}` from every inner
net to `vss`. Benches and upper levels put the same load on every net that joins two blocks.

## Junctions
The kit's model cards carry junction capacitance and leakage that act only through the BSIM-CMG
instance parameters `asej`, `adej`, `psej` and `pdej` (m^2 and m). The netlist step estimates them
from the kit's layout rules (ASAP7 design rule manual, FIN, GATE and ACTIVE rules): the active
region of an `nfin` device is nfin x 27 nm wide (fin pitch), and a diffusion between two gates is
54 - 20 = 34 nm long (gate pitch less gate width). Fingers share their inner diffusions, so a
device of `nf` fingers has nf + 1 regions. With odd nf, drain and source each have one outer
region and (nf - 1)/2 inner ones. With even nf, the drain has nf/2 inner regions and the source the
two outer ones and nf/2 - 1 inner ones. An inner region's perimeter is its two active edges
(2 x 34 nm), an outer one's adds its far end (nfin x 27 nm). The gate edges are left out, since the
model counts that sidewall itself per fin. Long-channel devices (l above 20 nm) get the same
diffusions. A device line without a whole `nfin` and `nf`, or with junctions already set, stops the
build. The kit's standard cells, which a few benches and the lane use as logic loads, come from the
kit's own netlists and carry no junctions.

## Ports
Lower case. Supplies `vdd`, `vss` and, where used, `vddq`; the upper levels join `vdd` to VDD_TX or
VDD_RX. A differential signal is `NAMEp`/`NAMEn`. Bus bits are numbered without brackets (`tap0` to
`tap4`), bit 0 the least significant. Codes and enables are CMOS levels (0 or vdd).

## Bias
Every CML tail is `nmos_lvt nfin=4 l=20n` with its gate on the port `nb`, and one finger of it
carries the unit current I_u. `bias` sets `nb` so that a replica stack of one unit swings 0.3 V x
vdd / 0.7 V across its {R*rs} load, which makes I_u = 50 uA * (vdd / 0.7 V) / rs in a saturated tail.
A tail of `nf=K` then carries K I_u, and a load of R * rs swings in proportion to vdd at every rs.
This holds only while the tail is saturated, so every tail is sized to keep V_DS above the model's
`vdssat` at ss 110 C with rs = 0.8, where I_u is 1.25 times its tt value, and the benches print that
margin. `nb_tx` and `nb_rx` fall to 0 with `tx_en` and `rx_en`. Benches bias their blocks with `bias`
itself, fed with 10 uA from `iref_steady` (`benches/models/sources.spice`) as the lane is.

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
