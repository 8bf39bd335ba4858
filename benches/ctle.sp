ctle: boost per code, pad against vref from vref_dac, loaded by both dfe_sum input pairs
.include models/sources.spice
.param vdd=0.7 vddq=0.7 rs=1 cs=1 cw=0.15e-15
.param b0=0 b1=0 cal=0

* supplies; the ctle has its own vdd source so its current is read alone
Vddc vddc 0 {vdd}
Vdds vdds 0 {vdd}
Vddq vddq 0 {vddq}

* bias from the reference current, receive side on as in a read
Vbench vbench 0 {vdd}
Xiref vbench iref iref_steady current=10u
Vrxen rx_en 0 {vdd}
Vtxen tx_en 0 0
Xbias iref tx_en rx_en nb_tx nb vdds vdds 0 bias

* pad held at the mid level through the odt ({60*rs}, in tx_drv) in parallel with the dram's 40 ohm
Vpad src0 0 {0.7*vddq} ac 1
Vswing src src0 0
Rpad src inp {60*rs*40/(60*rs+40)}

* pad and esd stand-in
Cpad inp 0 {150f*cs}

* vref_dac at mid code 32: 0.702 vddq
Rc0 vddq c5 1k
Xdac 0 0 0 0 0 c5 vref vddq 0 vref_dac

* codes through the driving gates' own resistance
Vb0 b0s 0 {b0*vdd}
Vb1 b1s 0 {b1*vdd}
Vcal cals 0 {cal*vdd}
Rb0 b0s b0 1k
Rb1 b1s b1 1k
Rcal cals cal 1k

Xctle inp vref outp outn b0 b1 cal nb vddc vddq 0 ctle

* next stage: the even and odd dfe_sum, taps at code 0, feedback held
Xsume outp outn vdds 0 sep sen 0 0 0 0 0 nb vdds 0 dfe_sum
Xsumo outp outn vdds 0 sop son 0 0 0 0 0 nb vdds 0 dfe_sum

* wire loads on nets between blocks
Cw1 inp 0 {cw*cs}
Cw2 vref 0 {cw*cs}
Cw3 outp 0 {cw*cs}
Cw4 outn 0 {cw*cs}
Cw5 nb 0 {cw*cs}
Cw6 sep 0 {cw*cs}
Cw7 sen 0 {cw*cs}
Cw8 sop 0 {cw*cs}
Cw9 son 0 {cw*cs}
Cw10 iref 0 {cw*cs}
Cw11 nb_tx 0 {cw*cs}

* cs read back for the degeneration capacitance
Vcs csv 0 {cs}

.control
set noaskquit
alterparam b0=0
alterparam b1=0
reset
op
let ctle_idd_ua = -i(vddc)*1e6
let vref_iddq_ua = -i(vddq)*1e6
let power_mw = (-i(vddc)*v(vddc) - i(vddq)*v(vddq))*1e3
let out_cm_v = (v(outp)+v(outn))/2
let vref_v = v(vref)
let tail_v = v(xctle.sa)
let tail_ua = @n.xctle.n3[ids]*1e6
let iu_ua = @n.xbias.nrtrx[ids]*1e6
let tail_vdsat_mv = 1e3*max(@n.xctle.n3[vdssat], @n.xctle.n4[vdssat])
let tail_margin_mv = 1e3*min(v(xctle.sa) - @n.xctle.n3[vdssat], v(xctle.sb) - @n.xctle.n4[vdssat])
print ctle_idd_ua vref_iddq_ua power_mw out_cm_v vref_v tail_v tail_ua iu_ua tail_vdsat_mv tail_margin_mv
let csval = v(csv)
set csn = "$&csval"
ac dec 20 1meg 40g
let g = db((v(outp)-v(outn))/(v(inp)-v(vref)))
meas ac dc_gain0_db find g at=1meg
meas ac hf0 find g at=7g
let boost_low_db = hf0 - dc_gain0_db
print boost_low_db
set g0 = "$&dc_gain0_db"
dc vswing -0.22 0.22 0.01
let vd = v(outp)-v(outn)
meas dc olo0 find vd at=-0.21
meas dc ohi0 find vd at=0.21
let compress0_db = db((ohi0-olo0)/0.42) - $g0
print compress0_db
alterparam b0=1
reset
ac dec 20 1meg 40g
let g = db((v(outp)-v(outn))/(v(inp)-v(vref)))
meas ac dc_gain1_db find g at=1meg
meas ac hf1 find g at=7g
let boost_mid_db = hf1 - dc_gain1_db
print boost_mid_db
alterparam b0=0
alterparam b1=1
reset
* degeneration at code 2 as seen between the sources at 7 GHz, the switch included; the branch
* current is that of C3, {120f*cs}, so the 120f below must follow the schematic
ac lin 1 7g 7g
let zdeg = (v(xctle.sa)-v(xctle.sb)) / j(2*pi*7e9*120e-15*$csn) / (v(xctle.sa)-v(xctle.ma))
let degen_c_ff = -1e15/(2*pi*7e9*imag(zdeg))
let degen_c_of_cs_ff = degen_c_ff/$csn
let degen_r_ohm = real(zdeg)
print degen_c_ff degen_c_of_cs_ff degen_r_ohm
ac dec 20 1meg 40g
let g = db((v(outp)-v(outn))/(v(inp)-v(vref)))
meas ac dc_gain2_db find g at=1meg
meas ac hf2 find g at=7g
meas ac peak_gain2_db max g
let boost_top_db = hf2 - dc_gain2_db
print boost_top_db
set g2 = "$&dc_gain2_db"
dc vswing -0.22 0.22 0.01
let vd = v(outp)-v(outn)
meas dc olo2 find vd at=-0.21
meas dc ohi2 find vd at=0.21
let compress2_db = db((ohi2-olo2)/0.42) - $g2
print compress2_db
alterparam cal=1
reset
ac dec 20 1meg 40g
let g = db((v(outp)-v(outn))/(v(inp)-v(vref)))
meas ac cal_gain_db find g at=1meg
.endc
.end
