sa_slicer resolve time, 20 mV at its input from the dfe summer, one half-rate slice clocked by ck_split
.param vdd=0.7 vddq=0.7 rs=1 cs=1 cw=0.15f
.param ui=71.43p tp={2*ui} duty=0.5 tstb=100p tlat=100p tedge=20p
.param dlo=-15m dhi=15m dstart=-15m
.include models/sources.spice

* the last stages of dly_line at code 64: input buffer, two line stages standing for l31 and l32
* with their switched-capacitor cells (group 6 on; groups 0 and 5 off, inner net held at vss),
* output buffer; junctions as the netlist step gives them
.subckt line_tail a y vdd vss
Ni0n l0 a vss vss nmos_lvt nfin=2 nf=1 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Ni0p l0 a vdd vdd pmos_lvt nfin=2 nf=1 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Ns1n l1 l0 vss vss nmos_lvt nfin=6 nf=1 l=20n asej=5.508e-15 adej=5.508e-15 psej=2.3e-07 pdej=2.3e-07
Ns1p l1 l0 vdd vdd pmos_lvt nfin=6 nf=1 l=20n asej=5.508e-15 adej=5.508e-15 psej=2.3e-07 pdej=2.3e-07
Nu1a l1 vdd u1a vss nmos_lvt nfin=4 nf=1 l=20n asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Nz1a u1a vss vss vss nmos_lvt nfin=1 nf=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nu1b l1 vdd u1b vss nmos_lvt nfin=4 nf=1 l=20n asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Nz1b u1b vss vss vss nmos_lvt nfin=1 nf=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nu1c l1 vss u1c vss nmos_lvt nfin=4 nf=1 l=20n asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Nz1c u1c vdd vss vss nmos_lvt nfin=1 nf=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nu1d l1 vss u1d vss nmos_lvt nfin=4 nf=1 l=20n asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Nz1d u1d vdd vss vss nmos_lvt nfin=1 nf=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
cu1a u1a vss {0.24f*cs}
cu1b u1b vss {0.24f*cs}
cu1c u1c vss {0.24f*cs}
cu1d u1d vss {0.05f*cs}
Ns2n l2 l1 vss vss nmos_lvt nfin=6 nf=1 l=20n asej=5.508e-15 adej=5.508e-15 psej=2.3e-07 pdej=2.3e-07
Ns2p l2 l1 vdd vdd pmos_lvt nfin=6 nf=1 l=20n asej=5.508e-15 adej=5.508e-15 psej=2.3e-07 pdej=2.3e-07
Nu2a l2 vdd u2a vss nmos_lvt nfin=4 nf=1 l=20n asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Nz2a u2a vss vss vss nmos_lvt nfin=1 nf=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nu2b l2 vdd u2b vss nmos_lvt nfin=4 nf=1 l=20n asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Nz2b u2b vss vss vss nmos_lvt nfin=1 nf=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nu2c l2 vss u2c vss nmos_lvt nfin=4 nf=1 l=20n asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Nz2c u2c vdd vss vss nmos_lvt nfin=1 nf=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
cu2a u2a vss {0.24f*cs}
cu2b u2b vss {0.24f*cs}
cu2c u2c vss {0.24f*cs}
No1n y l2 vss vss nmos_lvt nfin=4 nf=1 l=20n asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
No1p y l2 vdd vdd pmos_lvt nfin=4 nf=1 l=20n asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
cw0 l0 vss {cw*cs}
cw1 l1 vss {cw*cs}
cw2 l2 vss {cw*cs}
cw3 u1a vss {cw*cs}
cw4 u1b vss {cw*cs}
cw5 u1c vss {cw*cs}
cw6 u1d vss {cw*cs}
cw7 u2a vss {cw*cs}
cw8 u2b vss {cw*cs}
cw9 u2c vss {cw*cs}
.ends

vdd vdd 0 {vdd}
vdds vdds 0 {vdd}
vddq vddq 0 {vddq}
vlo lo 0 0
vhi hi 0 {vdd}

