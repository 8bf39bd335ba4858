ser: 8:1 serialiser, PRBS7 words from the core at 1.75 Gb/s out at 14 Gb/s
.include spice/ser8.spice
.include benches/models/sources.spice
.param vdd=0.70 vddq=0.70 rs=1.0 cs=1.0 cw=0.15e-15
.param ui=71.4286p tw={8*ui}
* tck rises near tck0 + 4 ui + k*tw after the reset (tt); word k reaches the word register's D
* inputs at tdk + launch + k*tw, midway between two rises, and the register launches it on the rise
* at tck0 + 4 ui + (k - 1)*tw. The reset, the words and the compared bits come 56 UI (4 ns) after
* tx_en, so bias is settled at every corner
.param tshift={56*ui}
.param tck0={918.8p+tshift} launch=0 tdk={tck0-tw}
.param tsample={1704.2p+tshift}

vdd vdd 0 {vdd}
vdl vdl 0 {vdd}
vdb vdb 0 {vdd}

* bias from the reference current. tx_en rises at the start: with the tails already running, no
* operating point was found (gmin and source stepping both ended in nan), while from tx_en low the
* operating point is direct
xiref vdb iref iref_steady current=10u
vten tens 0 pwl(0 0 20p {vdd})
xe1 0 vdl tens tenm INVx2_ASAP7_75t_R
xe2 0 vdl tenm ten INVx2_ASAP7_75t_R
xbias iref ten 0 nb nb_rx vdb vdb 0 bias
cw_iref iref 0 {cw*cs}
cw_nbrx nb_rx 0 {cw*cs}

* one time base: ck7 rises at 0 mod 2 ui, ck14 falls 0.25 ui before, ck3p5 rises 0.25 ui after
vk14p k14p 0 pulse({vdd-0.3} {vdd} {1.25*ui-5p} 10p 10p {ui/2-10p} {ui})
vk14n k14n 0 pulse({vdd} {vdd-0.3} {1.25*ui-5p} 10p 10p {ui/2-10p} {ui})
rk14p k14p ck14p 50
rk14n k14n ck14n 50
vk7p k7p 0 pulse({vdd-0.3} {vdd} {2*ui-5p} 10p 10p {2*ui/2-10p} {2*ui})
vk7n k7n 0 pulse({vdd} {vdd-0.3} {2*ui-5p} 10p 10p {2*ui/2-10p} {2*ui})
rk7p k7p ck7p 50
rk7n k7n ck7n 50
vk3p5p k3p5p 0 pulse({vdd-0.3} {vdd} {4.25*ui-5p} 10p 10p {4*ui/2-10p} {4*ui})
vk3p5n k3p5n 0 pulse({vdd} {vdd-0.3} {4.25*ui-5p} 10p 10p {4*ui/2-10p} {4*ui})
rk3p5p k3p5p ck3p5p 50
rk3p5n k3p5n ck3p5n 50

* reset from the core, released 0.6 ns into the shifted time base
vrst rsts 0 pwl(0 {vdd} {0.6n+tshift} {vdd} {0.62n+tshift} 0)
xr1 0 vdl rsts rstm INVx2_ASAP7_75t_R
xr2 0 vdl rstm rst INVx2_ASAP7_75t_R

