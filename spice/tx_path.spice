* pilmux transmit path: serialiser, post-tap flip-flop, CML-to-CMOS and the SST POD driver

.subckt tx_path txd0 txd1 txd2 txd3 txd4 txd5 txd6 txd7 ck14p ck14n ck7p ck7n ck3p5p ck3p5n ser_rst tck
+ ffe0 ffe1 oe odt_en dq nb vdd vddq vss
xser txd0 txd1 txd2 txd3 txd4 txd5 txd6 txd7 ck14p ck14n ck7p ck7n ck3p5p ck3p5n ser_rst dp dn c14p c14n tck
+ nb vdd vss ser8

* post tap: a flip-flop on ck14's rising edge, the final stage's launch edge, holds the bit before
xpm dp dn c14n c14p mp mn nb vdd vss cml_latch
xps mp mn c14p c14n pp pn nb vdd vss cml_latch

xmain dp dn main nb vdd vss cml2cmos
* post carries the delayed bit inverted, the de-emphasis polarity the post slices want
xpost pn pp post nb vdd vss cml2cmos
xdrv main post ffe0 ffe1 oe odt_en dq vdd vddq vss tx_drv

* wire loads of the nets between blocks
cw_dp dp vss {cw*cs}
cw_dn dn vss {cw*cs}
cw_c14p c14p vss {cw*cs}
cw_c14n c14n vss {cw*cs}
cw_mp mp vss {cw*cs}
cw_mn mn vss {cw*cs}
cw_pp pp vss {cw*cs}
cw_pn pn vss {cw*cs}
cw_main main vss {cw*cs}
cw_post post vss {cw*cs}
.ends tx_path
