sa_slicer resolve time, 20 mV through the dfe summer, one half-rate slice
.param vdd=0.7 vddq=0.7 rs=1 cs=1 cw=0.15f
.param vin=20m vcm={0.73*vdd} ui=71.43p t0=50p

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

vdd vdd 0 {vdd}
vdds vdds 0 {vdd}
* stand-in for bias: bench current into the reference diode
iref vdd nb {50u*vdd/0.7/rs}
Nref nb nb 0 0 nmos_lvt nfin=4 nf=1 l=20n

* clocks: even rises at t0 + k*2ui, odd half a period later
vpe pe 0 pulse(0 {vdd} {t0} 10p 10p {ui-10p} {2*ui})
vpo po 0 pulse(0 {vdd} {t0+ui} 10p 10p {ui-10p} {2*ui})
xbe pe clke vdd 0 ckbuf
xbo po clko vdd 0 ckbuf

* ctle stand-in: 20 mV steps through 400 ohm per side, 15 ps edges.
* -vin at edges 0 and 1, +vin at edge 2, -vin at edge 3, each change 100 ps after an edge
vde de 0 pwl(0 {vcm-vin/2} {t0+2*ui+100p} {vcm-vin/2} {t0+2*ui+115p} {vcm+vin/2} {t0+4*ui+100p} {vcm+vin/2} {t0+4*ui+115p} {vcm-vin/2})
vdeb deb 0 pwl(0 {vcm+vin/2} {t0+2*ui+100p} {vcm+vin/2} {t0+2*ui+115p} {vcm-vin/2} {t0+4*ui+100p} {vcm-vin/2} {t0+4*ui+115p} {vcm+vin/2})
rde de ine {400}
rdeb deb inen {400}
* odd phase input held at +100 mV so its slicers never sit at zero
vdo do 0 {vcm+50m}
vdob dob 0 {vcm-50m}
rdo do ino {400}
rdob dob inon {400}

* codes: even tap 0 (the 20 mV alone), odd tap at the top code, slicer thresholds at 0,
* error slicers at +16 lsb
vlo lo 0 0
vhi hi 0 {vdd}

* even phase: summer, data slicer under test (own supply), error slicer
xse ine inen qo qbo sume sumen lo lo lo lo lo nb vdd 0 dfe_sum
xdut sume sumen clke qe qbe lo lo lo lo lo lo vdds 0 sa_slicer
xerre sume sumen clke ee eeb lo lo lo lo hi hi vdd 0 sa_slicer
* odd phase: summer fed back by the slicer under test, its two slicers
xso ino inon qe qbe sumo sumon hi hi hi hi hi nb vdd 0 dfe_sum
xdo sumo sumon clko qo qbo lo lo lo lo lo lo vdd 0 sa_slicer
xerro sumo sumon clko eo eob lo lo lo lo hi hi vdd 0 sa_slicer
* error outputs: stand-in of the capture flop input
Nfe1 fe1 ee 0 0 nmos_lvt nfin=2 nf=1 l=20n
Nfe2 fe1 ee vdd vdd pmos_lvt nfin=2 nf=1 l=20n
Nfo1 fo1 eo 0 0 nmos_lvt nfin=2 nf=1 l=20n
Nfo2 fo1 eo vdd vdd pmos_lvt nfin=2 nf=1 l=20n
.nodeset v(qe)=0 v(qbe)={vdd} v(qo)=0 v(qbo)={vdd} v(ee)=0 v(eeb)={vdd} v(eo)=0 v(eob)={vdd}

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

.tran 0.25p {t0+8*ui}
.control
run
let hv = v(vdd)[0]/2
let te2 = 4*71.43e-12 + 40e-12
let te3 = 6*71.43e-12 + 40e-12
* rising decision at edge 2, falling at edge 3; later of q and qb
meas tran tq_r trig v(clke) val=$&hv rise=1 td=$&te2 targ v(qe) val=$&hv rise=1 td=$&te2
meas tran tqb_f trig v(clke) val=$&hv rise=1 td=$&te2 targ v(qbe) val=$&hv fall=1 td=$&te2
meas tran tq_f trig v(clke) val=$&hv rise=1 td=$&te3 targ v(qe) val=$&hv fall=1 td=$&te3
meas tran tqb_r trig v(clke) val=$&hv rise=1 td=$&te3 targ v(qbe) val=$&hv rise=1 td=$&te3
let resolve_ps = 1e12*max(max(tq_r, tqb_f), max(tq_f, tqb_r))
let resolve_rise_ps = 1e12*max(tq_r, tqb_f)
let resolve_fall_ps = 1e12*max(tq_f, tqb_r)
meas tran islc avg i(vdds) from=$&te2 to=$&te3
let slicer_uw = -1e6*islc*v(vdd)[0]
print resolve_ps
print resolve_rise_ps
print resolve_fall_ps
print slicer_uw
.endc
.end