* bias from the bench's 10 uA reference, both sides enabled
vbench vbench 0 {vdd}
xiref vbench iref iref_steady current=10u
xbias iref vdd vdd nb_tx nb vdd vdd 0 bias

* vref_dac stand-in: 0.7 vddq through its 6 k output, decoupled
vvr vrs 0 {0.7*vddq}
rvr vrs vref 6k
cvr vref 0 {2p*cs}

* pads through 30 ohm and 150 fF. The odd pad sits at vref, so the odd summing node carries
* the tap alone; the even levels dlo, dhi come from the dc search below. The even data moves
* tlat - 1 UI after a strobe edge: clk_e follows the strobe by 85 ps (ff 0 C) to 140 ps
* (ss 110 C), so each level has 55 to 110 ps to settle before the edge that samples it.
vpb pb 0 {0.7*vddq}
* The operating point takes the sources' dc values; the waveforms start where the dc search starts
* (odd pad 26 mV low, even pad at dstart) and reach their levels 50 ps in. With waveforms that started
* at the searched levels the operating point failed at ss 0 C; with these it converged at every point.
vpd pde pb dc {dlo} pwl(0 {dstart} 30p {dstart} 50p {dlo} {tstb+3*tp+tlat-ui} {dlo}
+ {tstb+3*tp+tlat-ui+tedge} {dhi} {tstb+4*tp+tlat-ui} {dhi} {tstb+4*tp+tlat-ui+tedge} {dlo})
rpe pde pade 30
xpe pade 0 pad
xce pade vref cpe cne lo lo lo nb vdd vddq 0 ctle
vpo pdo pb dc 0 pwl(0 -26m 30p -26m 50p 0)
rpo pdo pado 30
xpo pado 0 pad
xco pado vref cpo cno lo lo lo nb vdd vddq 0 ctle

* clocks: strobe at 50% duty, ck_split at trim code 4 with swap low. The strobe starts high so
* that at the operating point the even slicers evaluate a firm input and the odd ones
* precharge; it stops after six periods, once both decisions have been timed.
vstb stb 0 pulse({vdd} 0 {tstb-(1-duty)*tp} {tedge} {tedge} {(1-duty)*tp-tedge} {tp} 6)
xline stb dstrobe vdd 0 line_tail
xsplit dstrobe clk_e clk_o lo lo lo hi vdd 0 ck_split

* the slice: even summer at code 0 (the data alone) and its data slicer under test, on its own
* supply; odd summer at the top code, steered by the slicer under test
xse cpe cne qo qbo sume sumen lo lo lo lo lo nb vdd 0 dfe_sum
xde sume sumen clk_e qe qbe lo lo lo lo lo lo vdds 0 sa_slicer
xee sume sumen clk_e ee eeb lo lo lo lo hi hi vdd 0 sa_slicer
xso cpo cno qe qbe sumo sumon hi hi hi hi hi nb vdd 0 dfe_sum
xdo sumo sumon clk_o qo qbo lo lo lo lo lo lo vdd 0 sa_slicer
xeo sumo sumon clk_o eo eob lo lo lo lo hi hi vdd 0 sa_slicer

* the clocks' other loads, as in rx_path. rx_div is held in reset through the operating
* point: with its clock high the divider's loop has no dc solution.
vrst rst 0 pwl(0 {vdd} 40p {vdd} 60p 0)
xdiv clk_e rst ck2 ck4 ld rck vdd 0 rx_div
xdese qe ee clk_e clk_e ld rxe0 rxe1 rxe2 rxe3 erre vdd 0 deser4
xdeso qo eo clk_o clk_e ld rxo0 rxo1 rxo2 rxo3 erro vdd 0 deser4

* the ctles' other loads: a summer at code 0 on each; the one on the odd ctle, the even
* summer's twin, is read in the dc search
xsd cpe cne lo hi dume dumen lo lo lo lo lo nb vdd 0 dfe_sum
xsa cpo cno lo hi sa san lo lo lo lo lo nb vdd 0 dfe_sum

