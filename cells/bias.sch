v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 100 60 0 0 {name=p1 lab=iref}
C {ipin.sym} 220 60 0 0 {name=p2 lab=tx_en}
C {ipin.sym} 340 60 0 0 {name=p3 lab=rx_en}
C {opin.sym} 460 60 0 0 {name=p4 lab=nb_tx}
C {opin.sym} 580 60 0 0 {name=p5 lab=nb_rx}
C {iopin.sym} 700 60 0 0 {name=p6 lab=vdd_tx}
C {iopin.sym} 820 60 0 0 {name=p7 lab=vdd_rx}
C {iopin.sym} 940 60 0 0 {name=p8 lab=vss}
T {reference current in, biases the two error amplifiers only} 100 130 0 0 0.3 0.3 {}
C {asap7/nfet.sym} 200 200 0 0 {name=Niref flavour=lvt nfin=2 nf=1 l=60n}
C {lab_pin.sym} 220 170 0 1 {name=l1 sig_type=std_logic lab=iref}
C {lab_pin.sym} 180 200 0 0 {name=l2 sig_type=std_logic lab=iref}
C {lab_pin.sym} 220 230 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 200 0 1 {name=l4 sig_type=std_logic lab=vss}
C {capa.sym} 460 200 0 0 {name=Ciref value="\{50f*cs\}" m=1}
C {lab_pin.sym} 460 170 0 1 {name=l5 sig_type=std_logic lab=iref}
C {lab_pin.sym} 460 230 0 1 {name=l6 sig_type=std_logic lab=vss}
T {holds the amplifier tails' gate while a side wakes} 490 200 0 0 0.15 0.15 {}
T {transmit side, on its own supply} 100 270 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 200 340 0 0 {name=Nentxp flavour=lvt nfin=1 nf=1 l=20n}
C {lab_pin.sym} 220 310 0 1 {name=l7 sig_type=std_logic lab=enb_tx}
C {lab_pin.sym} 180 340 0 0 {name=l8 sig_type=std_logic lab=tx_en}
C {lab_pin.sym} 220 370 0 1 {name=l9 sig_type=std_logic lab=vdd_tx}
C {lab_pin.sym} 220 340 0 1 {name=l10 sig_type=std_logic lab=vdd_tx}
C {asap7/nfet.sym} 460 340 0 0 {name=Nentxn flavour=lvt nfin=1 nf=1 l=20n}
C {lab_pin.sym} 480 310 0 1 {name=l11 sig_type=std_logic lab=enb_tx}
C {lab_pin.sym} 440 340 0 0 {name=l12 sig_type=std_logic lab=tx_en}
C {lab_pin.sym} 480 370 0 1 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 340 0 1 {name=l14 sig_type=std_logic lab=vss}
C {res.sym} 720 340 0 0 {name=Rtoptx value="\{80k*rs\}" m=1}
C {lab_pin.sym} 720 310 0 1 {name=l15 sig_type=std_logic lab=dt_tx}
C {lab_pin.sym} 720 370 0 1 {name=l16 sig_type=std_logic lab=vm_tx}
T {vm = 5/7 vdd: 0.2 V below vdd at tt} 750 340 0 0 0.15 0.15 {}
C {res.sym} 980 340 0 0 {name=Rmidtx value="\{40k*rs\}" m=1}
C {lab_pin.sym} 980 310 0 1 {name=l17 sig_type=std_logic lab=vm_tx}
C {lab_pin.sym} 980 370 0 1 {name=l18 sig_type=std_logic lab=vr_tx}
T {vr = 4/7 vdd: the cml low level, 0.3 V swing at tt} 1010 340 0 0 0.15 0.15 {}
C {res.sym} 1760 340 0 0 {name=Rbottx value="\{160k*rs\}" m=1}
C {lab_pin.sym} 1760 310 0 1 {name=l19 sig_type=std_logic lab=vr_tx}
C {lab_pin.sym} 1760 370 0 1 {name=l20 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 1240 340 0 0 {name=Ndstx flavour=lvt nfin=8 nf=4 l=20n}
C {lab_pin.sym} 1260 310 0 1 {name=l21 sig_type=std_logic lab=dt_tx}
C {lab_pin.sym} 1220 340 0 0 {name=l22 sig_type=std_logic lab=enb_tx}
C {lab_pin.sym} 1260 370 0 1 {name=l23 sig_type=std_logic lab=vdd_tx}
C {lab_pin.sym} 1260 340 0 1 {name=l24 sig_type=std_logic lab=vdd_tx}
T {divider off when disabled, from the top so that the amplifier inputs fall to 0} 1300 360 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 200 480 0 0 {name=Ntltx flavour=lvt nfin=8 nf=1 l=60n}
C {lab_pin.sym} 220 450 0 1 {name=l25 sig_type=std_logic lab=tn_tx}
C {lab_pin.sym} 180 480 0 0 {name=l26 sig_type=std_logic lab=iref}
C {lab_pin.sym} 220 510 0 1 {name=l27 sig_type=std_logic lab=ts_tx}
C {lab_pin.sym} 220 480 0 1 {name=l28 sig_type=std_logic lab=vss}
T {amplifier tail, 4 iref for the wake slew} 260 500 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 460 480 0 0 {name=Ntstx flavour=lvt nfin=8 nf=1 l=20n}
C {lab_pin.sym} 480 450 0 1 {name=l29 sig_type=std_logic lab=ts_tx}
C {lab_pin.sym} 440 480 0 0 {name=l30 sig_type=std_logic lab=tx_en}
C {lab_pin.sym} 480 510 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 480 0 1 {name=l32 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 720 480 0 0 {name=Niatx flavour=slvt nfin=16 nf=1 l=100n}
C {lab_pin.sym} 740 450 0 1 {name=l33 sig_type=std_logic lab=da_tx}
C {lab_pin.sym} 700 480 0 0 {name=l34 sig_type=std_logic lab=xm_tx}
C {lab_pin.sym} 740 510 0 1 {name=l35 sig_type=std_logic lab=tn_tx}
C {lab_pin.sym} 740 480 0 1 {name=l36 sig_type=std_logic lab=vss}
T {replica mid tap in} 780 500 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 980 480 0 0 {name=Nibtx flavour=slvt nfin=16 nf=1 l=100n}
C {lab_pin.sym} 1000 450 0 1 {name=l37 sig_type=std_logic lab=nb_tx}
C {lab_pin.sym} 960 480 0 0 {name=l38 sig_type=std_logic lab=vm_tx}
C {lab_pin.sym} 1000 510 0 1 {name=l39 sig_type=std_logic lab=tn_tx}
C {lab_pin.sym} 1000 480 0 1 {name=l40 sig_type=std_logic lab=vss}
T {target in} 1040 500 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1240 480 0 0 {name=Nlatx flavour=slvt nfin=64 nf=1 l=80n}
C {lab_pin.sym} 1260 450 0 1 {name=l41 sig_type=std_logic lab=da_tx}
C {lab_pin.sym} 1220 480 0 0 {name=l42 sig_type=std_logic lab=da_tx}
C {lab_pin.sym} 1260 510 0 1 {name=l43 sig_type=std_logic lab=ps_tx}
C {lab_pin.sym} 1260 480 0 1 {name=l44 sig_type=std_logic lab=vdd_tx}
T {low vsg: the input pair stays saturated at ss} 1300 500 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1500 480 0 0 {name=Nlbtx flavour=slvt nfin=64 nf=1 l=80n}
C {lab_pin.sym} 1520 450 0 1 {name=l45 sig_type=std_logic lab=nb_tx}
C {lab_pin.sym} 1480 480 0 0 {name=l46 sig_type=std_logic lab=da_tx}
C {lab_pin.sym} 1520 510 0 1 {name=l47 sig_type=std_logic lab=ps_tx}
C {lab_pin.sym} 1520 480 0 1 {name=l48 sig_type=std_logic lab=vdd_tx}
C {capa.sym} 1760 480 0 0 {name=Cctx value="\{200f*cs\}" m=1}
C {lab_pin.sym} 1760 450 0 1 {name=l49 sig_type=std_logic lab=nb_tx}
C {lab_pin.sym} 1760 510 0 1 {name=l50 sig_type=std_logic lab=vss}
T {dominant pole, and holds nb against the tails' kick} 1790 480 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 200 620 0 0 {name=Nrttx flavour=lvt nfin=4 nf=1 l=20n}
C {lab_pin.sym} 220 590 0 1 {name=l51 sig_type=std_logic lab=rt_tx}
C {lab_pin.sym} 180 620 0 0 {name=l52 sig_type=std_logic lab=nb_tx}
C {lab_pin.sym} 220 650 0 1 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 620 0 1 {name=l54 sig_type=std_logic lab=vss}
T {one unit of tail} 260 640 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 460 620 0 0 {name=Nrstx flavour=slvt nfin=4 nf=4 l=20n}
C {lab_pin.sym} 480 590 0 1 {name=l55 sig_type=std_logic lab=xs_tx}
C {lab_pin.sym} 440 620 0 0 {name=l56 sig_type=std_logic lab=vdd_tx}
C {lab_pin.sym} 480 650 0 1 {name=l57 sig_type=std_logic lab=rt_tx}
C {lab_pin.sym} 480 620 0 1 {name=l58 sig_type=std_logic lab=vss}
T {mux_latch select per unit, gate at the select high level} 520 640 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 720 620 0 0 {name=Nrptx flavour=slvt nfin=4 nf=3 l=20n}
C {lab_pin.sym} 740 590 0 1 {name=l59 sig_type=std_logic lab=xr_tx}
C {lab_pin.sym} 700 620 0 0 {name=l60 sig_type=std_logic lab=vdd_tx}
C {lab_pin.sym} 740 650 0 1 {name=l61 sig_type=std_logic lab=xs_tx}
C {lab_pin.sym} 740 620 0 1 {name=l62 sig_type=std_logic lab=vss}
T {pair per unit, steered: on side at the cml high level} 780 640 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 980 620 0 0 {name=Nrntx flavour=slvt nfin=4 nf=3 l=20n}
C {lab_pin.sym} 1000 590 0 1 {name=l63 sig_type=std_logic lab=vdd_tx}
C {lab_pin.sym} 960 620 0 0 {name=l64 sig_type=std_logic lab=vr_tx}
C {lab_pin.sym} 1000 650 0 1 {name=l65 sig_type=std_logic lab=xs_tx}
C {lab_pin.sym} 1000 620 0 1 {name=l66 sig_type=std_logic lab=vss}
T {off side at the cml low level} 1040 640 0 0 0.15 0.15 {}
C {res.sym} 1240 620 0 0 {name=Rrepatx value="\{4k*rs\}" m=1}
C {lab_pin.sym} 1240 590 0 1 {name=l67 sig_type=std_logic lab=vdd_tx}
C {lab_pin.sym} 1240 650 0 1 {name=l68 sig_type=std_logic lab=xm_tx}
T {mux_latch load per unit, tapped at 2/3} 1270 620 0 0 0.15 0.15 {}
C {res.sym} 1500 620 0 0 {name=Rrepbtx value="\{2k*rs\}" m=1}
C {lab_pin.sym} 1500 590 0 1 {name=l69 sig_type=std_logic lab=xm_tx}
C {lab_pin.sym} 1500 650 0 1 {name=l70 sig_type=std_logic lab=xr_tx}
C {asap7/nfet.sym} 200 760 0 0 {name=Nofftx flavour=lvt nfin=2 nf=1 l=20n}
C {lab_pin.sym} 220 730 0 1 {name=l71 sig_type=std_logic lab=nb_tx}
C {lab_pin.sym} 180 760 0 0 {name=l72 sig_type=std_logic lab=enb_tx}
C {lab_pin.sym} 220 790 0 1 {name=l73 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 760 0 1 {name=l74 sig_type=std_logic lab=vss}
T {nb to 0 when disabled} 260 780 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 460 760 0 0 {name=Nputx flavour=lvt nfin=2 nf=1 l=20n}
C {lab_pin.sym} 480 730 0 1 {name=l75 sig_type=std_logic lab=da_tx}
C {lab_pin.sym} 440 760 0 0 {name=l76 sig_type=std_logic lab=tx_en}
C {lab_pin.sym} 480 790 0 1 {name=l77 sig_type=std_logic lab=ps_tx}
C {lab_pin.sym} 480 760 0 1 {name=l78 sig_type=std_logic lab=vdd_tx}
T {mirror off when disabled} 520 780 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 720 760 0 0 {name=Nhdtx flavour=lvt nfin=8 nf=4 l=20n}
C {lab_pin.sym} 740 730 0 1 {name=l79 sig_type=std_logic lab=ps_tx}
C {lab_pin.sym} 700 760 0 0 {name=l80 sig_type=std_logic lab=enb_tx}
C {lab_pin.sym} 740 790 0 1 {name=l81 sig_type=std_logic lab=vdd_tx}
C {lab_pin.sym} 740 760 0 1 {name=l82 sig_type=std_logic lab=vdd_tx}
T {mirror header: the hot slvt mirror leaks about 1.5 uA into nb when off} 780 780 0 0 0.15 0.15 {}
T {receive side, on its own supply} 100 850 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 200 920 0 0 {name=Nenrxp flavour=lvt nfin=1 nf=1 l=20n}
C {lab_pin.sym} 220 890 0 1 {name=l83 sig_type=std_logic lab=enb_rx}
C {lab_pin.sym} 180 920 0 0 {name=l84 sig_type=std_logic lab=rx_en}
C {lab_pin.sym} 220 950 0 1 {name=l85 sig_type=std_logic lab=vdd_rx}
C {lab_pin.sym} 220 920 0 1 {name=l86 sig_type=std_logic lab=vdd_rx}
C {asap7/nfet.sym} 460 920 0 0 {name=Nenrxn flavour=lvt nfin=1 nf=1 l=20n}
C {lab_pin.sym} 480 890 0 1 {name=l87 sig_type=std_logic lab=enb_rx}
C {lab_pin.sym} 440 920 0 0 {name=l88 sig_type=std_logic lab=rx_en}
C {lab_pin.sym} 480 950 0 1 {name=l89 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 920 0 1 {name=l90 sig_type=std_logic lab=vss}
C {res.sym} 720 920 0 0 {name=Rtoprx value="\{72k*rs\}" m=1}
C {lab_pin.sym} 720 890 0 1 {name=l91 sig_type=std_logic lab=dt_rx}
C {lab_pin.sym} 720 950 0 1 {name=l92 sig_type=std_logic lab=vc_rx}
T {vc = 0.74 vdd: the ctle output common mode} 750 920 0 0 0.15 0.15 {}
C {res.sym} 980 920 0 0 {name=Rmidrx value="\{8k*rs\}" m=1}
C {lab_pin.sym} 980 890 0 1 {name=l93 sig_type=std_logic lab=vc_rx}
C {lab_pin.sym} 980 950 0 1 {name=l94 sig_type=std_logic lab=vm_rx}
T {vm = 5/7 vdd: 0.2 V below vdd at tt} 1010 920 0 0 0.15 0.15 {}
C {res.sym} 1760 920 0 0 {name=Rbotrx value="\{200k*rs\}" m=1}
C {lab_pin.sym} 1760 890 0 1 {name=l95 sig_type=std_logic lab=vm_rx}
C {lab_pin.sym} 1760 950 0 1 {name=l96 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 1240 920 0 0 {name=Ndsrx flavour=lvt nfin=8 nf=4 l=20n}
C {lab_pin.sym} 1260 890 0 1 {name=l97 sig_type=std_logic lab=dt_rx}
C {lab_pin.sym} 1220 920 0 0 {name=l98 sig_type=std_logic lab=enb_rx}
C {lab_pin.sym} 1260 950 0 1 {name=l99 sig_type=std_logic lab=vdd_rx}
C {lab_pin.sym} 1260 920 0 1 {name=l100 sig_type=std_logic lab=vdd_rx}
T {divider off when disabled, from the top so that the amplifier inputs fall to 0} 1300 940 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 200 1060 0 0 {name=Ntlrx flavour=lvt nfin=8 nf=1 l=60n}
C {lab_pin.sym} 220 1030 0 1 {name=l101 sig_type=std_logic lab=tn_rx}
C {lab_pin.sym} 180 1060 0 0 {name=l102 sig_type=std_logic lab=iref}
C {lab_pin.sym} 220 1090 0 1 {name=l103 sig_type=std_logic lab=ts_rx}
C {lab_pin.sym} 220 1060 0 1 {name=l104 sig_type=std_logic lab=vss}
T {amplifier tail, 4 iref for the wake slew} 260 1080 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 460 1060 0 0 {name=Ntsrx flavour=lvt nfin=8 nf=1 l=20n}
C {lab_pin.sym} 480 1030 0 1 {name=l105 sig_type=std_logic lab=ts_rx}
C {lab_pin.sym} 440 1060 0 0 {name=l106 sig_type=std_logic lab=rx_en}
C {lab_pin.sym} 480 1090 0 1 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 1060 0 1 {name=l108 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 720 1060 0 0 {name=Niarx flavour=slvt nfin=16 nf=1 l=100n}
C {lab_pin.sym} 740 1030 0 1 {name=l109 sig_type=std_logic lab=da_rx}
C {lab_pin.sym} 700 1060 0 0 {name=l110 sig_type=std_logic lab=xm_rx}
C {lab_pin.sym} 740 1090 0 1 {name=l111 sig_type=std_logic lab=tn_rx}
C {lab_pin.sym} 740 1060 0 1 {name=l112 sig_type=std_logic lab=vss}
T {replica mid tap in} 780 1080 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 980 1060 0 0 {name=Nibrx flavour=slvt nfin=16 nf=1 l=100n}
C {lab_pin.sym} 1000 1030 0 1 {name=l113 sig_type=std_logic lab=nb_rx}
C {lab_pin.sym} 960 1060 0 0 {name=l114 sig_type=std_logic lab=vm_rx}
C {lab_pin.sym} 1000 1090 0 1 {name=l115 sig_type=std_logic lab=tn_rx}
C {lab_pin.sym} 1000 1060 0 1 {name=l116 sig_type=std_logic lab=vss}
T {target in} 1040 1080 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1240 1060 0 0 {name=Nlarx flavour=slvt nfin=64 nf=1 l=80n}
C {lab_pin.sym} 1260 1030 0 1 {name=l117 sig_type=std_logic lab=da_rx}
C {lab_pin.sym} 1220 1060 0 0 {name=l118 sig_type=std_logic lab=da_rx}
C {lab_pin.sym} 1260 1090 0 1 {name=l119 sig_type=std_logic lab=ps_rx}
C {lab_pin.sym} 1260 1060 0 1 {name=l120 sig_type=std_logic lab=vdd_rx}
T {low vsg: the input pair stays saturated at ss} 1300 1080 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1500 1060 0 0 {name=Nlbrx flavour=slvt nfin=64 nf=1 l=80n}
C {lab_pin.sym} 1520 1030 0 1 {name=l121 sig_type=std_logic lab=nb_rx}
C {lab_pin.sym} 1480 1060 0 0 {name=l122 sig_type=std_logic lab=da_rx}
C {lab_pin.sym} 1520 1090 0 1 {name=l123 sig_type=std_logic lab=ps_rx}
C {lab_pin.sym} 1520 1060 0 1 {name=l124 sig_type=std_logic lab=vdd_rx}
C {capa.sym} 1760 1060 0 0 {name=Ccrx value="\{200f*cs\}" m=1}
C {lab_pin.sym} 1760 1030 0 1 {name=l125 sig_type=std_logic lab=nb_rx}
C {lab_pin.sym} 1760 1090 0 1 {name=l126 sig_type=std_logic lab=vss}
T {dominant pole, and holds nb against the tails' kick} 1790 1060 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 200 1200 0 0 {name=Nrtrx flavour=lvt nfin=4 nf=1 l=20n}
C {lab_pin.sym} 220 1170 0 1 {name=l127 sig_type=std_logic lab=rt_rx}
C {lab_pin.sym} 180 1200 0 0 {name=l128 sig_type=std_logic lab=nb_rx}
C {lab_pin.sym} 220 1230 0 1 {name=l129 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 1200 0 1 {name=l130 sig_type=std_logic lab=vss}
T {one unit of tail} 260 1220 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 460 1200 0 0 {name=Nrprx flavour=slvt nfin=4 nf=8 l=20n}
C {lab_pin.sym} 480 1170 0 1 {name=l131 sig_type=std_logic lab=xr_rx}
C {lab_pin.sym} 440 1200 0 0 {name=l132 sig_type=std_logic lab=vc_rx}
C {lab_pin.sym} 480 1230 0 1 {name=l133 sig_type=std_logic lab=rt_rx}
C {lab_pin.sym} 480 1200 0 1 {name=l134 sig_type=std_logic lab=vss}
T {summer main pair, both halves, at the ctle common mode; wide, so the unit stays saturated at ss 110 C} 520 1220 0 0 0.15 0.15 {}
C {res.sym} 720 1200 0 0 {name=Rreparx value="\{4k*rs\}" m=1}
C {lab_pin.sym} 720 1170 0 1 {name=l135 sig_type=std_logic lab=vdd_rx}
C {lab_pin.sym} 720 1230 0 1 {name=l136 sig_type=std_logic lab=xm_rx}
T {one unit into 6k rs, 0.3 V at tt, tapped at 2/3} 750 1200 0 0 0.15 0.15 {}
C {res.sym} 980 1200 0 0 {name=Rrepbrx value="\{2k*rs\}" m=1}
C {lab_pin.sym} 980 1170 0 1 {name=l137 sig_type=std_logic lab=xm_rx}
C {lab_pin.sym} 980 1230 0 1 {name=l138 sig_type=std_logic lab=xr_rx}
C {asap7/nfet.sym} 200 1340 0 0 {name=Noffrx flavour=lvt nfin=2 nf=1 l=20n}
C {lab_pin.sym} 220 1310 0 1 {name=l139 sig_type=std_logic lab=nb_rx}
C {lab_pin.sym} 180 1340 0 0 {name=l140 sig_type=std_logic lab=enb_rx}
C {lab_pin.sym} 220 1370 0 1 {name=l141 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 1340 0 1 {name=l142 sig_type=std_logic lab=vss}
T {nb to 0 when disabled} 260 1360 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 460 1340 0 0 {name=Npurx flavour=lvt nfin=2 nf=1 l=20n}
C {lab_pin.sym} 480 1310 0 1 {name=l143 sig_type=std_logic lab=da_rx}
C {lab_pin.sym} 440 1340 0 0 {name=l144 sig_type=std_logic lab=rx_en}
C {lab_pin.sym} 480 1370 0 1 {name=l145 sig_type=std_logic lab=ps_rx}
C {lab_pin.sym} 480 1340 0 1 {name=l146 sig_type=std_logic lab=vdd_rx}
T {mirror off when disabled} 520 1360 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 720 1340 0 0 {name=Nhdrx flavour=lvt nfin=8 nf=4 l=20n}
C {lab_pin.sym} 740 1310 0 1 {name=l147 sig_type=std_logic lab=ps_rx}
C {lab_pin.sym} 700 1340 0 0 {name=l148 sig_type=std_logic lab=enb_rx}
C {lab_pin.sym} 740 1370 0 1 {name=l149 sig_type=std_logic lab=vdd_rx}
C {lab_pin.sym} 740 1340 0 1 {name=l150 sig_type=std_logic lab=vdd_rx}
T {mirror header: the hot slvt mirror leaks about 1.5 uA into nb when off} 780 1360 0 0 0.15 0.15 {}
