.subckt dram_pin pad data_in mode_rd vddq vss params: edge_tau=6p
* the dram's own r and c: they do not follow the ip's corners

* decision at the mid cmos level
bdec dec vss v = v(vddq, vss) * (0.5 + 0.5 * tanh((v(data_in, vss) - 0.35) / 0.01))

* two 6 ps poles: 13 ps 20-80%, 20 ps 10-90%
rp1 dec p1 1k
cp1 p1 vss {edge_tau / 1k}
ep1 q1 vss p1 vss 1
rp2 q1 p2 1k
cp2 p2 vss {edge_tau / 1k}
ep2 drv vss p2 vss 1

* pod driver, on while mode_rd is high
* its edge current comes from ep2, not the vddq port
rdrv drv dn 40
sdrv dn pad mode_rd vss dram_sw_on

* odt, on while mode_rd is low
rodt vddq tn 60
sodt tn pad vss mode_rd dram_sw_off

cpad pad vss 200f

.model dram_sw_on sw vt=0.35 vh=0.02 ron=0.01 roff=1g
.model dram_sw_off sw vt=-0.35 vh=0.02 ron=0.01 roff=1g
.ends dram_pin
