bias: swing loop on each side, wake, settling and off current
.include benches/models/sources.spice
.include benches/models/channel9.spice
* default corner for hand runs; signoff appends the corner's own
.param vdd=0.7 vddq=0.7 rs=1.0 cs=1.0 cw=0.15e-15

vdd_tx vdd_tx 0 {vdd}
vdd_rx vdd_rx 0 {vdd}
vbench vbench 0 {vdd}
vcml_tx vcml_tx 0 {vdd}
vcml_rx vcml_rx 0 {vdd}
vddq vddq 0 {vddq}
vlo lo 0 0
* the corner's resistor spread, for the unit current's target
vspread spread 0 {rs}
vhi hi 0 {vdd}

* reference current as the lane gives it
xiref vbench iref iref_steady current=10u

* enables from the logic: both sides run at the operating point, go off at 2 ns, and wake again,
* tx at 12 ns and rx at 17 ns. With every receive tail off the cold operating point has no solution
* (the ctle's and summers' inner nodes float), so the run starts awake
vtx tx_src 0 pwl(0 {vdd} 2n {vdd} 2.02n 0 12n 0 12.02n {vdd})
vrx rx_src 0 pwl(0 {vdd} 2n {vdd} 2.02n 0 17n 0 17.02n {vdd})
rtx tx_src tx_r 100
rrx rx_src rx_r 100
xtx1 0 vbench tx_r tx_b INVx2_ASAP7_75t_R
xtx2 0 vbench tx_b tx_en INVx2_ASAP7_75t_R
xrx1 0 vbench rx_r rx_b INVx2_ASAP7_75t_R
xrx2 0 vbench rx_b rx_en INVx2_ASAP7_75t_R

xbias iref tx_en rx_en nb_tx nb_rx vdd_tx vdd_rx 0 bias

* transmit stack: a mux_latch with input 1 selected by a sel_gen whose clock inputs sit at the
* clock buffer's levels, data at the cml levels of the stage before; select 2 and hold low
vckh ckh 0 {vdd}
vckl ckl 0 {vdd*(1-0.3/0.7)}
rckh ckh ckhs 50
rckl ckl ckls 50
xsel ckhs ckls ckhs ckls s1 s1n nb_tx vcml_tx 0 sel_gen
xoff ckls ckhs ckhs ckls s2 s2n nb_tx vcml_tx 0 sel_gen
vd1p d1p 0 {vdd}
vd1n d1n 0 {vdd*(1-0.3/0.7)}
xml d1p d1n d1p d1n s1 s2 s2 qp qn nb_tx vcml_tx 0 mux_latch

* the rest of nb_tx's load, the blocks of ser8 and the post-tap stage with their own tails on it,
* held where the stack above leaves them: latches transparent to input 1, the divider in reset
xb14 ckhs ckls c14p c14n nb_tx vcml_tx 0 cml_ckbuf
xb7 ckhs ckls c7p c7n nb_tx vcml_tx 0 cml_ckbuf
xb35 ckhs ckls c35p c35n nb_tx vcml_tx 0 cml_ckbuf
xga1 ckhs ckls ckhs ckls sa1 sa1n nb_tx vcml_tx 0 sel_gen
xgb1 ckls ckhs ckhs ckls sb1 sb1n nb_tx vcml_tx 0 sel_gen
xga2 ckhs ckls ckhs ckls sa2 sa2n nb_tx vcml_tx 0 sel_gen
xgb2 ckls ckhs ckhs ckls sb2 sb2n nb_tx vcml_tx 0 sel_gen
xga3 ckhs ckls ckhs ckls sa3 sa3n nb_tx vcml_tx 0 sel_gen
xgb3 ckls ckhs ckhs ckls sb3 sb3n nb_tx vcml_tx 0 sel_gen
xga4 ckhs ckls ckhs ckls sa4 sa4n nb_tx vcml_tx 0 sel_gen
xgb4 ckls ckhs ckhs ckls sb4 sb4n nb_tx vcml_tx 0 sel_gen
xga5 ckhs ckls ckhs ckls sa5 sa5n nb_tx vcml_tx 0 sel_gen
xgb5 ckls ckhs ckhs ckls sb5 sb5n nb_tx vcml_tx 0 sel_gen
xgb6 ckls ckhs ckhs ckls sb6 sb6n nb_tx vcml_tx 0 sel_gen
xl1 d1p d1n d1p d1n sa1 sb1 sb1 q1p q1n nb_tx vcml_tx 0 mux_latch
xl2 d1p d1n d1p d1n sa2 sb2 sb2 q2p q2n nb_tx vcml_tx 0 mux_latch
xl3 d1p d1n d1p d1n sa3 sb3 sb3 q3p q3n nb_tx vcml_tx 0 mux_latch
xl4 d1p d1n d1p d1n sa4 sb4 sb4 q4p q4n nb_tx vcml_tx 0 mux_latch
xl5 q1p q1n q1p q1n sa5 sb5 sb5 q5p q5n nb_tx vcml_tx 0 mux_latch
xl6 q2p q2n q2p q2n sa5 sb6 sb6 q6p q6n nb_tx vcml_tx 0 mux_latch
xdiv ckhs ckls vcml_tx dvp dvn dsp dsn tck nb_tx vcml_tx 0 ck_div
xpm q5p q5n ckhs ckls mp mn nb_tx vcml_tx 0 cml_latch
xps mp mn ckhs ckls pp pn nb_tx vcml_tx 0 cml_latch
xmain q5p q5n main nb_tx vcml_tx 0 cml2cmos
xpost pn pp post nb_tx vcml_tx 0 cml2cmos

