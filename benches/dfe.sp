dfe tap range, monotonic steps and loop settling, one half-rate slice
.param vdd=0.7 vddq=0.7 rs=1 cs=1 cw=0.15f
.param vin=20m vcm={0.73*vdd} ui=71.43p t0=50p todd=67.5p tc=200p

* bench clock buffer, transistors: pulse -> four inverters -> clk
.subckt ckbuf a y vdd vss
Nn1 b1 a vss vss nmos_lvt nfin=2 nf=1 l=20n
Np1 b1 a vdd vdd pmos_lvt nfin=2 nf=1 l=20n
Nn2 b2 b1 vss vss nmos_lvt nfin=3 nf=2 l=20n
Np2 b2 b1 vdd vdd pmos_lvt nfin=3 nf=2 l=20n
Nn3 b3 b2 vss vss nmos_lvt nfin=3 nf=4 l=20n
Np3 b3 b2 vdd vdd pmos_lvt nfin=3 nf=4 l=20n
Nn4 y b3 vss vss nmos_lvt nfin=4 nf=6 l=20n
Np4 y b3 vdd vdd pmos_lvt nfin=4 nf=6 l=20n
.ends
* stand-in of the slicer's output stage: 4-fin pull-up and pull-down
.subckt fbdrv a y vdd vss
Nn1 y a vss vss nmos_lvt nfin=4 nf=1 l=20n
Np1 y a vdd vdd pmos_lvt nfin=4 nf=1 l=20n
.ends

vdd vdd 0 {vdd}
* stand-in for bias: bench current into the reference diode
iref vdd nb {50u*vdd/0.7/rs}
Nref nb nb 0 0 nmos_lvt nfin=4 nf=1 l=20n
vlo lo 0 0
vhi hi 0 {vdd}