* words from the core, word k of a PRBS7 sequence: the logic's word register, eight kit flip-flops
* on tck through one clock buffer, each driving its txd pin through an inverter, as the flow places
* them; their D inputs change at tdk + launch + k*tw
xckb 0 vdl tck tckc BUFx4_ASAP7_75t_R
cwkc tckc 0 {cw*cs}
vtx0 txs0 0 pwl(0 {vdd*0} {tdk+launch+0*tw-10p} {vdd*0} {tdk+launch+0*tw+10p} {vdd*0} {tdk+launch+1*tw-10p} {vdd*0} {tdk+launch+1*tw+10p} {vdd*0} {tdk+launch+2*tw-10p} {vdd*0} {tdk+launch+2*tw+10p} {vdd*1} {tdk+launch+3*tw-10p} {vdd*1} {tdk+launch+3*tw+10p} {vdd*0} {tdk+launch+4*tw-10p} {vdd*0} {tdk+launch+4*tw+10p} {vdd*1} {tdk+launch+5*tw-10p} {vdd*1} {tdk+launch+5*tw+10p} {vdd*0})
xf0 0 vdl tckc txs0 txq0 DFFHQNx1_ASAP7_75t_R
xd0 0 vdl txq0 txd0 INVx3_ASAP7_75t_R
cwq0 txq0 0 {cw*cs}
vtx1 txs1 0 pwl(0 {vdd*0} {tdk+launch+0*tw-10p} {vdd*0} {tdk+launch+0*tw+10p} {vdd*0} {tdk+launch+1*tw-10p} {vdd*0} {tdk+launch+1*tw+10p} {vdd*0} {tdk+launch+2*tw-10p} {vdd*0} {tdk+launch+2*tw+10p} {vdd*1} {tdk+launch+3*tw-10p} {vdd*1} {tdk+launch+3*tw+10p} {vdd*0} {tdk+launch+4*tw-10p} {vdd*0} {tdk+launch+4*tw+10p} {vdd*1} {tdk+launch+5*tw-10p} {vdd*1} {tdk+launch+5*tw+10p} {vdd*1})
xf1 0 vdl tckc txs1 txq1 DFFHQNx1_ASAP7_75t_R
xd1 0 vdl txq1 txd1 INVx3_ASAP7_75t_R
cwq1 txq1 0 {cw*cs}
vtx2 txs2 0 pwl(0 {vdd*0} {tdk+launch+0*tw-10p} {vdd*0} {tdk+launch+0*tw+10p} {vdd*0} {tdk+launch+1*tw-10p} {vdd*0} {tdk+launch+1*tw+10p} {vdd*1} {tdk+launch+2*tw-10p} {vdd*1} {tdk+launch+2*tw+10p} {vdd*1} {tdk+launch+3*tw-10p} {vdd*1} {tdk+launch+3*tw+10p} {vdd*1} {tdk+launch+4*tw-10p} {vdd*1} {tdk+launch+4*tw+10p} {vdd*1} {tdk+launch+5*tw-10p} {vdd*1} {tdk+launch+5*tw+10p} {vdd*1})
xf2 0 vdl tckc txs2 txq2 DFFHQNx1_ASAP7_75t_R
xd2 0 vdl txq2 txd2 INVx3_ASAP7_75t_R
cwq2 txq2 0 {cw*cs}
vtx3 txs3 0 pwl(0 {vdd*0} {tdk+launch+0*tw-10p} {vdd*0} {tdk+launch+0*tw+10p} {vdd*0} {tdk+launch+1*tw-10p} {vdd*0} {tdk+launch+1*tw+10p} {vdd*0} {tdk+launch+2*tw-10p} {vdd*0} {tdk+launch+2*tw+10p} {vdd*1} {tdk+launch+3*tw-10p} {vdd*1} {tdk+launch+3*tw+10p} {vdd*0} {tdk+launch+4*tw-10p} {vdd*0} {tdk+launch+4*tw+10p} {vdd*0} {tdk+launch+5*tw-10p} {vdd*0} {tdk+launch+5*tw+10p} {vdd*1})
xf3 0 vdl tckc txs3 txq3 DFFHQNx1_ASAP7_75t_R
xd3 0 vdl txq3 txd3 INVx3_ASAP7_75t_R
cwq3 txq3 0 {cw*cs}
vtx4 txs4 0 pwl(0 {vdd*0} {tdk+launch+0*tw-10p} {vdd*0} {tdk+launch+0*tw+10p} {vdd*1} {tdk+launch+1*tw-10p} {vdd*1} {tdk+launch+1*tw+10p} {vdd*1} {tdk+launch+2*tw-10p} {vdd*1} {tdk+launch+2*tw+10p} {vdd*0} {tdk+launch+3*tw-10p} {vdd*0} {tdk+launch+3*tw+10p} {vdd*1} {tdk+launch+4*tw-10p} {vdd*1} {tdk+launch+4*tw+10p} {vdd*1} {tdk+launch+5*tw-10p} {vdd*1} {tdk+launch+5*tw+10p} {vdd*1})
xf4 0 vdl tckc txs4 txq4 DFFHQNx1_ASAP7_75t_R
xd4 0 vdl txq4 txd4 INVx3_ASAP7_75t_R
cwq4 txq4 0 {cw*cs}
vtx5 txs5 0 pwl(0 {vdd*0} {tdk+launch+0*tw-10p} {vdd*0} {tdk+launch+0*tw+10p} {vdd*1} {tdk+launch+1*tw-10p} {vdd*1} {tdk+launch+1*tw+10p} {vdd*0} {tdk+launch+2*tw-10p} {vdd*0} {tdk+launch+2*tw+10p} {vdd*0} {tdk+launch+3*tw-10p} {vdd*0} {tdk+launch+3*tw+10p} {vdd*1} {tdk+launch+4*tw-10p} {vdd*1} {tdk+launch+4*tw+10p} {vdd*0} {tdk+launch+5*tw-10p} {vdd*0} {tdk+launch+5*tw+10p} {vdd*1})
xf5 0 vdl tckc txs5 txq5 DFFHQNx1_ASAP7_75t_R
xd5 0 vdl txq5 txd5 INVx3_ASAP7_75t_R
cwq5 txq5 0 {cw*cs}
vtx6 txs6 0 pwl(0 {vdd*1} {tdk+launch+0*tw-10p} {vdd*1} {tdk+launch+0*tw+10p} {vdd*0} {tdk+launch+1*tw-10p} {vdd*0} {tdk+launch+1*tw+10p} {vdd*0} {tdk+launch+2*tw-10p} {vdd*0} {tdk+launch+2*tw+10p} {vdd*1} {tdk+launch+3*tw-10p} {vdd*1} {tdk+launch+3*tw+10p} {vdd*0} {tdk+launch+4*tw-10p} {vdd*0} {tdk+launch+4*tw+10p} {vdd*1} {tdk+launch+5*tw-10p} {vdd*1} {tdk+launch+5*tw+10p} {vdd*0})
xf6 0 vdl tckc txs6 txq6 DFFHQNx1_ASAP7_75t_R
xd6 0 vdl txq6 txd6 INVx3_ASAP7_75t_R
cwq6 txq6 0 {cw*cs}
vtx7 txs7 0 pwl(0 {vdd*0} {tdk+launch+0*tw-10p} {vdd*0} {tdk+launch+0*tw+10p} {vdd*0} {tdk+launch+1*tw-10p} {vdd*0} {tdk+launch+1*tw+10p} {vdd*0} {tdk+launch+2*tw-10p} {vdd*0} {tdk+launch+2*tw+10p} {vdd*0} {tdk+launch+3*tw-10p} {vdd*0} {tdk+launch+3*tw+10p} {vdd*0} {tdk+launch+4*tw-10p} {vdd*0} {tdk+launch+4*tw+10p} {vdd*0} {tdk+launch+5*tw-10p} {vdd*0} {tdk+launch+5*tw+10p} {vdd*1})
xf7 0 vdl tckc txs7 txq7 DFFHQNx1_ASAP7_75t_R
xd7 0 vdl txq7 txd7 INVx3_ASAP7_75t_R
cwq7 txq7 0 {cw*cs}

xdut txd0 txd1 txd2 txd3 txd4 txd5 txd6 txd7 ck14p ck14n ck7p ck7n ck3p5p ck3p5n rst dp dn c14p c14n tck nb vdd 0 ser8

* loads: the post-tap flip-flop and both converters, as tx_path joins them, and the driver's input inverters
xpm dp dn c14n c14p mp mn nb vdl 0 cml_latch
xps mp mn c14p c14n pp pn nb vdl 0 cml_latch
xmain dp dn main nb vdl 0 cml2cmos
xpost pn pp post nb vdl 0 cml2cmos
Nmp mb main vdl vdl pmos_lvt nfin=3 nf=2
Nmn mb main 0 0 nmos_lvt nfin=4 nf=1
Npp pb post vdl vdl pmos_lvt nfin=3 nf=2
Npn pb post 0 0 nmos_lvt nfin=4 nf=1
cwl1 mp 0 {cw*cs}
cwl2 mn 0 {cw*cs}
cwl3 pp 0 {cw*cs}
cwl4 pn 0 {cw*cs}
cwl5 main 0 {cw*cs}
cwl6 post 0 {cw*cs}
cwl7 mb 0 {cw*cs}
cwl8 pb 0 {cw*cs}
cwk1 dp 0 {cw*cs}
cwk2 dn 0 {cw*cs}