* receive stack: a ctle with its pad at vref, code 0, into two summers at tap code 0
vvr vrs 0 {0.7*vddq}
rvr vrs vref 6k
cvr vref 0 {2p*cs}
vpb pb 0 {0.7*vddq}
rpb pb pad 30
xpad pad 0 pad
xctle pad vref cp cn lo lo lo nb_rx vcml_rx vddq 0 ctle
xsum cp cn lo hi sp sn lo lo lo lo lo nb_rx vcml_rx 0 dfe_sum
xtwin cp cn lo hi tp tn lo lo lo lo lo nb_rx vcml_rx 0 dfe_sum

* the rest of nb_rx's load: the strobe receiver, its strobe held at the dram's first level
* through the 9 dB channel onto the strobe pads
xdqs srcp srcn strobe_source delay=1
xchp srcp dqsp 0 channel9
xchn srcn dqsn 0 channel9
xpadqp dqsp 0 pad
xpadqn dqsn 0 pad
xstrobe dqsp dqsn strobe nb_rx vcml_rx 0 strobe_rx

cw1 nb_tx 0 {cw*cs}
cw2 nb_rx 0 {cw*cs}
cw3 iref 0 {cw*cs}
cw4 s1 0 {cw*cs}
cw5 s2 0 {cw*cs}
cw6 qp 0 {cw*cs}
cw7 qn 0 {cw*cs}
cw8 cp 0 {cw*cs}
cw9 cn 0 {cw*cs}
cw10 sp 0 {cw*cs}
cw11 sn 0 {cw*cs}
cw12 vref 0 {cw*cs}
cw13 dqsp 0 {cw*cs}
cw14 dqsn 0 {cw*cs}
cw15 strobe 0 {cw*cs}
cw16 c14p 0 {cw*cs}
cw17 c14n 0 {cw*cs}
cw18 c7p 0 {cw*cs}
cw19 c7n 0 {cw*cs}
cw20 c35p 0 {cw*cs}
cw21 c35n 0 {cw*cs}
cw22 sa1 0 {cw*cs}
cw23 sb1 0 {cw*cs}
cw24 sa2 0 {cw*cs}
cw25 sb2 0 {cw*cs}
cw26 sa3 0 {cw*cs}
cw27 sb3 0 {cw*cs}
cw28 sa4 0 {cw*cs}
cw29 sb4 0 {cw*cs}
cw30 sa5 0 {cw*cs}
cw31 sb5 0 {cw*cs}
cw32 sb6 0 {cw*cs}
cw33 q1p 0 {cw*cs}
cw34 q1n 0 {cw*cs}
cw35 q2p 0 {cw*cs}
cw36 q2n 0 {cw*cs}
cw37 q3p 0 {cw*cs}
cw38 q3n 0 {cw*cs}
cw39 q4p 0 {cw*cs}
cw40 q4n 0 {cw*cs}
cw41 q5p 0 {cw*cs}
cw42 q5n 0 {cw*cs}
cw43 q6p 0 {cw*cs}
cw44 q6n 0 {cw*cs}
cw45 dvp 0 {cw*cs}
cw46 dvn 0 {cw*cs}
cw47 dsp 0 {cw*cs}
cw48 dsn 0 {cw*cs}
cw49 tck 0 {cw*cs}
cw50 mp 0 {cw*cs}
cw51 mn 0 {cw*cs}
cw52 pp 0 {cw*cs}
cw53 pn 0 {cw*cs}
cw54 main 0 {cw*cs}
cw55 post 0 {cw*cs}

