v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=d1p}
C {ipin.sym} -400 40 0 0 {name=p2 lab=d1n}
C {ipin.sym} -400 80 0 0 {name=p3 lab=d2p}
C {ipin.sym} -400 120 0 0 {name=p4 lab=d2n}
C {ipin.sym} -400 160 0 0 {name=p5 lab=s1}
C {ipin.sym} -400 200 0 0 {name=p6 lab=s2}
C {ipin.sym} -400 240 0 0 {name=p7 lab=h}
C {opin.sym} -400 280 0 0 {name=p8 lab=qp}
C {opin.sym} -400 320 0 0 {name=p9 lab=qn}
C {ipin.sym} -400 360 0 0 {name=p10 lab=nb}
C {iopin.sym} -400 400 0 0 {name=p11 lab=vdd}
C {iopin.sym} -400 440 0 0 {name=p12 lab=vss}
C {asap7/nfet.sym} 0 0 0 0 {name=N1 flavour=lvt nfin=4 nf=6 l=20n}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=t}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=nb}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {tail 6 I_u, 0.3 V on 1k} 45 35 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 220 0 0 0 {name=N2 flavour=slvt nfin=4 nf=24 l=20n}
C {lab_pin.sym} 240 -30 0 0 {name=l5 lab=x1}
C {lab_pin.sym} 200 0 0 0 {name=l6 lab=s1}
C {lab_pin.sym} 240 30 0 0 {name=l7 lab=t}
C {lab_pin.sym} 240 0 0 0 {name=l8 lab=vss}
T {select 1: slvt and 4 fingers a unit, so the tail stays saturated at ss 110 C} 265 35 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 440 0 0 0 {name=N3 flavour=slvt nfin=4 nf=24 l=20n}
C {lab_pin.sym} 460 -30 0 0 {name=l9 lab=x2}
C {lab_pin.sym} 420 0 0 0 {name=l10 lab=s2}
C {lab_pin.sym} 460 30 0 0 {name=l11 lab=t}
C {lab_pin.sym} 460 0 0 0 {name=l12 lab=vss}
T {select 2} 485 35 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 660 0 0 0 {name=N4 flavour=slvt nfin=4 nf=24 l=20n}
C {lab_pin.sym} 680 -30 0 0 {name=l13 lab=xh}
C {lab_pin.sym} 640 0 0 0 {name=l14 lab=h}
C {lab_pin.sym} 680 30 0 0 {name=l15 lab=t}
C {lab_pin.sym} 680 0 0 0 {name=l16 lab=vss}
T {hold} 705 35 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 880 0 0 0 {name=N5 flavour=slvt nfin=4 nf=18 l=20n}
C {lab_pin.sym} 900 -30 0 0 {name=l17 lab=qn}
C {lab_pin.sym} 860 0 0 0 {name=l18 lab=d1p}
C {lab_pin.sym} 900 30 0 0 {name=l19 lab=x1}
C {lab_pin.sym} 900 0 0 0 {name=l20 lab=vss}
T {input pair 1: 3 fingers a unit, as the replica in bias} 925 35 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 180 0 0 {name=N6 flavour=slvt nfin=4 nf=18 l=20n}
C {lab_pin.sym} 20 150 0 0 {name=l21 lab=qp}
C {lab_pin.sym} -20 180 0 0 {name=l22 lab=d1n}
C {lab_pin.sym} 20 210 0 0 {name=l23 lab=x1}
C {lab_pin.sym} 20 180 0 0 {name=l24 lab=vss}
C {asap7/nfet.sym} 220 180 0 0 {name=N7 flavour=slvt nfin=4 nf=18 l=20n}
C {lab_pin.sym} 240 150 0 0 {name=l25 lab=qn}
C {lab_pin.sym} 200 180 0 0 {name=l26 lab=d2p}
C {lab_pin.sym} 240 210 0 0 {name=l27 lab=x2}
C {lab_pin.sym} 240 180 0 0 {name=l28 lab=vss}
T {input pair 2} 265 215 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 440 180 0 0 {name=N8 flavour=slvt nfin=4 nf=18 l=20n}
C {lab_pin.sym} 460 150 0 0 {name=l29 lab=qp}
C {lab_pin.sym} 420 180 0 0 {name=l30 lab=d2n}
C {lab_pin.sym} 460 210 0 0 {name=l31 lab=x2}
C {lab_pin.sym} 460 180 0 0 {name=l32 lab=vss}
C {asap7/nfet.sym} 660 180 0 0 {name=N9 flavour=slvt nfin=4 nf=18 l=20n}
C {lab_pin.sym} 680 150 0 0 {name=l33 lab=qn}
C {lab_pin.sym} 640 180 0 0 {name=l34 lab=qp}
C {lab_pin.sym} 680 210 0 0 {name=l35 lab=xh}
C {lab_pin.sym} 680 180 0 0 {name=l36 lab=vss}
T {storage pair, as the input pairs so the tail node holds in hold} 705 215 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 880 180 0 0 {name=N10 flavour=slvt nfin=4 nf=18 l=20n}
C {lab_pin.sym} 900 150 0 0 {name=l37 lab=qp}
C {lab_pin.sym} 860 180 0 0 {name=l38 lab=qn}
C {lab_pin.sym} 900 210 0 0 {name=l39 lab=xh}
C {lab_pin.sym} 900 180 0 0 {name=l40 lab=vss}
C {res.sym} 0 360 0 0 {name=R1 value="\{1000*rs\}" m=1}
C {lab_pin.sym} 0 330 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 0 390 0 0 {name=l42 lab=qp}
T {load} 45 395 0 0 0.2 0.2 {}
C {res.sym} 220 360 0 0 {name=R2 value="\{1000*rs\}" m=1}
C {lab_pin.sym} 220 330 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 220 390 0 0 {name=l44 lab=qn}
T {load} 265 395 0 0 0.2 0.2 {}