* static copy: summer with its code and feedback from bench sources, loaded by two slicers
* with their clock low (the state in which the summing node holds its level)
iref2 vdd nbs {50u*vdd/0.7/rs}
Nref2 nbs nbs 0 0 nmos_lvt nfin=4 nf=1 l=20n
* code 0..31 as a staircase of tc each, feedback 0 then 1 within each step
vt0 t0s 0 pwl(0 0 {1*tc} 0 {1*tc+5p} {vdd} {2*tc} {vdd} {2*tc+5p} 0 {3*tc} 0 {3*tc+5p} {vdd}
+ {4*tc} {vdd} {4*tc+5p} 0 {5*tc} 0 {5*tc+5p} {vdd} {6*tc} {vdd} {6*tc+5p} 0 {7*tc} 0 {7*tc+5p}
+ {vdd} {8*tc} {vdd} {8*tc+5p} 0 {9*tc} 0 {9*tc+5p} {vdd} {10*tc} {vdd} {10*tc+5p} 0 {11*tc} 0
+ {11*tc+5p} {vdd} {12*tc} {vdd} {12*tc+5p} 0 {13*tc} 0 {13*tc+5p} {vdd} {14*tc} {vdd} {14*tc+5p}
+ 0 {15*tc} 0 {15*tc+5p} {vdd} {16*tc} {vdd} {16*tc+5p} 0 {17*tc} 0 {17*tc+5p} {vdd} {18*tc} {vdd}
+ {18*tc+5p} 0 {19*tc} 0 {19*tc+5p} {vdd} {20*tc} {vdd} {20*tc+5p} 0 {21*tc} 0 {21*tc+5p} {vdd}
+ {22*tc} {vdd} {22*tc+5p} 0 {23*tc} 0 {23*tc+5p} {vdd} {24*tc} {vdd} {24*tc+5p} 0 {25*tc} 0
+ {25*tc+5p} {vdd} {26*tc} {vdd} {26*tc+5p} 0 {27*tc} 0 {27*tc+5p} {vdd} {28*tc} {vdd} {28*tc+5p}
+ 0 {29*tc} 0 {29*tc+5p} {vdd} {30*tc} {vdd} {30*tc+5p} 0 {31*tc} 0 {31*tc+5p} {vdd})
vt1 t1s 0 pwl(0 0 {2*tc} 0 {2*tc+5p} {vdd} {4*tc} {vdd} {4*tc+5p} 0 {6*tc} 0 {6*tc+5p} {vdd}
+ {8*tc} {vdd} {8*tc+5p} 0 {10*tc} 0 {10*tc+5p} {vdd} {12*tc} {vdd} {12*tc+5p} 0 {14*tc} 0
+ {14*tc+5p} {vdd} {16*tc} {vdd} {16*tc+5p} 0 {18*tc} 0 {18*tc+5p} {vdd} {20*tc} {vdd} {20*tc+5p}
+ 0 {22*tc} 0 {22*tc+5p} {vdd} {24*tc} {vdd} {24*tc+5p} 0 {26*tc} 0 {26*tc+5p} {vdd} {28*tc} {vdd}
+ {28*tc+5p} 0 {30*tc} 0 {30*tc+5p} {vdd})
vt2 t2s 0 pwl(0 0 {4*tc} 0 {4*tc+5p} {vdd} {8*tc} {vdd} {8*tc+5p} 0 {12*tc} 0 {12*tc+5p} {vdd}
+ {16*tc} {vdd} {16*tc+5p} 0 {20*tc} 0 {20*tc+5p} {vdd} {24*tc} {vdd} {24*tc+5p} 0 {28*tc} 0
+ {28*tc+5p} {vdd})
vt3 t3s 0 pwl(0 0 {8*tc} 0 {8*tc+5p} {vdd} {16*tc} {vdd} {16*tc+5p} 0 {24*tc} 0 {24*tc+5p}
+ {vdd})
vt4 t4s 0 pwl(0 0 {16*tc} 0 {16*tc+5p} {vdd})
vfb fbin 0 pwl(0 0 {0*tc+tc/2} 0 {0*tc+tc/2+10p} {vdd} {1*tc} {vdd} {1*tc+10p} 0 {1*tc+tc/2} 0
+ {1*tc+tc/2+10p} {vdd} {2*tc} {vdd} {2*tc+10p} 0 {2*tc+tc/2} 0 {2*tc+tc/2+10p} {vdd} {3*tc} {vdd}
+ {3*tc+10p} 0 {3*tc+tc/2} 0 {3*tc+tc/2+10p} {vdd} {4*tc} {vdd} {4*tc+10p} 0 {4*tc+tc/2} 0
+ {4*tc+tc/2+10p} {vdd} {5*tc} {vdd} {5*tc+10p} 0 {5*tc+tc/2} 0 {5*tc+tc/2+10p} {vdd} {6*tc} {vdd}
+ {6*tc+10p} 0 {6*tc+tc/2} 0 {6*tc+tc/2+10p} {vdd} {7*tc} {vdd} {7*tc+10p} 0 {7*tc+tc/2} 0
+ {7*tc+tc/2+10p} {vdd} {8*tc} {vdd} {8*tc+10p} 0 {8*tc+tc/2} 0 {8*tc+tc/2+10p} {vdd} {9*tc} {vdd}
+ {9*tc+10p} 0 {9*tc+tc/2} 0 {9*tc+tc/2+10p} {vdd} {10*tc} {vdd} {10*tc+10p} 0 {10*tc+tc/2} 0
+ {10*tc+tc/2+10p} {vdd} {11*tc} {vdd} {11*tc+10p} 0 {11*tc+tc/2} 0 {11*tc+tc/2+10p} {vdd} {12*tc}
+ {vdd} {12*tc+10p} 0 {12*tc+tc/2} 0 {12*tc+tc/2+10p} {vdd} {13*tc} {vdd} {13*tc+10p} 0
+ {13*tc+tc/2} 0 {13*tc+tc/2+10p} {vdd} {14*tc} {vdd} {14*tc+10p} 0 {14*tc+tc/2} 0
+ {14*tc+tc/2+10p} {vdd} {15*tc} {vdd} {15*tc+10p} 0 {15*tc+tc/2} 0 {15*tc+tc/2+10p} {vdd} {16*tc}
+ {vdd} {16*tc+10p} 0 {16*tc+tc/2} 0 {16*tc+tc/2+10p} {vdd} {17*tc} {vdd} {17*tc+10p} 0
+ {17*tc+tc/2} 0 {17*tc+tc/2+10p} {vdd} {18*tc} {vdd} {18*tc+10p} 0 {18*tc+tc/2} 0
+ {18*tc+tc/2+10p} {vdd} {19*tc} {vdd} {19*tc+10p} 0 {19*tc+tc/2} 0 {19*tc+tc/2+10p} {vdd} {20*tc}
+ {vdd} {20*tc+10p} 0 {20*tc+tc/2} 0 {20*tc+tc/2+10p} {vdd} {21*tc} {vdd} {21*tc+10p} 0
+ {21*tc+tc/2} 0 {21*tc+tc/2+10p} {vdd} {22*tc} {vdd} {22*tc+10p} 0 {22*tc+tc/2} 0
+ {22*tc+tc/2+10p} {vdd} {23*tc} {vdd} {23*tc+10p} 0 {23*tc+tc/2} 0 {23*tc+tc/2+10p} {vdd} {24*tc}
+ {vdd} {24*tc+10p} 0 {24*tc+tc/2} 0 {24*tc+tc/2+10p} {vdd} {25*tc} {vdd} {25*tc+10p} 0
+ {25*tc+tc/2} 0 {25*tc+tc/2+10p} {vdd} {26*tc} {vdd} {26*tc+10p} 0 {26*tc+tc/2} 0
+ {26*tc+tc/2+10p} {vdd} {27*tc} {vdd} {27*tc+10p} 0 {27*tc+tc/2} 0 {27*tc+tc/2+10p} {vdd} {28*tc}
+ {vdd} {28*tc+10p} 0 {28*tc+tc/2} 0 {28*tc+tc/2+10p} {vdd} {29*tc} {vdd} {29*tc+10p} 0
+ {29*tc+tc/2} 0 {29*tc+tc/2+10p} {vdd} {30*tc} {vdd} {30*tc+10p} 0 {30*tc+tc/2} 0
+ {30*tc+tc/2+10p} {vdd} {31*tc} {vdd} {31*tc+10p} 0 {31*tc+tc/2} 0 {31*tc+tc/2+10p} {vdd} {32*tc}
+ {vdd} {32*tc+10p} 0)
xfp fbin fbb vdd 0 fbdrv
xfn fbb fbs vdd 0 fbdrv
xfq fbs fbsb vdd 0 fbdrv
vsp sp 0 {vcm}
vsn sn 0 {vcm}
rsp sp ins {400}
rsn sn insn {400}
xss ins insn fbs fbsb sums sumsn t0s t1s t2s t3s t4s nbs vdd 0 dfe_sum
xs1 sums sumsn lo s1 s1b lo lo lo lo lo lo vdd 0 sa_slicer
xs2 sums sumsn lo s2 s2b lo lo lo lo hi hi vdd 0 sa_slicer