* the run starts at power-up (uic): every node at 0 V but those below, the supplies on from the
* first step. The operating point with the bias off found no solution at some corners, by every
* solver and stepping, and a capacitor open at dc could decide between converging and not
* (docs/failures.md, The txd handover). The word register's slaves, closed while tck is low in
* reset, and the converters' cross-coupled inverters start in the idle word's state
.ic v(txq0)={vdd} v(txq1)={vdd} v(txq2)={vdd} v(txq3)={vdd} v(txq4)={vdd} v(txq5)={vdd} v(txq6)=0 v(txq7)={vdd}
.ic v(xmain.a2)={vdd} v(xmain.b2)=0 v(xmain.b3)={vdd} v(main)=0 v(xpost.a2)=0 v(xpost.b2)={vdd} v(xpost.b3)=0 v(post)={vdd}
.tran 0.5p {tsample+42*ui} uic
* measurement probe only
bvd vd 0 v=v(dp)-v(dn)
.save v(vd) v(dp) v(dn) v(tck) v(txd0) v(txd1) v(txd3) v(txd4) i(vdd)
* tail headroom: V_DS - vdssat of every cml tail
.save v(nb) v(xdut.xl14.t) @n.xdut.xl14.n1[vdssat] v(xdut.xl7a.t) @n.xdut.xl7a.n1[vdssat] v(xdut.xl7b.t) @n.xdut.xl7b.n1[vdssat]
+ v(xdut.xl3a.t) @n.xdut.xl3a.n1[vdssat] v(xdut.xl3b.t) @n.xdut.xl3b.n1[vdssat] v(xdut.xl3c.t) @n.xdut.xl3c.n1[vdssat]
+ v(xdut.xl3d.t) @n.xdut.xl3d.n1[vdssat] v(xdut.xg14a.t) @n.xdut.xg14a.n1[vdssat] v(xdut.xg14b.t) @n.xdut.xg14b.n1[vdssat]
+ v(xdut.xg14h.t) @n.xdut.xg14h.n1[vdssat] v(xdut.xg7a1.t) @n.xdut.xg7a1.n1[vdssat] v(xdut.xg7a2.t) @n.xdut.xg7a2.n1[vdssat]
+ v(xdut.xg7b1.t) @n.xdut.xg7b1.n1[vdssat] v(xdut.xg7b2.t) @n.xdut.xg7b2.n1[vdssat] v(xdut.xg7h.t) @n.xdut.xg7h.n1[vdssat]
+ v(xdut.xg3m1.t) @n.xdut.xg3m1.n1[vdssat] v(xdut.xg3m2.t) @n.xdut.xg3m2.n1[vdssat] v(xdut.xg3s1.t) @n.xdut.xg3s1.n1[vdssat]
+ v(xdut.xg3s2.t) @n.xdut.xg3s2.n1[vdssat] v(xdut.xg3h.t) @n.xdut.xg3h.n1[vdssat] v(xdut.xb14.t) @n.xdut.xb14.n1[vdssat]
+ v(xdut.xb7.t) @n.xdut.xb7.n1[vdssat] v(xdut.xb35.t) @n.xdut.xb35.n1[vdssat] v(xdut.xdiv.tm) @n.xdut.xdiv.n1[vdssat]
+ v(xdut.xdiv.ts) @n.xdut.xdiv.n9[vdssat] v(xpm.tail) @n.xpm.n7[vdssat] v(xps.tail) @n.xps.n7[vdssat]

