post-tap flip-flop and cml2cmos at 14 Gb/s
.param vdd=0.7 rs=1 cs=1 cw=0.15f
.param ui=71.4286p
* the cml swing that bias holds, 0.3 V at 0.7 V
.param sw={0.3*vdd/0.7}
.include benches/models/sources.spice
* launch of d after the rising clock crossing, as the serialiser's final flip-flop gives it
.param tl=10p
vddl vddl 0 {vdd}
vddc vddc 0 {vdd}
vddb vddb 0 {vdd}
* the corner's resistor spread, printed beside the figures
vspread spread 0 {rs}

* bias from the reference current, tx side enabled at the supply
xiref vddb iref iref_steady current=10u
xbias iref vddb 0 nb nb_rx vddb vddb 0 bias

* prbs7 at 14 Gb/s, cml swing, 18 ps edges, through 50 ohm
vbit bit 0 pwl(0.00p 0 519.57p 0 537.57p 1 591.00p 1 609.00p 0 948.14p 0 966.14p 1 1091.00p 1 1109.00p 0 1376.71p 0 1394.71p 1 1448.14p 1 1466.14p 0 1519.57p 0 1537.57p 1 1591.00p 1 1609.00p 0 1805.29p 0 1823.29p 1 2091.00p 1 2109.00p 0 2233.86p 0 2251.86p 1 2305.29p 1 2323.29p 0 2519.57p 0 2537.57p 1 2591.00p 1 2609.00p 0 2662.43p 0 2680.43p 1 2805.29p 1 2823.29p 0 2948.14p 0 2966.14p 1 3162.43p 1 3180.43p 0 3233.86p 0 3251.86p 1 3305.29p 1 3323.29p 0 3376.71p 0 3394.71p 1 3448.14p 1 3466.14p 0 3591.00p 0 3609.00p 1 3948.14p 1 3966.14p 0 4019.57p 0 4037.57p 1 4091.00p 1 4109.00p 0 4376.71p 0 4394.71p 1 4591.00p 1 4609.00p 0) td={tl-20p}
ebp ap 0 bit 0 {sw}
ebn an 0 bit 0 {-sw}
vbp sp ap {vdd-sw}
vbn sn an {vdd}
rdp sp dp 50
rdn sn dn 50

* 14 GHz cml clock as cml_ckbuf gives it: the cml swing, 8 ps 20-80 edges, through 50 ohm
* rising crossings at 80 ps + k ui
vcp cp 0 pulse({vdd-sw} {vdd} 2.14p 13p 13p 22.71p {ui})
vcn cn 0 pulse({vdd} {vdd-sw} 2.14p 13p 13p 22.71p {ui})
rcp cp ckp 50
rcn cn ckn 50

* master transparent while ck low, slave while ck high
xl1 dp dn ckn ckp m1p m1n nb vddl 0 cml_latch
xl2 m1p m1n ckp ckn q2p q2n nb vddl 0 cml_latch
* post converter fed swapped: post carries the inverted delayed bit
xcm dp dn main nb vddc 0 cml2cmos
xcp q2n q2p post nb vddc 0 cml2cmos

* tx_drv input inverters as load
Nmp mb main vddb vddb pmos_lvt nfin=3 nf=2
Nmn mb main 0 0 nmos_lvt nfin=4 nf=1
Npp pb post vddb vddb pmos_lvt nfin=3 nf=2
Npn pb post 0 0 nmos_lvt nfin=4 nf=1

* wire loads between blocks
cw1 dp 0 {cw*cs}
cw2 dn 0 {cw*cs}
cw3 m1p 0 {cw*cs}
cw4 m1n 0 {cw*cs}
cw5 q2p 0 {cw*cs}
cw6 q2n 0 {cw*cs}
cw7 main 0 {cw*cs}
cw8 post 0 {cw*cs}
cw9 ckp 0 {cw*cs}
cw10 ckn 0 {cw*cs}
cw11 mb 0 {cw*cs}
cw12 pb 0 {cw*cs}
cw13 nb 0 {cw*cs}
cw14 iref 0 {cw*cs}
cw15 nb_rx 0 {cw*cs}

