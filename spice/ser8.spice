* 8:1 CML serialiser of MUX-latches: 4 at 3.5 Gb/s, 2 at 7 Gb/s, 1 at 14 Gb/s
* bench clock phases: ck7 edges 0.25 UI after the ck14 falling edges, ck3p5 edges 0.25 UI after the ck7 rising edges
.subckt ser8 txd0 txd1 txd2 txd3 txd4 txd5 txd6 txd7 ck14p ck14n ck7p ck7n
+ ck3p5p ck3p5n rst dp dn c14p c14n tck nb vdd vss

* clock buffers
xb14 ck14p ck14n c14p c14n nb vdd vss cml_ckbuf
xb7 ck7p ck7n c7p c7n nb vdd vss cml_ckbuf
xb35 ck3p5p ck3p5n c35p c35n nb vdd vss cml_ckbuf

* 14 Gb/s stage: selects ck14.ck7 and ck14.ck7b, hold ck14b
xg14a c14p c14n c7p c7n s14a s14a_n nb vdd vss sel_gen
xg14b c14p c14n c7n c7p s14b s14b_n nb vdd vss sel_gen
* a buffer in the same gate, so hold meets the selects with the same delay
xg14h c14p c14n vdd vss h14_n h14 nb vdd vss sel_gen
xl14 ap an bp bn s14a s14b h14 dp dn nb vdd vss mux_latch

* 7 Gb/s stage: a is open with ck7 low, b with ck7 high
xg7a1 c7n c7p c35p c35n s7a1 s7a1_n nb vdd vss sel_gen
xg7a2 c7n c7p c35n c35p s7a2 s7a2_n nb vdd vss sel_gen
xg7b1 c7p c7n c35p c35n s7b1 s7b1_n nb vdd vss sel_gen
xg7b2 c7p c7n c35n c35p s7b2 s7b2_n nb vdd vss sel_gen
xg7h c7p c7n vdd vss h7a h7b nb vdd vss sel_gen
xl7a q1p q1n q2p q2n s7a1 s7a2 h7a ap an nb vdd vss mux_latch
xl7b q3p q3n q4p q4n s7b1 s7b2 h7b bp bn nb vdd vss mux_latch

* 3.5 Gb/s stage: 1 and 3 open with ck3p5 low, 2 and 4 with ck3p5 high
xdiv c35p c35n rst mp mn sp sn tck nb vdd vss ck_div
xg3m1 c35n c35p mp mn sm1 sm1_n nb vdd vss sel_gen
xg3m2 c35n c35p mn mp sm2 sm2_n nb vdd vss sel_gen
xg3s1 c35p c35n sn sp ss1 ss1_n nb vdd vss sel_gen
xg3s2 c35p c35n sp sn ss2 ss2_n nb vdd vss sel_gen
xg3h c35p c35n vdd vss h3a h3b nb vdd vss sel_gen
xl3a txd3 txd3_n txd7l txd7_n sm1 sm2 h3a q1p q1n nb vdd vss mux_latch
xl3b txd1 txd1_n txd5l txd5_n ss1 ss2 h3b q2p q2n nb vdd vss mux_latch
xl3c txd2 txd2_n txd6l txd6_n sm1 sm2 h3a q3p q3n nb vdd vss mux_latch
xl3d txd0 txd0_n txd4l txd4_n ss1 ss2 h3b q4p q4n nb vdd vss mux_latch

* the word's second half waits in kit latches, open while tck is low and closed at its rise: the
* core launches the next word on that rise while the first stage still selects txd4/txd5 (to about
* 1.3 UI after it) and txd6/txd7 (to about 3.3 UI after), so only txd0..txd3 bound txd at the pins.
* x1: a latch opens about 5 UI before its select closes, and its output only has to settle by then
xh4 vss vdd tck txd4 txd4l DLLx1_ASAP7_75t_R
xh5 vss vdd tck txd5 txd5l DLLx1_ASAP7_75t_R
xh6 vss vdd tck txd6 txd6l DLLx1_ASAP7_75t_R
xh7 vss vdd tck txd7 txd7l DLLx1_ASAP7_75t_R

* cmos words enter the first latches as full-swing pairs
xi0 vss vdd txd0 txd0_n INVx1_ASAP7_75t_R
xi1 vss vdd txd1 txd1_n INVx1_ASAP7_75t_R
xi2 vss vdd txd2 txd2_n INVx1_ASAP7_75t_R
xi3 vss vdd txd3 txd3_n INVx1_ASAP7_75t_R
xi4 vss vdd txd4l txd4_n INVx1_ASAP7_75t_R
xi5 vss vdd txd5l txd5_n INVx1_ASAP7_75t_R
xi6 vss vdd txd6l txd6_n INVx1_ASAP7_75t_R
xi7 vss vdd txd7l txd7_n INVx1_ASAP7_75t_R

* wire loads between blocks
cw1 c14p vss {cw*cs}
cw2 c14n vss {cw*cs}
cw3 c7p vss {cw*cs}
cw4 c7n vss {cw*cs}
cw5 c35p vss {cw*cs}
cw6 c35n vss {cw*cs}
cw7 s14a vss {cw*cs}
cw8 s14b vss {cw*cs}
cw9 h14 vss {cw*cs}
cw10 ap vss {cw*cs}
cw11 an vss {cw*cs}
cw12 bp vss {cw*cs}
cw13 bn vss {cw*cs}
cw14 dp vss {cw*cs}
cw15 dn vss {cw*cs}
cw16 s7a1 vss {cw*cs}
cw17 s7a2 vss {cw*cs}
cw18 s7b1 vss {cw*cs}
cw19 s7b2 vss {cw*cs}
cw20 h7a vss {cw*cs}
cw21 h7b vss {cw*cs}
cw22 q1p vss {cw*cs}
cw23 q1n vss {cw*cs}
cw24 q2p vss {cw*cs}
cw25 q2n vss {cw*cs}
cw26 q3p vss {cw*cs}
cw27 q3n vss {cw*cs}
cw28 q4p vss {cw*cs}
cw29 q4n vss {cw*cs}
cw30 mp vss {cw*cs}
cw31 mn vss {cw*cs}
cw32 sp vss {cw*cs}
cw33 sn vss {cw*cs}
cw34 sm1 vss {cw*cs}
cw35 sm2 vss {cw*cs}
cw36 ss1 vss {cw*cs}
cw37 ss2 vss {cw*cs}
cw38 h3a vss {cw*cs}
cw39 h3b vss {cw*cs}
cw40 tck vss {cw*cs}
cw41 nb vss {cw*cs}
cw42 txd0 vss {cw*cs}
cw43 txd1 vss {cw*cs}
cw44 txd2 vss {cw*cs}
cw45 txd3 vss {cw*cs}
cw46 txd4 vss {cw*cs}
cw47 txd5 vss {cw*cs}
cw48 txd6 vss {cw*cs}
cw49 txd7 vss {cw*cs}
cw50 txd0_n vss {cw*cs}
cw51 txd1_n vss {cw*cs}
cw52 txd2_n vss {cw*cs}
cw53 txd3_n vss {cw*cs}
cw54 txd4_n vss {cw*cs}
cw55 txd5_n vss {cw*cs}
cw56 txd6_n vss {cw*cs}
cw57 txd7_n vss {cw*cs}
cw58 txd4l vss {cw*cs}
cw59 txd5l vss {cw*cs}
cw60 txd6l vss {cw*cs}
cw61 txd7l vss {cw*cs}
.ends ser8