* the loop: four clock edges of the even phase at t0 + k*2ui, the odd phase todd later
vpe pe 0 pwl(0 0 {t0+0*ui} 0 {t0+0*ui+10p} {vdd} {t0+0*ui+todd} {vdd} {t0+0*ui+todd+10p} 0
+ {t0+2*ui} 0 {t0+2*ui+10p} {vdd} {t0+2*ui+todd} {vdd} {t0+2*ui+todd+10p} 0 {t0+4*ui} 0
+ {t0+4*ui+10p} {vdd} {t0+4*ui+todd} {vdd} {t0+4*ui+todd+10p} 0 {t0+6*ui} 0 {t0+6*ui+10p} {vdd}
+ {t0+6*ui+todd} {vdd} {t0+6*ui+todd+10p} 0)
vpo po 0 pwl(0 0 {t0+todd+0*ui} 0 {t0+todd+0*ui+10p} {vdd} {t0+2*ui-10p} {vdd} {t0+2*ui} 0
+ {t0+todd+2*ui} 0 {t0+todd+2*ui+10p} {vdd} {t0+4*ui-10p} {vdd} {t0+4*ui} 0 {t0+todd+4*ui} 0
+ {t0+todd+4*ui+10p} {vdd} {t0+6*ui-10p} {vdd} {t0+6*ui} 0 {t0+todd+6*ui} 0 {t0+todd+6*ui+10p}
+ {vdd} {t0+8*ui-10p} {vdd} {t0+8*ui} 0)
xbe pe clke vdd 0 ckbuf
xbo po clko vdd 0 ckbuf
* ctle stand-in: 20 mV through 400 ohm per side, 15 ps edges; -vin at edges 0 and 1,
* +vin at edge 2, -vin at edge 3, each change 100 ps after an edge
vde de 0 pwl(0 {vcm-vin/2} {t0+2*ui+100p} {vcm-vin/2} {t0+2*ui+115p} {vcm+vin/2} {t0+4*ui+100p} {vcm+vin/2} {t0+4*ui+115p} {vcm-vin/2})
vdeb deb 0 pwl(0 {vcm+vin/2} {t0+2*ui+100p} {vcm+vin/2} {t0+2*ui+115p} {vcm-vin/2} {t0+4*ui+100p} {vcm-vin/2} {t0+4*ui+115p} {vcm+vin/2})
rde de ine {400}
rdeb deb inen {400}
* odd summer input at zero: its summing node carries the tap alone
vdo do 0 {vcm}
rdo do ino {400}
rdob do inon {400}
* even phase at tap code 0 (the 20 mV alone); odd phase at the top code
xse ine inen qo qbo sume sumen lo lo lo lo lo nb vdd 0 dfe_sum
xde sume sumen clke qe qbe lo lo lo lo lo lo vdd 0 sa_slicer
xee sume sumen clke ee eeb lo lo lo lo hi hi vdd 0 sa_slicer
xso ino inon qe qbe sumo sumon hi hi hi hi hi nb vdd 0 dfe_sum
xdo sumo sumon clko qo qbo lo lo lo lo lo lo vdd 0 sa_slicer
xeo sumo sumon clko eo eob lo lo lo lo hi hi vdd 0 sa_slicer
* error outputs: stand-in of the capture flop input
Nfe1 fe1 ee 0 0 nmos_lvt nfin=2 nf=1 l=20n
Nfe2 fe1 ee vdd vdd pmos_lvt nfin=2 nf=1 l=20n
Nfo1 fo1 eo 0 0 nmos_lvt nfin=2 nf=1 l=20n
Nfo2 fo1 eo vdd vdd pmos_lvt nfin=2 nf=1 l=20n
.nodeset v(qe)=0 v(qbe)={vdd} v(qo)=0 v(qbo)={vdd} v(ee)=0 v(eeb)={vdd} v(eo)=0 v(eob)={vdd}
* no nodeset on the static copy's slicers: with their clock low it left no operating point at ss 0 C