* dp-dn at each UI centre against what was sent, word 1 bit 0 first
.meas tran v0 find v(vd) at={tsample+0*ui}
.meas tran m0 param='-v0'
.meas tran v1 find v(vd) at={tsample+1*ui}
.meas tran m1 param='-v1'
.meas tran v2 find v(vd) at={tsample+2*ui}
.meas tran m2 param='v2'
.meas tran v3 find v(vd) at={tsample+3*ui}
.meas tran m3 param='-v3'
.meas tran v4 find v(vd) at={tsample+4*ui}
.meas tran m4 param='v4'
.meas tran v5 find v(vd) at={tsample+5*ui}
.meas tran m5 param='-v5'
.meas tran v6 find v(vd) at={tsample+6*ui}
.meas tran m6 param='-v6'
.meas tran v7 find v(vd) at={tsample+7*ui}
.meas tran m7 param='-v7'
.meas tran v8 find v(vd) at={tsample+8*ui}
.meas tran m8 param='v8'
.meas tran v9 find v(vd) at={tsample+9*ui}
.meas tran m9 param='v9'
.meas tran v10 find v(vd) at={tsample+10*ui}
.meas tran m10 param='v10'
.meas tran v11 find v(vd) at={tsample+11*ui}
.meas tran m11 param='v11'
.meas tran v12 find v(vd) at={tsample+12*ui}
.meas tran m12 param='-v12'
.meas tran v13 find v(vd) at={tsample+13*ui}
.meas tran m13 param='-v13'
.meas tran v14 find v(vd) at={tsample+14*ui}
.meas tran m14 param='v14'
.meas tran v15 find v(vd) at={tsample+15*ui}
.meas tran m15 param='-v15'
.meas tran v16 find v(vd) at={tsample+16*ui}
.meas tran m16 param='-v16'
.meas tran v17 find v(vd) at={tsample+17*ui}
.meas tran m17 param='-v17'
.meas tran v18 find v(vd) at={tsample+18*ui}
.meas tran m18 param='v18'
.meas tran v19 find v(vd) at={tsample+19*ui}
.meas tran m19 param='-v19'
.meas tran v20 find v(vd) at={tsample+20*ui}
.meas tran m20 param='v20'
.meas tran v21 find v(vd) at={tsample+21*ui}
.meas tran m21 param='v21'
.meas tran v22 find v(vd) at={tsample+22*ui}
.meas tran m22 param='-v22'
.meas tran v23 find v(vd) at={tsample+23*ui}
.meas tran m23 param='-v23'
.meas tran v24 find v(vd) at={tsample+24*ui}
.meas tran m24 param='v24'
.meas tran v25 find v(vd) at={tsample+25*ui}
.meas tran m25 param='v25'
.meas tran v26 find v(vd) at={tsample+26*ui}
.meas tran m26 param='v26'
.meas tran v27 find v(vd) at={tsample+27*ui}
.meas tran m27 param='-v27'
.meas tran v28 find v(vd) at={tsample+28*ui}
.meas tran m28 param='v28'
.meas tran v29 find v(vd) at={tsample+29*ui}
.meas tran m29 param='-v29'
.meas tran v30 find v(vd) at={tsample+30*ui}
.meas tran m30 param='v30'
.meas tran v31 find v(vd) at={tsample+31*ui}
.meas tran m31 param='-v31'
.meas tran v32 find v(vd) at={tsample+32*ui}
.meas tran m32 param='-v32'
.meas tran v33 find v(vd) at={tsample+33*ui}
.meas tran m33 param='v33'
.meas tran v34 find v(vd) at={tsample+34*ui}
.meas tran m34 param='v34'
.meas tran v35 find v(vd) at={tsample+35*ui}
.meas tran m35 param='v35'
.meas tran v36 find v(vd) at={tsample+36*ui}
.meas tran m36 param='v36'
.meas tran v37 find v(vd) at={tsample+37*ui}
.meas tran m37 param='v37'
.meas tran v38 find v(vd) at={tsample+38*ui}
.meas tran m38 param='-v38'
.meas tran v39 find v(vd) at={tsample+39*ui}
.meas tran m39 param='v39'
.meas tran e0 param='0.5-0.5*sgn(m0)'
.meas tran h0 param='m0'
.meas tran e1 param='e0+0.5-0.5*sgn(m1)'
.meas tran h1 param='min(h0,m1)'
.meas tran e2 param='e1+0.5-0.5*sgn(m2)'
.meas tran h2 param='min(h1,m2)'
.meas tran e3 param='e2+0.5-0.5*sgn(m3)'
.meas tran h3 param='min(h2,m3)'
.meas tran e4 param='e3+0.5-0.5*sgn(m4)'
.meas tran h4 param='min(h3,m4)'
.meas tran e5 param='e4+0.5-0.5*sgn(m5)'
.meas tran h5 param='min(h4,m5)'
.meas tran e6 param='e5+0.5-0.5*sgn(m6)'
.meas tran h6 param='min(h5,m6)'
.meas tran e7 param='e6+0.5-0.5*sgn(m7)'
.meas tran h7 param='min(h6,m7)'
.meas tran e8 param='e7+0.5-0.5*sgn(m8)'
.meas tran h8 param='min(h7,m8)'
.meas tran e9 param='e8+0.5-0.5*sgn(m9)'
.meas tran h9 param='min(h8,m9)'
.meas tran e10 param='e9+0.5-0.5*sgn(m10)'
.meas tran h10 param='min(h9,m10)'
.meas tran e11 param='e10+0.5-0.5*sgn(m11)'
.meas tran h11 param='min(h10,m11)'
.meas tran e12 param='e11+0.5-0.5*sgn(m12)'
.meas tran h12 param='min(h11,m12)'
.meas tran e13 param='e12+0.5-0.5*sgn(m13)'
.meas tran h13 param='min(h12,m13)'
.meas tran e14 param='e13+0.5-0.5*sgn(m14)'
.meas tran h14 param='min(h13,m14)'
.meas tran e15 param='e14+0.5-0.5*sgn(m15)'
.meas tran h15 param='min(h14,m15)'
.meas tran e16 param='e15+0.5-0.5*sgn(m16)'
.meas tran h16 param='min(h15,m16)'
.meas tran e17 param='e16+0.5-0.5*sgn(m17)'
.meas tran h17 param='min(h16,m17)'
.meas tran e18 param='e17+0.5-0.5*sgn(m18)'
.meas tran h18 param='min(h17,m18)'
.meas tran e19 param='e18+0.5-0.5*sgn(m19)'
.meas tran h19 param='min(h18,m19)'
.meas tran e20 param='e19+0.5-0.5*sgn(m20)'
.meas tran h20 param='min(h19,m20)'
.meas tran e21 param='e20+0.5-0.5*sgn(m21)'
.meas tran h21 param='min(h20,m21)'
.meas tran e22 param='e21+0.5-0.5*sgn(m22)'
.meas tran h22 param='min(h21,m22)'
.meas tran e23 param='e22+0.5-0.5*sgn(m23)'
.meas tran h23 param='min(h22,m23)'
.meas tran e24 param='e23+0.5-0.5*sgn(m24)'
.meas tran h24 param='min(h23,m24)'
.meas tran e25 param='e24+0.5-0.5*sgn(m25)'
.meas tran h25 param='min(h24,m25)'
.meas tran e26 param='e25+0.5-0.5*sgn(m26)'
.meas tran h26 param='min(h25,m26)'
.meas tran e27 param='e26+0.5-0.5*sgn(m27)'
.meas tran h27 param='min(h26,m27)'
.meas tran e28 param='e27+0.5-0.5*sgn(m28)'
.meas tran h28 param='min(h27,m28)'
.meas tran e29 param='e28+0.5-0.5*sgn(m29)'
.meas tran h29 param='min(h28,m29)'
.meas tran e30 param='e29+0.5-0.5*sgn(m30)'
.meas tran h30 param='min(h29,m30)'
.meas tran e31 param='e30+0.5-0.5*sgn(m31)'
.meas tran h31 param='min(h30,m31)'
.meas tran e32 param='e31+0.5-0.5*sgn(m32)'
.meas tran h32 param='min(h31,m32)'
.meas tran e33 param='e32+0.5-0.5*sgn(m33)'
.meas tran h33 param='min(h32,m33)'
.meas tran e34 param='e33+0.5-0.5*sgn(m34)'
.meas tran h34 param='min(h33,m34)'
.meas tran e35 param='e34+0.5-0.5*sgn(m35)'
.meas tran h35 param='min(h34,m35)'
.meas tran e36 param='e35+0.5-0.5*sgn(m36)'
.meas tran h36 param='min(h35,m36)'
.meas tran e37 param='e36+0.5-0.5*sgn(m37)'
.meas tran h37 param='min(h36,m37)'
.meas tran e38 param='e37+0.5-0.5*sgn(m38)'
.meas tran h38 param='min(h37,m38)'
.meas tran e39 param='e38+0.5-0.5*sgn(m39)'
.meas tran h39 param='min(h38,m39)'
* the corner's resistor spread beside the figures: every swing should be free of it
.meas tran ser_rs param='rs'
.meas tran ser_bits param='40'
.meas tran ser_errors param='e39'
* inner eye height: smallest margin on either side, both sides added
.meas tran o0 param='m2'
.meas tran o1 param='min(o0,m4)'
.meas tran o2 param='min(o1,m8)'
.meas tran o3 param='min(o2,m9)'
.meas tran o4 param='min(o3,m10)'
.meas tran o5 param='min(o4,m11)'
.meas tran o6 param='min(o5,m14)'
.meas tran o7 param='min(o6,m18)'
.meas tran o8 param='min(o7,m20)'
.meas tran o9 param='min(o8,m21)'
.meas tran o10 param='min(o9,m24)'
.meas tran o11 param='min(o10,m25)'
.meas tran o12 param='min(o11,m26)'
.meas tran o13 param='min(o12,m28)'
.meas tran o14 param='min(o13,m30)'
.meas tran o15 param='min(o14,m33)'
.meas tran o16 param='min(o15,m34)'
.meas tran o17 param='min(o16,m35)'
.meas tran o18 param='min(o17,m36)'
.meas tran o19 param='min(o18,m37)'
.meas tran o20 param='min(o19,m39)'
.meas tran z0 param='m0'
.meas tran z1 param='min(z0,m1)'
.meas tran z2 param='min(z1,m3)'
.meas tran z3 param='min(z2,m5)'
.meas tran z4 param='min(z3,m6)'
.meas tran z5 param='min(z4,m7)'
.meas tran z6 param='min(z5,m12)'
.meas tran z7 param='min(z6,m13)'
.meas tran z8 param='min(z7,m15)'
.meas tran z9 param='min(z8,m16)'
.meas tran z10 param='min(z9,m17)'
.meas tran z11 param='min(z10,m19)'
.meas tran z12 param='min(z11,m22)'
.meas tran z13 param='min(z12,m23)'
.meas tran z14 param='min(z13,m27)'
.meas tran z15 param='min(z14,m29)'
.meas tran z16 param='min(z15,m31)'
.meas tran z17 param='min(z16,m32)'
.meas tran z18 param='min(z17,m38)'
.meas tran ser_eye_mv param='1000*(o20+z18)'
* single-ended swing of dp and supply power over the compared words
.meas tran dphi max v(dp) from={tsample} to={tsample+39*ui}
.meas tran dplo min v(dp) from={tsample} to={tsample+39*ui}
.meas tran ser_swing_mv param='1000*(dphi-dplo)'
.meas tran iavg avg i(vdd) from={tsample} to={tsample+39*ui}
.meas tran ser_power_mw param='-1000*iavg*vdd'
* output crossings against the UI grid: duty-cycle distortion, rising against falling
.meas tran tr1 when v(vd)=0 rise=1 from={tsample}
.meas tran tf1 when v(vd)=0 fall=1 from={tsample}
.meas tran pr1 param='(tr1-tsample)/ui-floor((tr1-tsample)/ui)'
.meas tran pf1 param='(tf1-tsample)/ui-floor((tf1-tsample)/ui)'
.meas tran tr2 when v(vd)=0 rise=2 from={tsample}
.meas tran tf2 when v(vd)=0 fall=2 from={tsample}
.meas tran pr2 param='(tr2-tsample)/ui-floor((tr2-tsample)/ui)'
.meas tran pf2 param='(tf2-tsample)/ui-floor((tf2-tsample)/ui)'
.meas tran tr3 when v(vd)=0 rise=3 from={tsample}
.meas tran tf3 when v(vd)=0 fall=3 from={tsample}
.meas tran pr3 param='(tr3-tsample)/ui-floor((tr3-tsample)/ui)'
.meas tran pf3 param='(tf3-tsample)/ui-floor((tf3-tsample)/ui)'
.meas tran tr4 when v(vd)=0 rise=4 from={tsample}
.meas tran tf4 when v(vd)=0 fall=4 from={tsample}
.meas tran pr4 param='(tr4-tsample)/ui-floor((tr4-tsample)/ui)'
.meas tran pf4 param='(tf4-tsample)/ui-floor((tf4-tsample)/ui)'
.meas tran tr5 when v(vd)=0 rise=5 from={tsample}
.meas tran tf5 when v(vd)=0 fall=5 from={tsample}
.meas tran pr5 param='(tr5-tsample)/ui-floor((tr5-tsample)/ui)'
.meas tran pf5 param='(tf5-tsample)/ui-floor((tf5-tsample)/ui)'
.meas tran ser_dcd_ui param='abs(pr1+pr2+pr3+pr4+pr5-pf1-pf2-pf3-pf4-pf5)/5'
.meas tran ser_cross_ui param='(pr1+pr2+pr3+pr4+pr5+pf1+pf2+pf3+pf4+pf5)/10'
* word clock: the rise that launches word 3, against the bench's expectation (in reset tck
* follows ck3p5 at tt and ff and stays high at ss, so rises are not counted from the start)
.meas tran tckw when v(tck)={vdd/2} rise=1 td={tck0+4*ui+2*tw-100p}
.meas tran ser_tck_ps param='1e12*(tckw-tck0-4*ui-2*tw)'
* txd launch at the pins after that tck rise at ser8's pin: word 3 changes txd0, txd1, txd3 and txd4
.meas tran tl0 when v(txd0)={vdd/2} cross=1 td={tck0+4*ui+2*tw-100p}
.meas tran tl1 when v(txd1)={vdd/2} cross=1 td={tck0+4*ui+2*tw-100p}
.meas tran tl3 when v(txd3)={vdd/2} cross=1 td={tck0+4*ui+2*tw-100p}
.meas tran tl4 when v(txd4)={vdd/2} cross=1 td={tck0+4*ui+2*tw-100p}
.meas tran ser_launch_ps param='1e12*(max(max(tl0,tl1),max(tl3,tl4))-tckw)'
.meas tran ser_launch_min_ps param='1e12*(min(min(tl0,tl1),min(tl3,tl4))-tckw)'
.control
run
* tail headroom, V_DS - vdssat of every cml tail. Settled: the best margin within each compared UI,
* the lowest of those over the 40 UI. A pair's crossing (a clock edge, or a full-swing txd changing
* while its latch is open) pulls the tail node down for a few ps; the lowest instant over the
* compared bits is tail_dip_mv
let late = time ge 5.6685e-9
let tail_dip_mv = 1e3
let tail_mux_mv = 1e3
let tail_sel_mv = 1e3
let tail_ckbuf_mv = 1e3
let tail_div_mv = 1e3
let tail_latch_mv = 1e3
let margin = 1e3*(v(xdut.xl14.t) - @n.xdut.xl14.n1[vdssat])
let dip = vecmin(margin*late + 1e3*(1 - late))
if dip lt tail_dip_mv
  let tail_dip_mv = dip