* KLU reaches each operating point in about a quarter of the sparse solver's iterations (the
* resolve time moved by 0.004 ps); a transient that it ends short of its stop prints no figures
.option noopiter klu
* the operating point starts from the state the strobe leaves: plain newton from zero did not
* converge at every corner, and ck_split's latches start as a long run with swap low leaves
* them (clk_e on t, clk_o on c).
.nodeset v(qe)=0 v(qbe)={vdd} v(qo)=0 v(qbo)={vdd} v(ee)=0 v(eeb)={vdd} v(eo)=0 v(eob)={vdd}
.nodeset v(cpe)={0.73*vdd} v(cne)={0.73*vdd} v(cpo)={0.73*vdd} v(cno)={0.73*vdd}
+ v(sume)={0.84*vdd} v(sumen)={0.84*vdd} v(sumo)={0.84*vdd} v(sumon)={0.84*vdd}
+ v(xse.cs)={0.3*vdd} v(xso.cs)={0.3*vdd}
+ v(xde.on)={vdd} v(xde.op)=0 v(xee.on)={vdd} v(xee.op)=0 v(xdo.on)={vdd} v(xdo.op)={vdd}
+ v(xeo.on)={vdd} v(xeo.op)={vdd}
.nodeset v(xline.l0)=0 v(xline.l1)={vdd} v(xline.l2)=0 v(dstrobe)={vdd}
+ v(xsplit.ta)=0 v(xsplit.t0)={vdd} v(xsplit.ca)=0 v(xsplit.c0)=0 v(xsplit.tb)=0 v(xsplit.t)={vdd}
+ v(xsplit.cb)={vdd} v(xsplit.c)=0 v(xsplit.ye)=0 v(xsplit.ze)={vdd} v(xsplit.we)=0 v(clk_e)={vdd}
+ v(xsplit.yo)={vdd} v(xsplit.zo)=0 v(xsplit.wo)={vdd} v(clk_o)=0
.nodeset v(xsplit.s1b)={vdd} v(xsplit.l1qb)=0 v(xsplit.s2)=0 v(xsplit.l2qb)={vdd} v(xsplit.s2b)={vdd}
+ v(xsplit.de_t)={vdd} v(xsplit.de_c)=0 v(xsplit.do_c)={vdd} v(xsplit.en_et)={vdd} v(xsplit.en_etb)=0
+ v(xsplit.en_ec)=0 v(xsplit.en_ecb)={vdd} v(xsplit.en_oc)={vdd} v(xsplit.en_ocb)=0 v(xsplit.en_ot)=0
+ v(xsplit.leqb)={vdd} v(xsplit.lcqb)=0 v(xsplit.loqb)={vdd}
* each summer's local bias chain starts near its own level: from zero, gmin stepping through the
* bias cell's loop and these diode nodes failed at 0 C
.nodeset v(xse.pb)={0.5*vdd} v(xse.nbl)={0.45*vdd} v(xse.nbt)={0.43*vdd} v(xso.pb)={0.5*vdd}
+ v(xso.nbl)={0.45*vdd} v(xso.nbt)={0.43*vdd} v(xsa.pb)={0.5*vdd} v(xsa.nbl)={0.45*vdd}
+ v(xsa.nbt)={0.43*vdd} v(xsd.pb)={0.5*vdd} v(xsd.nbl)={0.45*vdd} v(xsd.nbt)={0.43*vdd}
* the ctles' local tail mirrors and the bias cell's receive output start near their levels too
.nodeset v(xce.pb)={0.5*vdd} v(xce.nbl)={0.45*vdd} v(xco.pb)={0.5*vdd} v(xco.nbl)={0.45*vdd} v(nb)=0.43
* rx_div starts in its reset state, as rst holds it: its stack nodes are held only by leakage, and
* the operating points at ss failed gmin and source stepping there without a start
.nodeset v(xdiv.d2_a)=0 v(xdiv.d2_b)={vdd} v(xdiv.o2)=0 v(xdiv.c2b)={vdd} v(ck2)=0
+ v(xdiv.d4_a)=0 v(xdiv.d4_b)={vdd} v(xdiv.o4)=0 v(xdiv.c4b)={vdd} v(ck4)=0
+ v(ld)={vdd} v(xdiv.ld_x)={vdd} v(rck)={vdd}

