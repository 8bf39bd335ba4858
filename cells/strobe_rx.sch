v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=dqsp}
C {lab_pin.sym} -400 0 0 0 {name=l1 sig_type=std_logic lab=dqsp}
C {ipin.sym} -400 80 0 0 {name=p2 lab=dqsn}
C {lab_pin.sym} -400 80 0 0 {name=l2 sig_type=std_logic lab=dqsn}
C {opin.sym} -400 160 0 0 {name=p3 lab=out}
C {lab_pin.sym} -400 160 0 0 {name=l3 sig_type=std_logic lab=out}
C {iopin.sym} -400 240 0 0 {name=p4 lab=nb}
C {lab_pin.sym} -400 240 0 0 {name=l4 sig_type=std_logic lab=nb}
C {iopin.sym} -400 320 0 0 {name=p5 lab=vdd}
C {lab_pin.sym} -400 320 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {iopin.sym} -400 400 0 0 {name=p6 lab=vss}
C {lab_pin.sym} -400 400 0 0 {name=l6 sig_type=std_logic lab=vss}
T {2 x 50 ohm termination to a decoupled centre tap} 0 -120 0 0 0.3 0.3 {}
C {res.sym} 0 0 0 0 {name=Rtp value="\{50*rs\}" footprint=1206 device=resistor m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l7 sig_type=std_logic lab=dqsp}
C {lab_pin.sym} 0 30 0 0 {name=l8 sig_type=std_logic lab=ct}
C {res.sym} 700 0 0 0 {name=Rtn value="\{50*rs\}" footprint=1206 device=resistor m=1}
C {lab_pin.sym} 700 -30 0 0 {name=l9 sig_type=std_logic lab=dqsn}
C {lab_pin.sym} 700 30 0 0 {name=l10 sig_type=std_logic lab=ct}
C {capa.sym} 1400 0 0 0 {name=Cct value="\{1p*cs\}" m=1 footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1400 -30 0 0 {name=l11 sig_type=std_logic lab=ct}
C {lab_pin.sym} 1400 30 0 0 {name=l12 sig_type=std_logic lab=vss}
T {no dc path to vddq} 1460 50 0 0 0.15 0.15 {}
T {input pair} 0 420 0 0 0.3 0.3 {}
C {asap7/nfet.sym} 0 540 0 0 {name=Npairp flavour=slvt nfin=4 nf=32 l=20n}
C {lab_pin.sym} 20 510 0 0 {name=l13 sig_type=std_logic lab=ln}
C {lab_pin.sym} -20 540 0 1 {name=l14 sig_type=std_logic lab=dqsp}
C {lab_pin.sym} 20 570 0 0 {name=l15 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 540 0 0 {name=l16 sig_type=std_logic lab=vss}
T {128 fins: 0.21 V gate-source at 0.35 V common mode leaves the tail 0.14 V} 60 590 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 700 540 0 0 {name=Npairn flavour=slvt nfin=4 nf=32 l=20n}
C {lab_pin.sym} 720 510 0 0 {name=l17 sig_type=std_logic lab=lp}
C {lab_pin.sym} 680 540 0 1 {name=l18 sig_type=std_logic lab=dqsn}
C {lab_pin.sym} 720 570 0 0 {name=l19 sig_type=std_logic lab=tail}
C {lab_pin.sym} 720 540 0 0 {name=l20 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 1400 540 0 0 {name=Ntail flavour=lvt nfin=4 nf=10 l=20n}
C {lab_pin.sym} 1420 510 0 0 {name=l21 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1380 540 0 1 {name=l22 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1420 570 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 540 0 0 {name=l24 sig_type=std_logic lab=vss}
T {10 I_u device, about 8 I_u at 0.14 V} 1460 590 0 0 0.15 0.15 {}
C {res.sym} 2100 540 0 0 {name=Rloadp value="\{1k*rs\}" footprint=1206 device=resistor m=1}
C {lab_pin.sym} 2100 510 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2100 570 0 0 {name=l26 sig_type=std_logic lab=lp}
T {0.4 V swing: gain to switch the second stage hard} 2160 590 0 0 0.15 0.15 {}
C {res.sym} 2800 540 0 0 {name=Rloadn value="\{1k*rs\}" footprint=1206 device=resistor m=1}
C {lab_pin.sym} 2800 510 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2800 570 0 0 {name=l28 sig_type=std_logic lab=ln}
T {second stage} 0 960 0 0 0.3 0.3 {}
C {asap7/nfet.sym} 0 1080 0 0 {name=Nsecp flavour=slvt nfin=4 nf=16 l=20n}
C {lab_pin.sym} 20 1050 0 0 {name=l29 sig_type=std_logic lab=mn}
C {lab_pin.sym} -20 1080 0 1 {name=l30 sig_type=std_logic lab=lp}
C {lab_pin.sym} 20 1110 0 0 {name=l31 sig_type=std_logic lab=stail}
C {lab_pin.sym} 20 1080 0 0 {name=l32 sig_type=std_logic lab=vss}
T {64 fins switch fully on the first stage's swing} 60 1130 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 700 1080 0 0 {name=Nsecn flavour=slvt nfin=4 nf=16 l=20n}
C {lab_pin.sym} 720 1050 0 0 {name=l33 sig_type=std_logic lab=mp}
C {lab_pin.sym} 680 1080 0 1 {name=l34 sig_type=std_logic lab=ln}
C {lab_pin.sym} 720 1110 0 0 {name=l35 sig_type=std_logic lab=stail}
C {lab_pin.sym} 720 1080 0 0 {name=l36 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 1400 1080 0 0 {name=Nstail flavour=lvt nfin=4 nf=6 l=20n}
C {lab_pin.sym} 1420 1050 0 0 {name=l37 sig_type=std_logic lab=stail}
C {lab_pin.sym} 1380 1080 0 1 {name=l38 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1420 1110 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 1080 0 0 {name=l40 sig_type=std_logic lab=vss}
T {6 I_u, saturated at 0.27 V: the first stage's common mode stops here} 1460 1130 0 0 0.15 0.15 {}
C {res.sym} 2100 1080 0 0 {name=Rsecp value="\{1k*rs\}" footprint=1206 device=resistor m=1}
C {lab_pin.sym} 2100 1050 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2100 1110 0 0 {name=l42 sig_type=std_logic lab=mp}
T {0.3 V swing} 2160 1130 0 0 0.15 0.15 {}
C {res.sym} 2800 1080 0 0 {name=Rsecn value="\{1k*rs\}" footprint=1206 device=resistor m=1}
C {lab_pin.sym} 2800 1050 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2800 1110 0 0 {name=l44 sig_type=std_logic lab=mn}
T {followers shift the cml level to the inverter threshold} 0 1500 0 0 0.3 0.3 {}
C {asap7/nfet.sym} 0 1620 0 0 {name=Nfolp flavour=slvt nfin=4 nf=4 l=20n}
C {lab_pin.sym} 20 1590 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1620 0 1 {name=l46 sig_type=std_logic lab=mp}
C {lab_pin.sym} 20 1650 0 0 {name=l47 sig_type=std_logic lab=fp}
C {lab_pin.sym} 20 1620 0 0 {name=l48 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 700 1620 0 0 {name=Nfoln flavour=slvt nfin=4 nf=4 l=20n}
C {lab_pin.sym} 720 1590 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 1620 0 1 {name=l50 sig_type=std_logic lab=mn}
C {lab_pin.sym} 720 1650 0 0 {name=l51 sig_type=std_logic lab=fn}
C {lab_pin.sym} 720 1620 0 0 {name=l52 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 1400 1620 0 0 {name=Nftp flavour=lvt nfin=4 nf=2 l=20n}
C {lab_pin.sym} 1420 1590 0 0 {name=l53 sig_type=std_logic lab=fp}
C {lab_pin.sym} 1380 1620 0 1 {name=l54 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1420 1650 0 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 1620 0 0 {name=l56 sig_type=std_logic lab=vss}
T {2 I_u each} 1460 1670 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2100 1620 0 0 {name=Nftn flavour=lvt nfin=4 nf=2 l=20n}
C {lab_pin.sym} 2120 1590 0 0 {name=l57 sig_type=std_logic lab=fn}
C {lab_pin.sym} 2080 1620 0 1 {name=l58 sig_type=std_logic lab=nb}
C {lab_pin.sym} 2120 1650 0 0 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 1620 0 0 {name=l60 sig_type=std_logic lab=vss}
T {enable from nb} 0 2040 0 0 0.3 0.3 {}
C {asap7/nfet.sym} 0 2160 0 0 {name=Nenbn flavour=lvt nfin=2 nf=1 l=20n}
C {lab_pin.sym} 20 2130 0 0 {name=l61 sig_type=std_logic lab=enb}
C {lab_pin.sym} -20 2160 0 1 {name=l62 sig_type=std_logic lab=nb}
C {lab_pin.sym} 20 2190 0 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2160 0 0 {name=l64 sig_type=std_logic lab=vss}
T {trips low in nb: enb is high only with nb at 0} 60 2210 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 700 2160 0 0 {name=Nenbp flavour=lvt nfin=1 nf=1 l=20n}
C {lab_pin.sym} 720 2130 0 0 {name=l65 sig_type=std_logic lab=enb}
C {lab_pin.sym} 680 2160 0 1 {name=l66 sig_type=std_logic lab=nb}
C {lab_pin.sym} 720 2190 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 2160 0 0 {name=l68 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 1400 2160 0 0 {name=Nenn flavour=lvt nfin=1 nf=1 l=20n}
C {lab_pin.sym} 1420 2130 0 0 {name=l69 sig_type=std_logic lab=en}
C {lab_pin.sym} 1380 2160 0 1 {name=l70 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1420 2190 0 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 2160 0 0 {name=l72 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 2100 2160 0 0 {name=Nenp flavour=lvt nfin=1 nf=1 l=20n}
C {lab_pin.sym} 2120 2130 0 0 {name=l73 sig_type=std_logic lab=en}
C {lab_pin.sym} 2080 2160 0 1 {name=l74 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2120 2190 0 0 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 2160 0 0 {name=l76 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 2800 2160 0 0 {name=Npup flavour=lvt nfin=1 nf=1 l=20n}
C {lab_pin.sym} 2820 2130 0 0 {name=l77 sig_type=std_logic lab=fp}
C {lab_pin.sym} 2780 2160 0 1 {name=l78 sig_type=std_logic lab=en}
C {lab_pin.sym} 2820 2190 0 0 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2820 2160 0 0 {name=l80 sig_type=std_logic lab=vdd}
T {off: both followers' sources at vdd, so no device conducts} 2860 2210 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 3500 2160 0 0 {name=Npun flavour=lvt nfin=1 nf=1 l=20n}
C {lab_pin.sym} 3520 2130 0 0 {name=l81 sig_type=std_logic lab=fn}
C {lab_pin.sym} 3480 2160 0 1 {name=l82 sig_type=std_logic lab=en}
C {lab_pin.sym} 3520 2190 0 0 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3520 2160 0 0 {name=l84 sig_type=std_logic lab=vdd}
T {two matched chains} 0 2580 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 0 2700 0 0 {name=Nbnp flavour=lvt nfin=3 nf=1 l=20n}
C {lab_pin.sym} 20 2670 0 0 {name=l85 sig_type=std_logic lab=bn}
C {lab_pin.sym} -20 2700 0 1 {name=l86 sig_type=std_logic lab=fp}
C {lab_pin.sym} 20 2730 0 0 {name=l87 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 2700 0 0 {name=l88 sig_type=std_logic lab=vdd}
T {slvt nmos as the followers: level shift and threshold track} 60 2750 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 700 2700 0 0 {name=Nbnn flavour=slvt nfin=4 nf=1 l=20n}
C {lab_pin.sym} 720 2670 0 0 {name=l89 sig_type=std_logic lab=bn}
C {lab_pin.sym} 680 2700 0 1 {name=l90 sig_type=std_logic lab=fp}
C {lab_pin.sym} 720 2730 0 0 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 2700 0 0 {name=l92 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 1400 2700 0 0 {name=Nbpp flavour=lvt nfin=3 nf=1 l=20n}
C {lab_pin.sym} 1420 2670 0 0 {name=l93 sig_type=std_logic lab=bp}
C {lab_pin.sym} 1380 2700 0 1 {name=l94 sig_type=std_logic lab=fn}
C {lab_pin.sym} 1420 2730 0 0 {name=l95 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 2700 0 0 {name=l96 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 2100 2700 0 0 {name=Nbpn flavour=slvt nfin=4 nf=1 l=20n}
C {lab_pin.sym} 2120 2670 0 0 {name=l97 sig_type=std_logic lab=bp}
C {lab_pin.sym} 2080 2700 0 1 {name=l98 sig_type=std_logic lab=fn}
C {lab_pin.sym} 2120 2730 0 0 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 2700 0 0 {name=l100 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 2800 2700 0 0 {name=Nhp flavour=lvt nfin=2 nf=1 l=20n}
C {lab_pin.sym} 2820 2670 0 0 {name=l101 sig_type=std_logic lab=hp}
C {lab_pin.sym} 2780 2700 0 1 {name=l102 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2820 2730 0 0 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2820 2700 0 0 {name=l104 sig_type=std_logic lab=vdd}
T {weak cross-coupling averages the chains' thresholds, opened when off} 2860 2750 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 3500 2700 0 0 {name=Nxpp flavour=lvt nfin=2 nf=1 l=20n}
C {lab_pin.sym} 3520 2670 0 0 {name=l105 sig_type=std_logic lab=bp}
C {lab_pin.sym} 3480 2700 0 1 {name=l106 sig_type=std_logic lab=bn}
C {lab_pin.sym} 3520 2730 0 0 {name=l107 sig_type=std_logic lab=hp}
C {lab_pin.sym} 3520 2700 0 0 {name=l108 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 0 2940 0 0 {name=Nxpn flavour=lvt nfin=2 nf=1 l=20n}
C {lab_pin.sym} 20 2910 0 0 {name=l109 sig_type=std_logic lab=bp}
C {lab_pin.sym} -20 2940 0 1 {name=l110 sig_type=std_logic lab=bn}
C {lab_pin.sym} 20 2970 0 0 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2940 0 0 {name=l112 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 700 2940 0 0 {name=Nhn flavour=lvt nfin=2 nf=1 l=20n}
C {lab_pin.sym} 720 2910 0 0 {name=l113 sig_type=std_logic lab=hn}
C {lab_pin.sym} 680 2940 0 1 {name=l114 sig_type=std_logic lab=enb}
C {lab_pin.sym} 720 2970 0 0 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 2940 0 0 {name=l116 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 1400 2940 0 0 {name=Nxnp flavour=lvt nfin=2 nf=1 l=20n}
C {lab_pin.sym} 1420 2910 0 0 {name=l117 sig_type=std_logic lab=bn}
C {lab_pin.sym} 1380 2940 0 1 {name=l118 sig_type=std_logic lab=bp}
C {lab_pin.sym} 1420 2970 0 0 {name=l119 sig_type=std_logic lab=hn}
C {lab_pin.sym} 1420 2940 0 0 {name=l120 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 2100 2940 0 0 {name=Nxnn flavour=lvt nfin=2 nf=1 l=20n}
C {lab_pin.sym} 2120 2910 0 0 {name=l121 sig_type=std_logic lab=bn}
C {lab_pin.sym} 2080 2940 0 1 {name=l122 sig_type=std_logic lab=bp}
C {lab_pin.sym} 2120 2970 0 0 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 2940 0 0 {name=l124 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 2800 2940 0 0 {name=Noutp flavour=lvt nfin=4 nf=1 l=20n}
C {lab_pin.sym} 2820 2910 0 0 {name=l125 sig_type=std_logic lab=out}
C {lab_pin.sym} 2780 2940 0 1 {name=l126 sig_type=std_logic lab=bn}
C {lab_pin.sym} 2820 2970 0 0 {name=l127 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2820 2940 0 0 {name=l128 sig_type=std_logic lab=vdd}
T {drives dly_line's 2-fin input} 2860 2990 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 3500 2940 0 0 {name=Noutn flavour=lvt nfin=4 nf=1 l=20n}
C {lab_pin.sym} 3520 2910 0 0 {name=l129 sig_type=std_logic lab=out}
C {lab_pin.sym} 3480 2940 0 1 {name=l130 sig_type=std_logic lab=bn}
C {lab_pin.sym} 3520 2970 0 0 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3520 2940 0 0 {name=l132 sig_type=std_logic lab=vss}
T {p:n 4:4 centres the duty from ss 0 C to ff 110 C} 3560 2990 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 0 3180 0 0 {name=Ncnp flavour=lvt nfin=4 nf=1 l=20n}
C {lab_pin.sym} 20 3150 0 0 {name=l133 sig_type=std_logic lab=cn}
C {lab_pin.sym} -20 3180 0 1 {name=l134 sig_type=std_logic lab=bp}
C {lab_pin.sym} 20 3210 0 0 {name=l135 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 3180 0 0 {name=l136 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 700 3180 0 0 {name=Ncnn flavour=lvt nfin=4 nf=1 l=20n}
C {lab_pin.sym} 720 3150 0 0 {name=l137 sig_type=std_logic lab=cn}
C {lab_pin.sym} 680 3180 0 1 {name=l138 sig_type=std_logic lab=bp}
C {lab_pin.sym} 720 3210 0 0 {name=l139 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 3180 0 0 {name=l140 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 1400 3180 0 0 {name=Nyop flavour=lvt nfin=1 nf=1 l=20n}
C {lab_pin.sym} 1420 3150 0 0 {name=l141 sig_type=std_logic lab=out}
C {lab_pin.sym} 1380 3180 0 1 {name=l142 sig_type=std_logic lab=cn}
C {lab_pin.sym} 1420 3210 0 0 {name=l143 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 3180 0 0 {name=l144 sig_type=std_logic lab=vdd}
T {output pair cross-coupled as well} 1460 3230 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2100 3180 0 0 {name=Nyon flavour=lvt nfin=1 nf=1 l=20n}
C {lab_pin.sym} 2120 3150 0 0 {name=l145 sig_type=std_logic lab=out}
C {lab_pin.sym} 2080 3180 0 1 {name=l146 sig_type=std_logic lab=cn}
C {lab_pin.sym} 2120 3210 0 0 {name=l147 sig_type=std_logic lab=fo}
C {lab_pin.sym} 2120 3180 0 0 {name=l148 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 2800 3180 0 0 {name=Nfo flavour=lvt nfin=1 nf=1 l=20n}
C {lab_pin.sym} 2820 3150 0 0 {name=l149 sig_type=std_logic lab=fo}
C {lab_pin.sym} 2780 3180 0 1 {name=l150 sig_type=std_logic lab=en}
C {lab_pin.sym} 2820 3210 0 0 {name=l151 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2820 3180 0 0 {name=l152 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 3500 3180 0 0 {name=Nycp flavour=lvt nfin=1 nf=1 l=20n}
C {lab_pin.sym} 3520 3150 0 0 {name=l153 sig_type=std_logic lab=cn}
C {lab_pin.sym} 3480 3180 0 1 {name=l154 sig_type=std_logic lab=out}
C {lab_pin.sym} 3520 3210 0 0 {name=l155 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3520 3180 0 0 {name=l156 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 0 3420 0 0 {name=Nycn flavour=lvt nfin=1 nf=1 l=20n}
C {lab_pin.sym} 20 3390 0 0 {name=l157 sig_type=std_logic lab=cn}
C {lab_pin.sym} -20 3420 0 1 {name=l158 sig_type=std_logic lab=out}
C {lab_pin.sym} 20 3450 0 0 {name=l159 sig_type=std_logic lab=fc}
C {lab_pin.sym} 20 3420 0 0 {name=l160 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 700 3420 0 0 {name=Nfc flavour=lvt nfin=1 nf=1 l=20n}
C {lab_pin.sym} 720 3390 0 0 {name=l161 sig_type=std_logic lab=fc}
C {lab_pin.sym} 680 3420 0 1 {name=l162 sig_type=std_logic lab=en}
C {lab_pin.sym} 720 3450 0 0 {name=l163 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 3420 0 0 {name=l164 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 1400 3420 0 0 {name=Ndmp flavour=lvt nfin=2 nf=1 l=20n}
C {lab_pin.sym} 1420 3390 0 0 {name=l165 sig_type=std_logic lab=dm}
C {lab_pin.sym} 1380 3420 0 1 {name=l166 sig_type=std_logic lab=cn}
C {lab_pin.sym} 1420 3450 0 0 {name=l167 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 3420 0 0 {name=l168 sig_type=std_logic lab=vdd}
T {twin of dly_line's input} 1460 3470 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2100 3420 0 0 {name=Ndmn flavour=lvt nfin=2 nf=1 l=20n}
C {lab_pin.sym} 2120 3390 0 0 {name=l169 sig_type=std_logic lab=dm}
C {lab_pin.sym} 2080 3420 0 1 {name=l170 sig_type=std_logic lab=cn}
C {lab_pin.sym} 2120 3450 0 0 {name=l171 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 3420 0 0 {name=l172 sig_type=std_logic lab=vss}