end
let settled = 1e3
let k = 0
while k lt 40
  let ta = 5.6685e-9 + k*71.4286e-12
  let tb = ta + 71.4286e-12
  let ia = floor(mean(time lt ta)*length(time) + 0.5)
  let ib = floor(mean(time lt tb)*length(time) + 0.5) - 1
  let best = vecmax(margin[ia,ib])
  if best lt settled
    let settled = best
  end
  let k = k + 1
end
echo "tail margin of xl14: settled $&settled mV, dip $&dip mV"
if settled lt tail_mux_mv
  let tail_mux_mv = settled
end
let margin = 1e3*(v(xdut.xl7a.t) - @n.xdut.xl7a.n1[vdssat])
let dip = vecmin(margin*late + 1e3*(1 - late))
if dip lt tail_dip_mv
  let tail_dip_mv = dip
end
let settled = 1e3
let k = 0
while k lt 40
  let ta = 5.6685e-9 + k*71.4286e-12
  let tb = ta + 71.4286e-12
  let ia = floor(mean(time lt ta)*length(time) + 0.5)
  let ib = floor(mean(time lt tb)*length(time) + 0.5) - 1
  let best = vecmax(margin[ia,ib])
  if best lt settled
    let settled = best
  end
  let k = k + 1
end
echo "tail margin of xl7a: settled $&settled mV, dip $&dip mV"
if settled lt tail_mux_mv
  let tail_mux_mv = settled
end
let margin = 1e3*(v(xdut.xl7b.t) - @n.xdut.xl7b.n1[vdssat])
let dip = vecmin(margin*late + 1e3*(1 - late))
if dip lt tail_dip_mv
  let tail_dip_mv = dip
end
let settled = 1e3
let k = 0
while k lt 40
  let ta = 5.6685e-9 + k*71.4286e-12
  let tb = ta + 71.4286e-12
  let ia = floor(mean(time lt ta)*length(time) + 0.5)
  let ib = floor(mean(time lt tb)*length(time) + 0.5) - 1
  let best = vecmax(margin[ia,ib])
  if best lt settled
    let settled = best
  end
  let k = k + 1
end
echo "tail margin of xl7b: settled $&settled mV, dip $&dip mV"
if settled lt tail_mux_mv
  let tail_mux_mv = settled