.tran 0.25p 4.6n
.save all @n.xl1.n7[vdssat] @n.xl2.n7[vdssat]
.control
run
let ck = v(ckp)-v(ckn)
let q2 = v(q2p)-v(q2n)
let d = v(dp)-v(dn)
let vm = 0.5*v(vddl)[0]
let vs = v(vddl)[0]
* bit 6 rises at 518.6 ps, bit 7 falls at 590 ps; captured at 580 and 651.4 ps
meas tran tckr when ck=0 rise=1 td=560p
meas tran tq2r when q2=0 rise=1 td=560p
meas tran tckf when ck=0 rise=1 td=630p
meas tran tq2f when q2=0 fall=1 td=630p
meas tran tdr when d=0 rise=1 td=500p
meas tran tdf when d=0 fall=1 td=560p
meas tran tmr when v(main)=$&vm rise=1 td=500p
meas tran tmf when v(main)=$&vm fall=1 td=560p
meas tran tpf when v(post)=$&vm fall=1 td=560p
meas tran tpr when v(post)=$&vm rise=1 td=630p
meas tran il avg i(vddl) from=500p to=4.5n
meas tran ic avg i(vddc) from=500p to=4.5n
let clkq_r = (tq2r - tckr)*1e12
let clkq_f = (tq2f - tckf)*1e12
let clkq = (clkq_r+clkq_f+abs(clkq_r-clkq_f))/2
let mr = (tmr - tdr)*1e12
let mf = (tmf - tdf)*1e12
let pr = (tpr - tq2f)*1e12
let pf = (tpf - tq2r)*1e12
let dcdm = abs(mr - mf)
let dcdp = abs(pr - pf)
let dcd = (dcdm+dcdp+abs(dcdm-dcdp))/2
let skr = abs(mr - pr)
let skf = abs(mf - pf)
let skew = (skr+skf+abs(skr-skf))/2
let lag = (tpf - tmr)*1e12 - 71.4286
echo "clkq_ps = $&clkq"
echo "clkq_rise_ps = $&clkq_r"
echo "clkq_fall_ps = $&clkq_f"
echo "c2c_rise_ps = $&mr"
echo "c2c_fall_ps = $&mf"
echo "c2c_dcd_ps = $&dcd"
echo "c2c_skew_ps = $&skew"
echo "post_lag_err_ps = $&lag"
let pl = -il*vs*1e3
let pc = -ic*vs*1e3
echo "latches_mw = $&pl"
echo "c2c_mw = $&pc"
* tail headroom, V_DS - vdssat of both latches' tails from 0.5 ns on. Settled: the best margin
* within each UI, the lowest of those over 56 UI. The clock's crossings pull the tail node down for
* a few ps; the lowest instant is tail_dip_mv
let late = time ge 500p
let tail_dip_mv = 1e3
let tail_latch_mv = 1e3
let margin = 1e3*(v(xl1.tail) - @n.xl1.n7[vdssat])
let dip = vecmin(margin*late + 1e3*(1 - late))
if dip lt tail_dip_mv
  let tail_dip_mv = dip
end
let k = 0
while k lt 56
  let ta = 500p + k*71.4286p
  let tb = ta + 71.4286p
  let ia = floor(mean(time lt ta)*length(time) + 0.5)
  let ib = floor(mean(time lt tb)*length(time) + 0.5) - 1
  let best = vecmax(margin[ia,ib])
  if best lt tail_latch_mv
    let tail_latch_mv = best
  end
  let k = k + 1
end
let margin = 1e3*(v(xl2.tail) - @n.xl2.n7[vdssat])
let dip = vecmin(margin*late + 1e3*(1 - late))
if dip lt tail_dip_mv
  let tail_dip_mv = dip
end
let k = 0
while k lt 56
  let ta = 500p + k*71.4286p
  let tb = ta + 71.4286p
  let ia = floor(mean(time lt ta)*length(time) + 0.5)
  let ib = floor(mean(time lt tb)*length(time) + 0.5) - 1
  let best = vecmax(margin[ia,ib])
  if best lt tail_latch_mv
    let tail_latch_mv = best
  end
  let k = k + 1
end
echo "tail_latch_mv = $&tail_latch_mv"
echo "tail_dip_mv = $&tail_dip_mv"
let nb_mv = 1e3*mean(v(nb))
echo "nb_mv = $&nb_mv"
let rs_spread = v(spread)[0]
echo "rs = $&rs_spread"
* batch mode would run the analysis a second time after this block
quit
.endc
.end
