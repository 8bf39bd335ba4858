v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {opin.sym} -400 80 0 0 {name=p3 lab=outp}
C {opin.sym} -400 120 0 0 {name=p4 lab=outn}
C {ipin.sym} -400 160 0 0 {name=p5 lab=nb}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vss}
C {asap7/nfet.sym} 0 0 0 0 {name=N1 flavour=lvt nfin=4 nf=12 l=20n}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=t}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=nb}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {tail 12 I_u for 8 ps edges} 45 35 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 220 0 0 0 {name=N2 flavour=slvt nfin=4 nf=24 l=20n}
C {lab_pin.sym} 240 -30 0 0 {name=l5 lab=outn}
C {lab_pin.sym} 200 0 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 240 30 0 0 {name=l7 lab=t}
C {lab_pin.sym} 240 0 0 0 {name=l8 lab=vss}
T {input pair: 2 fingers a unit keeps the tail node near 0.33 V at ss 110 C} 265 35 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 440 0 0 0 {name=N3 flavour=slvt nfin=4 nf=24 l=20n}
C {lab_pin.sym} 460 -30 0 0 {name=l9 lab=outp}
C {lab_pin.sym} 420 0 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 460 30 0 0 {name=l11 lab=t}
C {lab_pin.sym} 460 0 0 0 {name=l12 lab=vss}
C {res.sym} 0 180 0 0 {name=R1 value="\{500*rs\}" m=1}
C {lab_pin.sym} 0 150 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 0 210 0 0 {name=l14 lab=outp}
T {load} 45 215 0 0 0.2 0.2 {}
C {res.sym} 220 180 0 0 {name=R2 value="\{500*rs\}" m=1}
C {lab_pin.sym} 220 150 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 220 210 0 0 {name=l16 lab=outn}
T {load} 265 215 0 0 0.2 0.2 {}
