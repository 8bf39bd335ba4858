v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=dp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=dn}
C {ipin.sym} -400 80 0 0 {name=p3 lab=ckp}
C {ipin.sym} -400 120 0 0 {name=p4 lab=ckn}
C {opin.sym} -400 160 0 0 {name=p5 lab=qp}
C {opin.sym} -400 200 0 0 {name=p6 lab=qn}
C {iopin.sym} -400 240 0 0 {name=p7 lab=nb}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 320 0 0 {name=p9 lab=vss}
C {res.sym} 0 0 0 0 {name=R1 value="\{1000*rs\}" m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 30 0 0 {name=l11 sig_type=std_logic lab=qp}
T {0.3 V swing at 6 I_u} 40 -10 0 0 0.2 0.2 {}
C {res.sym} 0 100 0 0 {name=R2 value="\{1000*rs\}" m=1}
C {lab_pin.sym} 0 70 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 130 0 0 {name=l13 sig_type=std_logic lab=qn}
C {res.sym} 0 200 0 0 {name=R3 value="\{900*rs\}" m=1}
C {lab_pin.sym} 0 170 0 0 {name=l14 sig_type=std_logic lab=dp}
C {lab_pin.sym} 0 230 0 0 {name=l15 sig_type=std_logic lab=dpi}
T {hold: delays the data, not the clock} 40 190 0 0 0.2 0.2 {}
C {res.sym} 0 300 0 0 {name=R4 value="\{900*rs\}" m=1}
C {lab_pin.sym} 0 270 0 0 {name=l16 sig_type=std_logic lab=dn}
C {lab_pin.sym} 0 330 0 0 {name=l17 sig_type=std_logic lab=dni}
C {asap7/nfet.sym} 0 400 0 0 {name=N1 flavour=slvt nfin=4 nf=18 l=20n}
C {lab_pin.sym} 20 370 0 0 {name=l18 sig_type=std_logic lab=qn}
C {lab_pin.sym} -20 400 0 0 {name=l19 sig_type=std_logic lab=dpi}
C {lab_pin.sym} 20 430 0 0 {name=l20 sig_type=std_logic lab=sa}
C {lab_pin.sym} 20 400 0 0 {name=l21 sig_type=std_logic lab=vss}
T {input pair, slvt and wide: it sits on the clock pair} 110 390 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 500 0 0 {name=N2 flavour=slvt nfin=4 nf=18 l=20n}
C {lab_pin.sym} 20 470 0 0 {name=l22 sig_type=std_logic lab=qp}
C {lab_pin.sym} -20 500 0 0 {name=l23 sig_type=std_logic lab=dni}
C {lab_pin.sym} 20 530 0 0 {name=l24 sig_type=std_logic lab=sa}
C {lab_pin.sym} 20 500 0 0 {name=l25 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 0 600 0 0 {name=N3 flavour=slvt nfin=4 nf=18 l=20n}
C {lab_pin.sym} 20 570 0 0 {name=l26 sig_type=std_logic lab=qn}
C {lab_pin.sym} -20 600 0 0 {name=l27 sig_type=std_logic lab=qp}
C {lab_pin.sym} 20 630 0 0 {name=l28 sig_type=std_logic lab=sb}
C {lab_pin.sym} 20 600 0 0 {name=l29 sig_type=std_logic lab=vss}
T {hold pair as the input pair: loop gain about 5} 110 590 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 700 0 0 {name=N4 flavour=slvt nfin=4 nf=18 l=20n}
C {lab_pin.sym} 20 670 0 0 {name=l30 sig_type=std_logic lab=qp}
C {lab_pin.sym} -20 700 0 0 {name=l31 sig_type=std_logic lab=qn}
C {lab_pin.sym} 20 730 0 0 {name=l32 sig_type=std_logic lab=sb}
C {lab_pin.sym} 20 700 0 0 {name=l33 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 0 800 0 0 {name=N5 flavour=slvt nfin=4 nf=24 l=20n}
C {lab_pin.sym} 20 770 0 0 {name=l34 sig_type=std_logic lab=sa}
C {lab_pin.sym} -20 800 0 0 {name=l35 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 20 830 0 0 {name=l36 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 800 0 0 {name=l37 sig_type=std_logic lab=vss}
T {slvt clock pair, 4 fingers a unit: the tail node sits near 0.3 V, so the off side is below threshold} 110 790 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 900 0 0 {name=N6 flavour=slvt nfin=4 nf=24 l=20n}
C {lab_pin.sym} 20 870 0 0 {name=l38 sig_type=std_logic lab=sb}
C {lab_pin.sym} -20 900 0 0 {name=l39 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 20 930 0 0 {name=l40 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 900 0 0 {name=l41 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 0 1000 0 0 {name=N7 flavour=lvt nfin=4 nf=6 l=20n}
C {lab_pin.sym} 20 970 0 0 {name=l42 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 1000 0 0 {name=l43 sig_type=std_logic lab=nb}
C {lab_pin.sym} 20 1030 0 0 {name=l44 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1000 0 0 {name=l45 sig_type=std_logic lab=vss}
T {tail 6 I_u, saturated at ss 110 C} 110 990 0 0 0.2 0.2 {}