end
let margin = 1e3*(v(xdut.xl3a.t) - @n.xdut.xl3a.n1[vdssat])
let dip = vecmin(margin*late + 1e3*(1 - late))
if dip lt tail_dip_mv
  let tail_dip_mv = dip
end
let settled = 1e3
let k = 0
while k lt 40
  let ta = 5.6685e-9 + k*71.4286e-12
  let tb = ta + 71.4286e-12
  let ia = floor(mean(time lt ta)*length(time) + 0.5)
  let ib = floor(mean(time lt tb)*length(time) + 0.5) - 1
  let best = vecmax(margin[ia,ib])
  if best lt settled
    let settled = best
  end
  let k = k + 1
end
echo "tail margin of xl3a: settled $&settled mV, dip $&dip mV"
if settled lt tail_mux_mv
  let tail_mux_mv = settled
end
let margin = 1e3*(v(xdut.xl3b.t) - @n.xdut.xl3b.n1[vdssat])
let dip = vecmin(margin*late + 1e3*(1 - late))
if dip lt tail_dip_mv
  let tail_dip_mv = dip
end
let settled = 1e3
let k = 0
while k lt 40
  let ta = 5.6685e-9 + k*71.4286e-12
  let tb = ta + 71.4286e-12
  let ia = floor(mean(time lt ta)*length(time) + 0.5)
  let ib = floor(mean(time lt tb)*length(time) + 0.5) - 1
  let best = vecmax(margin[ia,ib])
  if best lt settled
    let settled = best
  end
  let k = k + 1
end
echo "tail margin of xl3b: settled $&settled mV, dip $&dip mV"
if settled lt tail_mux_mv
  let tail_mux_mv = settled
end
let margin = 1e3*(v(xdut.xl3c.t) - @n.xdut.xl3c.n1[vdssat])
let dip = vecmin(margin*late + 1e3*(1 - late))
if dip lt tail_dip_mv
  let tail_dip_mv = dip
end
let settled = 1e3
let k = 0
while k lt 40
  let ta = 5.6685e-9 + k*71.4286e-12
  let tb = ta + 71.4286e-12
  let ia = floor(mean(time lt ta)*length(time) + 0.5)
  let ib = floor(mean(time lt tb)*length(time) + 0.5) - 1
  let best = vecmax(margin[ia,ib])
  if best lt settled
    let settled = best
  end
  let k = k + 1
end
echo "tail margin of xl3c: settled $&settled mV, dip $&dip mV"
if settled lt tail_mux_mv
  let tail_mux_mv = settled
end
let margin = 1e3*(v(xdut.xl3d.t) - @n.xdut.xl3d.n1[vdssat])
let dip = vecmin(margin*late + 1e3*(1 - late))
if dip lt tail_dip_mv
  let tail_dip_mv = dip
end
let settled = 1e3
let k = 0
while k lt 40
  let ta = 5.6685e-9 + k*71.4286e-12
  let tb = ta + 71.4286e-12
  let ia = floor(mean(time lt ta)*length(time) + 0.5)
  let ib = floor(mean(time lt tb)*length(time) + 0.5) - 1
  let best = vecmax(margin[ia,ib])
  if best lt settled
    let settled = best
  end
  let k = k + 1
end
echo "tail margin of xl3d: settled $&settled mV, dip $&dip mV"
if settled lt tail_mux_mv
  let tail_mux_mv = settled
end
let margin = 1e3*(v(xdut.xg14a.t) - @n.xdut.xg14a.n1[vdssat])
let dip = vecmin(margin*late + 1e3*(1 - late))
if dip lt tail_dip_mv
  let tail_dip_mv = dip
end
let settled = 1e3
let k = 0
while k lt 40
  let ta = 5.6685e-9 + k*71.4286e-12
  let tb = ta + 71.4286e-12
  let ia = floor(mean(time lt ta)*length(time) + 0.5)
  let ib = floor(mean(time lt tb)*length(time) + 0.5) - 1
  let best = vecmax(margin[ia,ib])
  if best lt settled
    let settled = best
  end
  let k = k + 1
end
echo "tail margin of xg14a: settled $&settled mV, dip $&dip mV"
if settled lt tail_sel_mv
  let tail_sel_mv = settled
end
let margin = 1e3*(v(xdut.xg14b.t) - @n.xdut.xg14b.n1[vdssat])
let dip = vecmin(margin*late + 1e3*(1 - late))
if dip lt tail_dip_mv
  let tail_dip_mv = dip
end
let settled = 1e3
let k = 0
while k lt 40
  let ta = 5.6685e-9 + k*71.4286e-12
  let tb = ta + 71.4286e-12
  let ia = floor(mean(time lt ta)*length(time) + 0.5)
  let ib = floor(mean(time lt tb)*length(time) + 0.5) - 1
  let best = vecmax(margin[ia,ib])
  if best lt settled
    let settled = best
  end
  let k = k + 1
end
echo "tail margin of xg14b: settled $&settled mV, dip $&dip mV"
if settled lt tail_sel_mv
  let tail_sel_mv = settled
end
let margin = 1e3*(v(xdut.xg14h.t) - @n.xdut.xg14h.n1[vdssat])
let dip = vecmin(margin*late + 1e3*(1 - late))
if dip lt tail_dip_mv
  let tail_dip_mv = dip
end
let settled = 1e3
let k = 0
while k lt 40
  let ta = 5.6685e-9 + k*71.4286e-12
  let tb = ta + 71.4286e-12
  let ia = floor(mean(time lt ta)*length(time) + 0.5)
  let ib = floor(mean(time lt tb)*length(time) + 0.5) - 1
  let best = vecmax(margin[ia,ib])
  if best lt settled
    let settled = best
  end
  let k = k + 1
end
echo "tail margin of xg14h: settled $&settled mV, dip $&dip mV"
if settled lt tail_sel_mv
  let tail_sel_mv = settled
end
let margin = 1e3*(v(xdut.xg7a1.t) - @n.xdut.xg7a1.n1[vdssat])
let dip = vecmin(margin*late + 1e3*(1 - late))
if dip lt tail_dip_mv
  let tail_dip_mv = dip
end
let settled = 1e3
let k = 0
while k lt 40
  let ta = 5.6685e-9 + k*71.4286e-12
  let tb = ta + 71.4286e-12
  let ia = floor(mean(time lt ta)*length(time) + 0.5)
  let ib = floor(mean(time lt tb)*length(time) + 0.5) - 1
  let best = vecmax(margin[ia,ib])
  if best lt settled
    let settled = best
  end
  let k = k + 1
end
echo "tail margin of xg7a1: settled $&settled mV, dip $&dip mV"
if settled lt tail_sel_mv
  let tail_sel_mv = settled
end
let margin = 1e3*(v(xdut.xg7a2.t) - @n.xdut.xg7a2.n1[vdssat])
let dip = vecmin(margin*late + 1e3*(1 - late))
if dip lt tail_dip_mv
  let tail_dip_mv = dip
