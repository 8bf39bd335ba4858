ctle_pulse: one read bit through the 9 dB channel into the ctle, cursors at each code
.include models/channel9.spice
.include models/dram_pin.spice
.include models/sources.spice
.param vdd=0.7 vddq=0.7 rs=1 cs=1 cw=0.15e-15
.param b0=0 b1=0

Vddc vddc 0 {vdd}
Vdds vdds 0 {vdd}
Vddq vddq 0 {vddq}

* bias from the reference current, receive side on as in a read
Vbench vbench 0 {vdd}
Xiref vbench iref iref_steady current=10u
Vrxen rx_en 0 {vdd}
Vtxen tx_en 0 0
Xbias iref tx_en rx_en nb_tx nb vdds vdds 0 bias

* the dram drives one bit high after zeros, its pad through the channel to ours
Vd din 0 pwl(0 0 1n 0 1.005n {vdd} 1.0714n {vdd} 1.0764n 0)
Vrd mrd 0 {vddq}
Xdram dpad din mrd vddq 0 dram_pin
Xch dpad inp 0 channel9

* our odt (inside tx_drv) and pad
Rodt vddq inp {60*rs}
Cpad inp 0 {150f*cs}

* vref_dac at mid code 32
Rc0 vddq c5 1k
Xdac 0 0 0 0 0 c5 vref vddq 0 vref_dac

Vb0 b0s 0 {b0*vdd}
Vb1 b1s 0 {b1*vdd}
Rb0 b0s b0 1k
Rb1 b1s b1 1k
Xctle inp vref outp outn b0 b1 0 nb vddc vddq 0 ctle

* next stage: the even and odd dfe_sum, taps at code 0, feedback held
Xsume outp outn vdds 0 sep sen 0 0 0 0 0 nb vdds 0 dfe_sum
Xsumo outp outn vdds 0 sop son 0 0 0 0 0 nb vdds 0 dfe_sum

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

.options noinit
.control
set noaskquit
set wr_singlescale
* cursors one ui apart from the peak; h0 and h1 in mV, differential
tran 0.5p 3.5n 0 0.5p
let vd = v(outp)-v(outn)
wrdata pulse_c0.txt vd v(inp,vref)
meas tran base0 find vd at=1.2n
meas tran pk0 max vd from=1.2n to=2.5n
meas tran tpk0 when vd=pk0*0.999+base0*0.001 rise=1
let t1 = tpk0 + 71.4286p
meas tran h1v0 find vd at=$&t1
let pulse_h0_code0_mv = (pk0 - base0)*1e3
let pulse_h1_code0_mv = (h1v0 - base0)*1e3
print pulse_h0_code0_mv pulse_h1_code0_mv
alterparam b0=1
reset
tran 0.5p 3.5n 0 0.5p
let vd = v(outp)-v(outn)
wrdata pulse_c1.txt vd v(inp,vref)
meas tran base1 find vd at=1.2n
meas tran pk1 max vd from=1.2n to=2.5n
meas tran tpk1 when vd=pk1*0.999+base1*0.001 rise=1
let t1 = tpk1 + 71.4286p
meas tran h1v1 find vd at=$&t1
let pulse_h0_code1_mv = (pk1 - base1)*1e3
let pulse_h1_code1_mv = (h1v1 - base1)*1e3
print pulse_h0_code1_mv pulse_h1_code1_mv
alterparam b0=0
alterparam b1=1
reset
tran 0.5p 3.5n 0 0.5p
let vd = v(outp)-v(outn)
wrdata pulse_c2.txt vd v(inp,vref)
meas tran base2 find vd at=1.2n
meas tran pk2 max vd from=1.2n to=2.5n
meas tran tpk2 when vd=pk2*0.999+base2*0.001 rise=1
let t1 = tpk2 + 71.4286p
meas tran h1v2 find vd at=$&t1
let pulse_h0_code2_mv = (pk2 - base2)*1e3
let pulse_h1_code2_mv = (h1v2 - base2)*1e3
print pulse_h0_code2_mv pulse_h1_code2_mv
.endc
.end
