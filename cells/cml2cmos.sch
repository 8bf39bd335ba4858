v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {opin.sym} -400 80 0 0 {name=p3 lab=out}
C {iopin.sym} -400 120 0 0 {name=p4 lab=nb}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vss}
C {asap7/nfet.sym} 0 0 0 0 {name=N1 flavour=slvt nfin=4 nf=4 l=20n}
C {lab_pin.sym} 20 -30 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l8 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 30 0 0 {name=l9 sig_type=std_logic lab=a1}
C {lab_pin.sym} 20 0 0 0 {name=l10 sig_type=std_logic lab=vss}
T {followers shift the cml level to mid-rail} 110 -10 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 100 0 0 {name=N2 flavour=slvt nfin=4 nf=4 l=20n}
C {lab_pin.sym} 20 70 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 100 0 0 {name=l12 sig_type=std_logic lab=inn}
C {lab_pin.sym} 20 130 0 0 {name=l13 sig_type=std_logic lab=b1}
C {lab_pin.sym} 20 100 0 0 {name=l14 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 0 200 0 0 {name=N3 flavour=lvt nfin=4 nf=2 l=20n}
C {lab_pin.sym} 20 170 0 0 {name=l15 sig_type=std_logic lab=a1}
C {lab_pin.sym} -20 200 0 0 {name=l16 sig_type=std_logic lab=nb}
C {lab_pin.sym} 20 230 0 0 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l18 sig_type=std_logic lab=vss}
T {2 I_u each} 110 190 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 300 0 0 {name=N4 flavour=lvt nfin=4 nf=2 l=20n}
C {lab_pin.sym} 20 270 0 0 {name=l19 sig_type=std_logic lab=b1}
C {lab_pin.sym} -20 300 0 0 {name=l20 sig_type=std_logic lab=nb}
C {lab_pin.sym} 20 330 0 0 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=l22 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 0 400 0 0 {name=N5 flavour=lvt nfin=3 nf=1 l=20n}
C {lab_pin.sym} 20 370 0 0 {name=l23 sig_type=std_logic lab=a2}
C {lab_pin.sym} -20 400 0 0 {name=l24 sig_type=std_logic lab=a1}
C {lab_pin.sym} 20 430 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 400 0 0 {name=l26 sig_type=std_logic lab=vdd}
T {two matched chains, one per input} 110 390 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 500 0 0 {name=N6 flavour=slvt nfin=4 nf=1 l=20n}
C {lab_pin.sym} 20 470 0 0 {name=l27 sig_type=std_logic lab=a2}
C {lab_pin.sym} -20 500 0 0 {name=l28 sig_type=std_logic lab=a1}
C {lab_pin.sym} 20 530 0 0 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 500 0 0 {name=l30 sig_type=std_logic lab=vss}
T {slvt as the followers, so the level shift and the threshold track} 110 490 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 600 0 0 {name=N7 flavour=lvt nfin=3 nf=1 l=20n}
C {lab_pin.sym} 20 570 0 0 {name=l31 sig_type=std_logic lab=b2}
C {lab_pin.sym} -20 600 0 0 {name=l32 sig_type=std_logic lab=b1}
C {lab_pin.sym} 20 630 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 600 0 0 {name=l34 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 0 700 0 0 {name=N8 flavour=slvt nfin=4 nf=1 l=20n}
C {lab_pin.sym} 20 670 0 0 {name=l35 sig_type=std_logic lab=b2}
C {lab_pin.sym} -20 700 0 0 {name=l36 sig_type=std_logic lab=b1}
C {lab_pin.sym} 20 730 0 0 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 700 0 0 {name=l38 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 0 800 0 0 {name=N9 flavour=lvt nfin=1 nf=1 l=20n}
C {lab_pin.sym} 20 770 0 0 {name=l39 sig_type=std_logic lab=b2}
C {lab_pin.sym} -20 800 0 0 {name=l40 sig_type=std_logic lab=a2}
C {lab_pin.sym} 20 830 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 800 0 0 {name=l42 sig_type=std_logic lab=vdd}
T {weak cross-coupling averages the two chains: threshold offsets cancel in the duty cycle} 110 790 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 900 0 0 {name=N10 flavour=lvt nfin=1 nf=1 l=20n}
C {lab_pin.sym} 20 870 0 0 {name=l43 sig_type=std_logic lab=b2}
C {lab_pin.sym} -20 900 0 0 {name=l44 sig_type=std_logic lab=a2}
C {lab_pin.sym} 20 930 0 0 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 900 0 0 {name=l46 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 0 1000 0 0 {name=N11 flavour=lvt nfin=1 nf=1 l=20n}
C {lab_pin.sym} 20 970 0 0 {name=l47 sig_type=std_logic lab=a2}
C {lab_pin.sym} -20 1000 0 0 {name=l48 sig_type=std_logic lab=b2}
C {lab_pin.sym} 20 1030 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1000 0 0 {name=l50 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 0 1100 0 0 {name=N12 flavour=lvt nfin=1 nf=1 l=20n}
C {lab_pin.sym} 20 1070 0 0 {name=l51 sig_type=std_logic lab=a2}
C {lab_pin.sym} -20 1100 0 0 {name=l52 sig_type=std_logic lab=b2}
C {lab_pin.sym} 20 1130 0 0 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1100 0 0 {name=l54 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 0 1200 0 0 {name=N13 flavour=lvt nfin=4 nf=1 l=20n}
C {lab_pin.sym} 20 1170 0 0 {name=l55 sig_type=std_logic lab=out}
C {lab_pin.sym} -20 1200 0 0 {name=l56 sig_type=std_logic lab=a2}
C {lab_pin.sym} 20 1230 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1200 0 0 {name=l58 sig_type=std_logic lab=vdd}
T {drives the driver input buffer} 110 1190 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 1300 0 0 {name=N14 flavour=lvt nfin=3 nf=1 l=20n}
C {lab_pin.sym} 20 1270 0 0 {name=l59 sig_type=std_logic lab=out}
C {lab_pin.sym} -20 1300 0 0 {name=l60 sig_type=std_logic lab=a2}
C {lab_pin.sym} 20 1330 0 0 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1300 0 0 {name=l62 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 0 1400 0 0 {name=N15 flavour=lvt nfin=4 nf=1 l=20n}
C {lab_pin.sym} 20 1370 0 0 {name=l63 sig_type=std_logic lab=b3}
C {lab_pin.sym} -20 1400 0 0 {name=l64 sig_type=std_logic lab=b2}
C {lab_pin.sym} 20 1430 0 0 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1400 0 0 {name=l66 sig_type=std_logic lab=vdd}
T {twin of the output stage} 110 1390 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 1500 0 0 {name=N16 flavour=lvt nfin=3 nf=1 l=20n}
C {lab_pin.sym} 20 1470 0 0 {name=l67 sig_type=std_logic lab=b3}
C {lab_pin.sym} -20 1500 0 0 {name=l68 sig_type=std_logic lab=b2}
C {lab_pin.sym} 20 1530 0 0 {name=l69 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1500 0 0 {name=l70 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 0 1600 0 0 {name=N17 flavour=lvt nfin=1 nf=1 l=20n}
C {lab_pin.sym} 20 1570 0 0 {name=l71 sig_type=std_logic lab=b3}
C {lab_pin.sym} -20 1600 0 0 {name=l72 sig_type=std_logic lab=out}
C {lab_pin.sym} 20 1630 0 0 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1600 0 0 {name=l74 sig_type=std_logic lab=vdd}
T {output pair cross-coupled as well} 110 1590 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 1700 0 0 {name=N18 flavour=lvt nfin=1 nf=1 l=20n}
C {lab_pin.sym} 20 1670 0 0 {name=l75 sig_type=std_logic lab=b3}
C {lab_pin.sym} -20 1700 0 0 {name=l76 sig_type=std_logic lab=out}
C {lab_pin.sym} 20 1730 0 0 {name=l77 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1700 0 0 {name=l78 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 0 1800 0 0 {name=N19 flavour=lvt nfin=1 nf=1 l=20n}
C {lab_pin.sym} 20 1770 0 0 {name=l79 sig_type=std_logic lab=out}
C {lab_pin.sym} -20 1800 0 0 {name=l80 sig_type=std_logic lab=b3}
C {lab_pin.sym} 20 1830 0 0 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1800 0 0 {name=l82 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 0 1900 0 0 {name=N20 flavour=lvt nfin=1 nf=1 l=20n}
C {lab_pin.sym} 20 1870 0 0 {name=l83 sig_type=std_logic lab=out}
C {lab_pin.sym} -20 1900 0 0 {name=l84 sig_type=std_logic lab=b3}
C {lab_pin.sym} 20 1930 0 0 {name=l85 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1900 0 0 {name=l86 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 0 2000 0 0 {name=N21 flavour=lvt nfin=3 nf=2 l=20n}
C {lab_pin.sym} 20 1970 0 0 {name=l87 sig_type=std_logic lab=bd}
C {lab_pin.sym} -20 2000 0 0 {name=l88 sig_type=std_logic lab=b3}
C {lab_pin.sym} 20 2030 0 0 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 2000 0 0 {name=l90 sig_type=std_logic lab=vdd}
T {dummy of the driver input inverter} 110 1990 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 2100 0 0 {name=N22 flavour=lvt nfin=4 nf=1 l=20n}
C {lab_pin.sym} 20 2070 0 0 {name=l91 sig_type=std_logic lab=bd}
C {lab_pin.sym} -20 2100 0 0 {name=l92 sig_type=std_logic lab=b3}
C {lab_pin.sym} 20 2130 0 0 {name=l93 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2100 0 0 {name=l94 sig_type=std_logic lab=vss}