end
let settled = 1e3
let k = 0
while k lt 40
  let ta = 5.6685e-9 + k*71.4286e-12
  let tb = ta + 71.4286e-12
  let ia = floor(mean(time lt ta)*length(time) + 0.5)
  let ib = floor(mean(time lt tb)*length(time) + 0.5) - 1
  let best = vecmax(margin[ia,ib])
  if best lt settled
    let settled = best
  end
  let k = k + 1
end
echo "tail margin of xg7a2: settled $&settled mV, dip $&dip mV"
if settled lt tail_sel_mv
  let tail_sel_mv = settled
end
let margin = 1e3*(v(xdut.xg7b1.t) - @n.xdut.xg7b1.n1[vdssat])
let dip = vecmin(margin*late + 1e3*(1 - late))
if dip lt tail_dip_mv
  let tail_dip_mv = dip
end
let settled = 1e3
let k = 0
while k lt 40
  let ta = 5.6685e-9 + k*71.4286e-12
  let tb = ta + 71.4286e-12
  let ia = floor(mean(time lt ta)*length(time) + 0.5)
  let ib = floor(mean(time lt tb)*length(time) + 0.5) - 1
  let best = vecmax(margin[ia,ib])
  if best lt settled
    let settled = best
  end
  let k = k + 1
end
echo "tail margin of xg7b1: settled $&settled mV, dip $&dip mV"
if settled lt tail_sel_mv
  let tail_sel_mv = settled
end
let margin = 1e3*(v(xdut.xg7b2.t) - @n.xdut.xg7b2.n1[vdssat])
let dip = vecmin(margin*late + 1e3*(1 - late))
if dip lt tail_dip_mv
  let tail_dip_mv = dip
end
let settled = 1e3
let k = 0
while k lt 40
  let ta = 5.6685e-9 + k*71.4286e-12
  let tb = ta + 71.4286e-12
  let ia = floor(mean(time lt ta)*length(time) + 0.5)
  let ib = floor(mean(time lt tb)*length(time) + 0.5) - 1
  let best = vecmax(margin[ia,ib])
  if best lt settled
    let settled = best
  end
  let k = k + 1
end
echo "tail margin of xg7b2: settled $&settled mV, dip $&dip mV"
if settled lt tail_sel_mv
  let tail_sel_mv = settled
end
let margin = 1e3*(v(xdut.xg7h.t) - @n.xdut.xg7h.n1[vdssat])
let dip = vecmin(margin*late + 1e3*(1 - late))
if dip lt tail_dip_mv
  let tail_dip_mv = dip
end
let settled = 1e3
let k = 0
while k lt 40
  let ta = 5.6685e-9 + k*71.4286e-12
  let tb = ta + 71.4286e-12
  let ia = floor(mean(time lt ta)*length(time) + 0.5)
  let ib = floor(mean(time lt tb)*length(time) + 0.5) - 1
  let best = vecmax(margin[ia,ib])
  if best lt settled
    let settled = best
  end
  let k = k + 1
end
echo "tail margin of xg7h: settled $&settled mV, dip $&dip mV"
if settled lt tail_sel_mv
  let tail_sel_mv = settled
end
let margin = 1e3*(v(xdut.xg3m1.t) - @n.xdut.xg3m1.n1[vdssat])
let dip = vecmin(margin*late + 1e3*(1 - late))
if dip lt tail_dip_mv
  let tail_dip_mv = dip
end
let settled = 1e3
let k = 0
while k lt 40
  let ta = 5.6685e-9 + k*71.4286e-12
  let tb = ta + 71.4286e-12
  let ia = floor(mean(time lt ta)*length(time) + 0.5)
  let ib = floor(mean(time lt tb)*length(time) + 0.5) - 1
  let best = vecmax(margin[ia,ib])
  if best lt settled
    let settled = best
  end
  let k = k + 1
end
echo "tail margin of xg3m1: settled $&settled mV, dip $&dip mV"
if settled lt tail_sel_mv
  let tail_sel_mv = settled
end
let margin = 1e3*(v(xdut.xg3m2.t) - @n.xdut.xg3m2.n1[vdssat])
let dip = vecmin(margin*late + 1e3*(1 - late))
if dip lt tail_dip_mv
  let tail_dip_mv = dip
end
let settled = 1e3
let k = 0
while k lt 40
  let ta = 5.6685e-9 + k*71.4286e-12
  let tb = ta + 71.4286e-12
  let ia = floor(mean(time lt ta)*length(time) + 0.5)
  let ib = floor(mean(time lt tb)*length(time) + 0.5) - 1
  let best = vecmax(margin[ia,ib])
  if best lt settled
    let settled = best
  end
  let k = k + 1
end
echo "tail margin of xg3m2: settled $&settled mV, dip $&dip mV"
if settled lt tail_sel_mv
  let tail_sel_mv = settled
end
let margin = 1e3*(v(xdut.xg3s1.t) - @n.xdut.xg3s1.n1[vdssat])
let dip = vecmin(margin*late + 1e3*(1 - late))
if dip lt tail_dip_mv
  let tail_dip_mv = dip
end
let settled = 1e3
let k = 0
while k lt 40
  let ta = 5.6685e-9 + k*71.4286e-12
  let tb = ta + 71.4286e-12
  let ia = floor(mean(time lt ta)*length(time) + 0.5)
  let ib = floor(mean(time lt tb)*length(time) + 0.5) - 1
  let best = vecmax(margin[ia,ib])
  if best lt settled
    let settled = best
  end
  let k = k + 1
end
echo "tail margin of xg3s1: settled $&settled mV, dip $&dip mV"
if settled lt tail_sel_mv
  let tail_sel_mv = settled
end
let margin = 1e3*(v(xdut.xg3s2.t) - @n.xdut.xg3s2.n1[vdssat])
let dip = vecmin(margin*late + 1e3*(1 - late))
if dip lt tail_dip_mv
  let tail_dip_mv = dip
end
let settled = 1e3
let k = 0
while k lt 40
  let ta = 5.6685e-9 + k*71.4286e-12
  let tb = ta + 71.4286e-12
  let ia = floor(mean(time lt ta)*length(time) + 0.5)
  let ib = floor(mean(time lt tb)*length(time) + 0.5) - 1
  let best = vecmax(margin[ia,ib])
  if best lt settled
    let settled = best
  end
  let k = k + 1
end
echo "tail margin of xg3s2: settled $&settled mV, dip $&dip mV"
if settled lt tail_sel_mv
  let tail_sel_mv = settled
end
let margin = 1e3*(v(xdut.xg3h.t) - @n.xdut.xg3h.n1[vdssat])
let dip = vecmin(margin*late + 1e3*(1 - late))
if dip lt tail_dip_mv
  let tail_dip_mv = dip