* steps up to 10 ps: nothing here moves faster than the enables, whose edges set their own steps.
* With 50 ps the transient stopped at the transmit wake ('Timestep too small' at iref), and with
* 20 ps at ff 0 C once ck_div's word clock came from the master's inverse (at 2.28 ns, the enables'
* fall, 'Timestep too small' at vcml_rx); 10 ps and 5 ps gave the same swings there
.tran 2p 35n 0 10p
.save v(spread) v(nb_tx) v(nb_rx) v(tx_en) v(rx_en) v(vdd_tx) v(xbias.xr_tx) v(xbias.xr_rx) v(qp) v(qn) v(sp) v(sn)
+ i(vdd_tx) i(vdd_rx) @n.xbias.nrttx[ids] @n.xbias.nrtrx[ids]

.control
run
meas tran vsup avg v(vdd_tx) from=33n to=35n
let half = vsup/2

* off: both sides disabled
meas tran ioffr avg i(vdd_rx) from=10n to=11.5n
meas tran iofft avg i(vdd_tx) from=10n to=11.5n
let off_na = -(ioffr + iofft)*1e9

* settled levels
meas tran nbt avg v(nb_tx) from=33n to=35n
meas tran nbr avg v(nb_rx) from=33n to=35n
meas tran xrt avg v(xbias.xr_tx) from=33n to=35n
meas tran xrr avg v(xbias.xr_rx) from=33n to=35n
meas tran vqp avg v(qp) from=33n to=35n
meas tran vqn avg v(qn) from=33n to=35n
meas tran vsp avg v(sp) from=33n to=35n
meas tran vsn avg v(sn) from=33n to=35n
meas tran iut avg @n.xbias.nrttx[ids] from=33n to=35n
meas tran iur avg @n.xbias.nrtrx[ids] from=33n to=35n
let target_mv = 300*vsup/0.7
let replica_tx_mv = (vsup - xrt)*1000
let replica_rx_mv = (vsup - xrr)*1000
let swing_tx_mv = (vqp - vqn)*1000
let swing_rx_mv = 2*(vsup - (vsp + vsn)/2)*1000
let iu_tx_ua = iut*1e6
let iu_ua = iur*1e6
meas tran rspread avg v(spread) from=33n to=35n
let iu_target_ua = 50*(vsup/0.7)/rspread
let iu_error_pct = (iu_ua/iu_target_ua - 1)*100
let iu_tx_error_pct = (iu_tx_ua/iu_target_ua - 1)*100
let nb_tx_mv = nbt*1000
let nb_rx_mv = nbr*1000

* wake: enable at vdd/2 to nb within 1% of its final value for good
meas tran tent when v(tx_en)=$&half rise=1 td=5n
meas tran tenr when v(rx_en)=$&half rise=1 td=5n
let lo = 0.99*nbt
let hi = 1.01*nbt
meas tran tlot when v(nb_tx)=$&lo cross=last
let twt = tlot
meas tran nbtmax max v(nb_tx) from=12n to=35n
if nbtmax gt hi
  meas tran thit when v(nb_tx)=$&hi cross=last
  if thit gt twt
    let twt = thit
  end
end
let lo = 0.99*nbr
let hi = 1.01*nbr
meas tran tlor when v(nb_rx)=$&lo cross=last
let twr = tlor
meas tran nbrmax max v(nb_rx) from=17n to=35n
if nbrmax gt hi
  meas tran thir when v(nb_rx)=$&hi cross=last
  if thir gt twr
    let twr = thir
  end
end
let wake_tx_ns = (twt - tent)*1e9
let wake_ns = (twr - tenr)*1e9

* ringing: overshoot of nb above its final value after each enable
let overshoot_tx_pct = (nbtmax/nbt - 1)*100
let overshoot_rx_pct = (nbrmax/nbr - 1)*100

meas tran irx avg i(vdd_rx) from=33n to=35n
meas tran itx avg i(vdd_tx) from=33n to=35n
let bias_rx_uw = -irx*vsup*1e6
let bias_tx_uw = -itx*vsup*1e6

echo iu_ua = $&iu_ua
echo iu_tx_ua = $&iu_tx_ua
echo iu_target_ua = $&iu_target_ua
echo iu_error_pct = $&iu_error_pct
echo iu_tx_error_pct = $&iu_tx_error_pct
echo target_mv = $&target_mv
echo replica_tx_mv = $&replica_tx_mv
echo replica_rx_mv = $&replica_rx_mv
echo swing_tx_mv = $&swing_tx_mv
echo swing_rx_mv = $&swing_rx_mv
echo swing_mv = $&swing_rx_mv
echo nb_tx_mv = $&nb_tx_mv
echo nb_rx_mv = $&nb_rx_mv
echo wake_ns = $&wake_ns
echo wake_tx_ns = $&wake_tx_ns
echo overshoot_tx_pct = $&overshoot_tx_pct
echo overshoot_rx_pct = $&overshoot_rx_pct
echo off_na = $&off_na
echo bias_rx_uw = $&bias_rx_uw
echo bias_tx_uw = $&bias_tx_uw
* batch mode would run the analysis a second time after this block
quit
.endc

.end
