strobe delay: strobe_rx -> dly_line -> ck_split, one short settled run per code
.param code=127
.param tp={1/7e9} tr=20p ta=20p lo=0.28 hi=0.70 cm={(lo+hi)/2}

* forwarded strobe, 7 GHz, 20 ps edges, 50 ohm a leg; each leg starts at the
* common mode (ac coupling settled), falls at ta, and the full-swing rise at
* ta+tp/2 is timed: every line node then sees the timed edge half a period
* after its previous one, as in steady clocking
vsp srcp 0 pwl(0 {cm} {ta-tr/2} {cm} {ta+tr/2} {lo} {ta+tp/2-tr/2} {lo} {ta+tp/2+tr/2} {hi})
vsn srcn 0 pwl(0 {cm} {ta-tr/2} {cm} {ta+tr/2} {hi} {ta+tp/2-tr/2} {hi} {ta+tp/2+tr/2} {lo})
rsp srcp dqsp 50
rsn srcn dqsn 50

* code bits, static in each run; the line is settled at the operating point
vd0 dly0 0 {vdd*(code-2*floor(code/2))}
vd1 dly1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vd2 dly2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vd3 dly3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vd4 dly4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vd5 dly5 0 {vdd*(floor(code/32)-2*floor(code/64))}
vd6 dly6 0 {vdd*(floor(code/64)-2*floor(code/128))}

vdd vdd 0 {vdd}
vsw swap 0 0
vt0 trim0 0 0
vt1 trim1 0 0
vt2 trim2 0 {vdd}

xrx dqsp dqsn rxo vdd 0 strobe_rx
xdl rxo dlo dly0 dly1 dly2 dly3 dly4 dly5 dly6 vdd 0 dly_line
xck dlo clk_e clk_o swap trim0 trim1 trim2 vdd 0 ck_split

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

.option rshunt=1e12 noopiter
* the op starts from the idle state, held at it: the devices with source on drain
* leave singular nodes, and with the receiver at its trip point neither newton nor
* gmin stepping converged at every code. receiver at its tt trip, line at the rails,
* control nets at their code; released at t=0, 10 ps before the first edge
.ic v(xrx.ap)={0.504*vdd} v(xrx.an)={0.504*vdd} v(xrx.bp)={0.506*vdd} v(xrx.bn)={0.506*vdd}
+ v(xrx.cn)={0.443*vdd} v(rxo)={0.934*vdd} v(dlo)={vdd}
+ v(xdl.l0)={0} v(xdl.l1)={vdd} v(xdl.l2)={0} v(xdl.l3)={vdd} v(xdl.l4)={0} v(xdl.l5)={vdd} v(xdl.l6)={0}
+ v(xdl.l7)={vdd} v(xdl.l8)={0} v(xdl.l9)={vdd} v(xdl.l10)={0} v(xdl.l11)={vdd} v(xdl.l12)={0} v(xdl.l13)={vdd}
+ v(xdl.l14)={0} v(xdl.l15)={vdd} v(xdl.l16)={0} v(xdl.l17)={vdd} v(xdl.l18)={0} v(xdl.l19)={vdd} v(xdl.l20)={0}
+ v(xdl.ct0)={vdd*(code-2*floor(code/2))} v(xdl.cb0)={vdd*(1-(code-2*floor(code/2)))}
+ v(xdl.ct1)={vdd*(floor(code/2)-2*floor(code/4))} v(xdl.cb1)={vdd*(1-(floor(code/2)-2*floor(code/4)))}
+ v(xdl.ct2)={vdd*(floor(code/4)-2*floor(code/8))} v(xdl.cb2)={vdd*(1-(floor(code/4)-2*floor(code/8)))}
+ v(xdl.ct3)={vdd*(floor(code/8)-2*floor(code/16))} v(xdl.cb3)={vdd*(1-(floor(code/8)-2*floor(code/16)))}
+ v(xdl.ct4)={vdd*(floor(code/16)-2*floor(code/32))} v(xdl.cb4)={vdd*(1-(floor(code/16)-2*floor(code/32)))}
+ v(xdl.ct5)={vdd*(floor(code/32)-2*floor(code/64))} v(xdl.cb5)={vdd*(1-(floor(code/32)-2*floor(code/64)))}
+ v(xdl.ct6)={vdd*(floor(code/64)-2*floor(code/128))} v(xdl.cb6)={vdd*(1-(floor(code/64)-2*floor(code/128)))}
* ck_split's latches are opaque while its input is high, so the op could pick
* any state: start them as a long run with swap=0 leaves them (clk_e = t, clk_o = c)
.ic v(xck.s1b)={vdd} v(xck.l1qb)=0 v(xck.s2)=0 v(xck.l2qb)={vdd} v(xck.s2b)={vdd}
+ v(xck.de_t)={vdd} v(xck.de_c)=0 v(xck.do_c)={vdd} v(xck.en_et)={vdd} v(xck.en_etb)=0
+ v(xck.en_ec)=0 v(xck.en_ecb)={vdd} v(xck.en_oc)={vdd} v(xck.en_ocb)=0 v(xck.en_ot)=0
+ v(xck.leqb)={vdd} v(xck.lcqb)=0 v(xck.loqb)={vdd}

.control
* codes downwards, each run stopped 10 ps after the last code's edge;
* a run whose clk_e has not risen by then is run again to 1.5 ns.
* each run's plot is dropped once its edge is read (loop vectors stay in const)
let nc = 128
let tf = 20e-12 + 0.5/7e9
let dl = vector(nc)
let ok = vector(nc)*0
let tst = 1.5e-9
let c = nc - 1
while c >= 0
  alterparam code=$&c
  reset
  tran 1p $&tst 0 2p
  let vh = v(vdd)[0]/2
  let tx = 0
  if v(clk_e)[length(time)-1] > vh
    meas tran tx when v(clk_e)=$&vh rise=1 td=$&tf
  end
  if tx <= tf
    destroy $curplot
    reset
    tran 1p 1.5e-9 0 2p
    let tx = 0
    meas tran tx when v(clk_e)=$&vh rise=1 td=$&tf
  end
  set txs = "$&tx"
  destroy $curplot
  setplot const
  let tx = $txs
  if tx > tf
    let dl[c] = tx - tf
    let ok[c] = 1
    let tst = tx + 10e-12
  else
    let tst = 1.5e-9
  end
  let dps = dl[c]*1e12
  echo "code $&c delay $&dps ps"
  let c = c - 1
end
if vecmin(ok) > 0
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
  print range_ps step_max_ps step_min_ps monotonic
else
  echo "no figures: a code without a clk_e edge"
end
.endc
.end