* wire loads on the nets between blocks
cw1 ine 0 {cw*cs}
cw2 inen 0 {cw*cs}
cw3 ino 0 {cw*cs}
cw4 inon 0 {cw*cs}
cw5 sume 0 {cw*cs}
cw6 sumen 0 {cw*cs}
cw7 sumo 0 {cw*cs}
cw8 sumon 0 {cw*cs}
cw9 qe 0 {cw*cs}
cw10 qbe 0 {cw*cs}
cw11 qo 0 {cw*cs}
cw12 qbo 0 {cw*cs}
cw13 ee 0 {cw*cs}
cw14 eo 0 {cw*cs}
cw15 clke 0 {cw*cs}
cw16 clko 0 {cw*cs}
cw17 nb 0 {cw*cs}
cw18 sums 0 {cw*cs}
cw19 sumsn 0 {cw*cs}
cw20 fbs 0 {cw*cs}
cw21 fbsb 0 {cw*cs}

.control
tran 0.25p 6.4n 0 1p
* static copy: tap amplitude, half the summing-node difference between the two feedback states
let vs = v(sums) - v(sumsn)
let amp = vector(32)
let c = 0
while c < 32
  let ta = c*200e-12 + 95e-12
  let tb = c*200e-12 + 195e-12
  meas tran da find vs at=$&ta
  meas tran db find vs at=$&tb
  let amp[c] = 0.5*(da - db)
  let c = c + 1
end
let tap_range_mv = 1e3*(amp[31] - amp[0])
let tap_top_mv = 1e3*amp[31]
let tap_steps = 0
let c = 1
while c < 32
  if amp[c] > amp[c-1]
    let tap_steps = tap_steps + 1
  end
  let c = c + 1
end
print tap_range_mv tap_steps tap_top_mv
* the loop: levels of the odd summing node at the top code, before and after a decision of 1
let vpre = amp[31]
let vpost = -amp[31]
let step = 2*amp[31]
let hv = v(vdd)[0]/2
let te2 = 4*71.43e-12 + 40e-12
let te3 = 6*71.43e-12 + 40e-12
let vodd = v(sumo) - v(sumon)
* decision 1 at edge 2: the odd node falls from +amp to -amp; decision 0 at edge 3: back
let lev1 = vpost + 0.1*step
let lev0 = vpre - 0.1*step
meas tran tce2 when v(clke)=$&hv rise=1 td=$&te2
meas tran tco2 when v(clko)=$&hv rise=1 td=$&te2
meas tran ts2 when vodd=$&lev1 fall=1 td=$&te2
meas tran vo2 find vodd at=$&tco2
meas tran tce3 when v(clke)=$&hv rise=1 td=$&te3
meas tran tco3 when v(clko)=$&hv rise=1 td=$&te3
meas tran ts3 when vodd=$&lev0 rise=1 td=$&te3
meas tran vo3 find vodd at=$&tco3
let settle_fall_ps = 1e12*(ts2 - tce2)
let settle_rise_ps = 1e12*(ts3 - tce3)
let settle_ps = max(settle_fall_ps, settle_rise_ps)
let res2 = vo2 - vpost
let res3 = vpre - vo3
let residual_mv = 1e3*max(res2, res3)
let residual_pct = 100*max(res2, res3)/step
let odd_edge_ps = 1e12*(tco2 - tce2)
print settle_ps settle_fall_ps settle_rise_ps residual_pct residual_mv odd_edge_ps
.endc
.end