end
let settled = 1e3
let k = 0
while k lt 40
  let ta = 5.6685e-9 + k*71.4286e-12
  let tb = ta + 71.4286e-12
  let ia = floor(mean(time lt ta)*length(time) + 0.5)
  let ib = floor(mean(time lt tb)*length(time) + 0.5) - 1
  let best = vecmax(margin[ia,ib])
  if best lt settled
    let settled = best
  end
  let k = k + 1
end
echo "tail margin of xg3h: settled $&settled mV, dip $&dip mV"
if settled lt tail_sel_mv
  let tail_sel_mv = settled
end
let margin = 1e3*(v(xdut.xb14.t) - @n.xdut.xb14.n1[vdssat])
let dip = vecmin(margin*late + 1e3*(1 - late))
if dip lt tail_dip_mv
  let tail_dip_mv = dip
end
let settled = 1e3
let k = 0
while k lt 40
  let ta = 5.6685e-9 + k*71.4286e-12
  let tb = ta + 71.4286e-12
  let ia = floor(mean(time lt ta)*length(time) + 0.5)
  let ib = floor(mean(time lt tb)*length(time) + 0.5) - 1
  let best = vecmax(margin[ia,ib])
  if best lt settled
    let settled = best
  end
  let k = k + 1
end
echo "tail margin of xb14: settled $&settled mV, dip $&dip mV"
if settled lt tail_ckbuf_mv
  let tail_ckbuf_mv = settled
end
let margin = 1e3*(v(xdut.xb7.t) - @n.xdut.xb7.n1[vdssat])
let dip = vecmin(margin*late + 1e3*(1 - late))
if dip lt tail_dip_mv
  let tail_dip_mv = dip
end
let settled = 1e3
let k = 0
while k lt 40
  let ta = 5.6685e-9 + k*71.4286e-12
  let tb = ta + 71.4286e-12
  let ia = floor(mean(time lt ta)*length(time) + 0.5)
  let ib = floor(mean(time lt tb)*length(time) + 0.5) - 1
  let best = vecmax(margin[ia,ib])
  if best lt settled
    let settled = best
  end
  let k = k + 1
end
echo "tail margin of xb7: settled $&settled mV, dip $&dip mV"
if settled lt tail_ckbuf_mv
  let tail_ckbuf_mv = settled
end
let margin = 1e3*(v(xdut.xb35.t) - @n.xdut.xb35.n1[vdssat])
let dip = vecmin(margin*late + 1e3*(1 - late))
if dip lt tail_dip_mv
  let tail_dip_mv = dip
end
let settled = 1e3
let k = 0
while k lt 40
  let ta = 5.6685e-9 + k*71.4286e-12
  let tb = ta + 71.4286e-12
  let ia = floor(mean(time lt ta)*length(time) + 0.5)
  let ib = floor(mean(time lt tb)*length(time) + 0.5) - 1
  let best = vecmax(margin[ia,ib])
  if best lt settled
    let settled = best
  end
  let k = k + 1
end
echo "tail margin of xb35: settled $&settled mV, dip $&dip mV"
if settled lt tail_ckbuf_mv
  let tail_ckbuf_mv = settled
end
let margin = 1e3*(v(xdut.xdiv.tm) - @n.xdut.xdiv.n1[vdssat])
let dip = vecmin(margin*late + 1e3*(1 - late))
if dip lt tail_dip_mv
  let tail_dip_mv = dip
end
let settled = 1e3
let k = 0
while k lt 40
  let ta = 5.6685e-9 + k*71.4286e-12
  let tb = ta + 71.4286e-12
  let ia = floor(mean(time lt ta)*length(time) + 0.5)
  let ib = floor(mean(time lt tb)*length(time) + 0.5) - 1
  let best = vecmax(margin[ia,ib])
  if best lt settled
    let settled = best
  end
  let k = k + 1
end
echo "tail margin of xdiv_master: settled $&settled mV, dip $&dip mV"
if settled lt tail_div_mv
  let tail_div_mv = settled
end
let margin = 1e3*(v(xdut.xdiv.ts) - @n.xdut.xdiv.n9[vdssat])
let dip = vecmin(margin*late + 1e3*(1 - late))
if dip lt tail_dip_mv
  let tail_dip_mv = dip
end
let settled = 1e3
let k = 0
while k lt 40
  let ta = 5.6685e-9 + k*71.4286e-12
  let tb = ta + 71.4286e-12
  let ia = floor(mean(time lt ta)*length(time) + 0.5)
  let ib = floor(mean(time lt tb)*length(time) + 0.5) - 1
  let best = vecmax(margin[ia,ib])
  if best lt settled
    let settled = best
  end
  let k = k + 1
end
echo "tail margin of xdiv_slave: settled $&settled mV, dip $&dip mV"
if settled lt tail_div_mv
  let tail_div_mv = settled
end
let margin = 1e3*(v(xpm.tail) - @n.xpm.n7[vdssat])
let dip = vecmin(margin*late + 1e3*(1 - late))
if dip lt tail_dip_mv
  let tail_dip_mv = dip
end
let settled = 1e3
let k = 0
while k lt 40
  let ta = 5.6685e-9 + k*71.4286e-12
  let tb = ta + 71.4286e-12
  let ia = floor(mean(time lt ta)*length(time) + 0.5)
  let ib = floor(mean(time lt tb)*length(time) + 0.5) - 1
  let best = vecmax(margin[ia,ib])
  if best lt settled
    let settled = best
  end
  let k = k + 1
end
echo "tail margin of xpm: settled $&settled mV, dip $&dip mV"
if settled lt tail_latch_mv
  let tail_latch_mv = settled
end
let margin = 1e3*(v(xps.tail) - @n.xps.n7[vdssat])
let dip = vecmin(margin*late + 1e3*(1 - late))
if dip lt tail_dip_mv
  let tail_dip_mv = dip
end
let settled = 1e3
let k = 0
while k lt 40
  let ta = 5.6685e-9 + k*71.4286e-12
  let tb = ta + 71.4286e-12
  let ia = floor(mean(time lt ta)*length(time) + 0.5)
  let ib = floor(mean(time lt tb)*length(time) + 0.5) - 1
  let best = vecmax(margin[ia,ib])
  if best lt settled
    let settled = best
  end
  let k = k + 1
end
echo "tail margin of xps: settled $&settled mV, dip $&dip mV"
if settled lt tail_latch_mv
  let tail_latch_mv = settled
end
echo "tail_mux_mv = $&tail_mux_mv"
echo "tail_sel_mv = $&tail_sel_mv"
echo "tail_ckbuf_mv = $&tail_ckbuf_mv"
echo "tail_div_mv = $&tail_div_mv"
echo "tail_latch_mv = $&tail_latch_mv"
echo "tail_dip_mv = $&tail_dip_mv"
let nb_mv = 1e3*v(nb)[length(v(nb)) - 1]
echo "nb_mv = $&nb_mv"
* batch mode would run the analysis a second time after this block
quit
.endc
.end
