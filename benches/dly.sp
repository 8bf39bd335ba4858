strobe delay: strobe_rx -> dly_line -> ck_split, all 128 codes in one run
.param tp={1/7e9} tr=20p tc={9*tp} t0=3n ncode=128

* forwarded strobe, 7 GHz: each leg 0.28..0.70 V with 20 ps edges through 50 ohm;
* a one-off step in series starts each leg at the common mode, so the receiver's
* ac coupling starts settled (a repeating pwl collapses the time step after ~75 ns)
.param ta={t0-tp/2-tr} lo=0.28 hi=0.70
vsp srcp sp0 pulse({lo} {hi} {ta-tr/2} {tr} {tr} {tp/2-tr} {tp})
vsn srcn sn0 pulse({hi} {lo} {ta-tr/2} {tr} {tr} {tp/2-tr} {tp})
vcp sp0 0 pwl(0 {(hi-lo)/2} {ta-tr/2} {(hi-lo)/2} {ta+tr/2} 0)
vcn sn0 0 pwl(0 {(lo-hi)/2} {ta-tr/2} {(lo-hi)/2} {ta+tr/2} 0)
rsp srcp dqsp 50
rsn srcn dqsn 50

* code counter: dly_k is a square wave of period 2^(k+1) code slots
* a slot is 9 strobe periods; each code starts half a period before a strobe rise;
* edges 2 and 3 of a slot see the settled code on every node, at every corner
.param tk={t0-tr/2}
vd0 dly0 0 pulse(0 {vdd} {tk+tc} {tr} {tr} {tc-tr} {2*tc})
vd1 dly1 0 pulse(0 {vdd} {tk+2*tc} {tr} {tr} {2*tc-tr} {4*tc})
vd2 dly2 0 pulse(0 {vdd} {tk+4*tc} {tr} {tr} {4*tc-tr} {8*tc})
vd3 dly3 0 pulse(0 {vdd} {tk+8*tc} {tr} {tr} {8*tc-tr} {16*tc})
vd4 dly4 0 pulse(0 {vdd} {tk+16*tc} {tr} {tr} {16*tc-tr} {32*tc})
vd5 dly5 0 pulse(0 {vdd} {tk+32*tc} {tr} {tr} {32*tc-tr} {64*tc})
vd6 dly6 0 pulse(0 {vdd} {tk+64*tc} {tr} {tr} {64*tc-tr} {128*tc})

vdd vdd 0 {vdd}
* one supply a block, for their energies
vdr vdr 0 {vdd}
vdl vdl 0 {vdd}
vdc vdc 0 {vdd}
vsw swap 0 0
vt0 trim0 0 0
vt1 trim1 0 0
vt2 trim2 0 {vdd}

xrx dqsp dqsn rxo vdr 0 strobe_rx
xdl rxo dlo dly0 dly1 dly2 dly3 dly4 dly5 dly6 vdl 0 dly_line
xck dlo clk_e clk_o swap trim0 trim1 trim2 vdc 0 ck_split

* wire loads on the nets between blocks
cw1 dqsp 0 {cw*cs}
cw2 dqsn 0 {cw*cs}
cw3 rxo 0 {cw*cs}
cw4 dlo 0 {cw*cs}
cw5 clk_e 0 {cw*cs}
cw6 clk_o 0 {cw*cs}

* stand-in for 2 sa_slicer clocks + deserialiser on each output:
* 4 strongarm clock devices, nmos_lvt nfin=8 nf=2, gate load only
Nle1 0 clk_e 0 0 nmos_lvt nfin=8 nf=2 l=20n
Nle2 0 clk_e 0 0 nmos_lvt nfin=8 nf=2 l=20n
Nle3 0 clk_e 0 0 nmos_lvt nfin=8 nf=2 l=20n
Nle4 0 clk_e 0 0 nmos_lvt nfin=8 nf=2 l=20n
Nlo1 0 clk_o 0 0 nmos_lvt nfin=8 nf=2 l=20n
Nlo2 0 clk_o 0 0 nmos_lvt nfin=8 nf=2 l=20n
Nlo3 0 clk_o 0 0 nmos_lvt nfin=8 nf=2 l=20n
Nlo4 0 clk_o 0 0 nmos_lvt nfin=8 nf=2 l=20n

.option rshunt=1e12
* the idle state (strobe_rx out high) as the operating point's first guess
.nodeset v(rxo)=0.7 v(dlo)=0.7
.tran 2p {t0+ncode*tc}

.control
run
meas tran vsup avg v(vdd) from=0 to=10p
let vh = vsup/2
let tp = 1/7e9
let tc = 9*tp
let t0 = 3e-9
let nc = 128
let dl = vector(nc)
let n = 0
let prev = 0
while n < nc
  let acc = 0
  let e = 2
  while e < 4
    let ts = t0 + n*tc + (e + 0.5)*tp - 20e-12
    meas tran tx when v(clk_e)=$&vh rise=1 td=$&ts
    let d = tx - ts
    if n + e > 2
      while d < prev - tp/2
        let d = d + tp
      end
      while d > prev + tp/2
        let d = d - tp
      end
    end
    let prev = d
    let acc = acc + d
    let e = e + 1
  end
  let dl[n] = acc/2
  let prev = dl[n]
  let dps = dl[n]*1e12
  echo "code $&n delay $&dps ps"
  let n = n + 1
end
let st = vector(nc - 1)
let n = 0
while n < nc - 1
  let st[n] = dl[n+1] - dl[n]
  let n = n + 1
end
let range_ps = (dl[nc - 1] - dl[0])*1e12
let step_max_ps = vecmax(st)*1e12
let step_min_ps = vecmin(st)*1e12
let monotonic = 0
if step_min_ps > 0
  let monotonic = 1
end
let tend = t0 + nc*tc
meas tran irx avg i(vdr) from=$&t0 to=$&tend
meas tran idl avg i(vdl) from=$&t0 to=$&tend
meas tran ick avg i(vdc) from=$&t0 to=$&tend
let rx_uw = -irx*vsup*1e6
let dly_uw = -idl*vsup*1e6
let ck_uw = -ick*vsup*1e6
let vdq = v(dqsp) - v(dqsn)
let pdq = vdq*vdq
meas tran pterm avg pdq from=$&t0 to=$&tend
let term_uw = pterm/100*1e6
print range_ps step_max_ps step_min_ps monotonic rx_uw dly_uw ck_uw term_uw
.endc
.end