* wire loads on the nets between blocks
cw1 pade 0 {cw*cs}
cw2 pado 0 {cw*cs}
cw3 vref 0 {cw*cs}
cw4 cpe 0 {cw*cs}
cw5 cne 0 {cw*cs}
cw6 cpo 0 {cw*cs}
cw7 cno 0 {cw*cs}
cw8 sume 0 {cw*cs}
cw9 sumen 0 {cw*cs}
cw10 sumo 0 {cw*cs}
cw11 sumon 0 {cw*cs}
cw12 qe 0 {cw*cs}
cw13 qbe 0 {cw*cs}
cw14 qo 0 {cw*cs}
cw15 qbo 0 {cw*cs}
cw16 ee 0 {cw*cs}
cw17 eo 0 {cw*cs}
cw18 dstrobe 0 {cw*cs}
cw19 clk_e 0 {cw*cs}
cw20 clk_o 0 {cw*cs}
cw21 ck2 0 {cw*cs}
cw22 ck4 0 {cw*cs}
cw23 ld 0 {cw*cs}
cw24 nb 0 {cw*cs}
cw25 dume 0 {cw*cs}
cw26 dumen 0 {cw*cs}
cw27 sa 0 {cw*cs}
cw28 san 0 {cw*cs}
cw29 nb_tx 0 {cw*cs}

.control
* dc search over the odd pad's offset: the pad offsets for +-20 mV at the even slicer input,
* read on the even summer's twin on an identical ctle
dc vpo -26m 26m 2m
let vsup = v(vdd)[0]
set supply = "$&vsup"
let vs = v(sa) - v(san)
meas dc dneg when vs=-0.02
meas dc dpos when vs=0.02
set plevlo = "$&dneg"
set plevhi = "$&dpos"

* rising decision at edge 3, falling at edge 4, each to the later of q and qb
alterparam dlo = $plevlo
alterparam dhi = $plevhi
reset
* steps up to 2 ps: against 1 ps the resolve time moved by 0.04 ps at tt, and the transient takes
* 44% fewer points
tran 0.25p 0.95n 0 2p
let tend = time[length(time) - 1]
if tend < 0.949e-9
  echo "no figures: the transient ended at $&tend s, short of its stop"
  quit
end
let hv = $supply/2
let te3 = 100e-12 + 3*142.86e-12 + 20e-12
let te4 = 100e-12 + 4*142.86e-12 + 20e-12
let veven = v(sume) - v(sumen)
meas tran tce3 when v(clk_e)=$&hv rise=1 td=$&te3
meas tran tq3 when v(qe)=$&hv rise=1 td=$&tce3
meas tran tqb3 when v(qbe)=$&hv fall=1 td=$&tce3
meas tran ton3 when v(xde.on)=$&hv fall=1 td=$&tce3
let tv3 = tce3 - 10e-12
meas tran ve3 find veven at=$&tv3
meas tran tce4 when v(clk_e)=$&hv rise=1 td=$&te4
meas tran tq4 when v(qe)=$&hv fall=1 td=$&tce4
meas tran tqb4 when v(qbe)=$&hv rise=1 td=$&tce4
meas tran top4 when v(xde.op)=$&hv fall=1 td=$&tce4
let tv4 = tce4 - 10e-12
meas tran ve4 find veven at=$&tv4
let resolve_rise_ps = 1e12*(max(tq3, tqb3) - tce3)
let resolve_fall_ps = 1e12*(max(tq4, tqb4) - tce4)
let resolve_ps = max(resolve_rise_ps, resolve_fall_ps)
let strongarm_ps = 1e12*max(ton3 - tce3, top4 - tce4)
let latch_ps = 1e12*max(max(tq3, tqb3) - ton3, max(tq4, tqb4) - top4)
let slicer_in_mv = 1e3*min(ve3, -ve4)
meas tran islc avg i(vdds) from=$&tce3 to=$&tce4
let slicer_uw = -1e6*islc*$supply
print resolve_ps resolve_rise_ps resolve_fall_ps strongarm_ps latch_ps slicer_in_mv slicer_uw
.endc
.end
