v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=ap}
C {ipin.sym} -400 40 0 0 {name=p2 lab=an}
C {ipin.sym} -400 80 0 0 {name=p3 lab=bp}
C {ipin.sym} -400 120 0 0 {name=p4 lab=bn}
C {opin.sym} -400 160 0 0 {name=p5 lab=yp}
C {opin.sym} -400 200 0 0 {name=p6 lab=yn}
C {ipin.sym} -400 240 0 0 {name=p7 lab=nb}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 320 0 0 {name=p9 lab=vss}
C {asap7/nfet.sym} 0 0 0 0 {name=N1 flavour=lvt nfin=4 nf=4 l=20n}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=t}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=nb}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {tail 4 I_u} 45 35 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 220 0 0 0 {name=N2 flavour=slvt nfin=4 nf=16 l=20n}
C {lab_pin.sym} 240 -30 0 0 {name=l5 lab=x}
C {lab_pin.sym} 200 0 0 0 {name=l6 lab=bp}
C {lab_pin.sym} 240 30 0 0 {name=l7 lab=t}
C {lab_pin.sym} 240 0 0 0 {name=l8 lab=vss}
T {slow input below, slvt at 4 fingers a unit for tail headroom} 265 35 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 440 0 0 0 {name=N3 flavour=slvt nfin=4 nf=16 l=20n}
C {lab_pin.sym} 460 -30 0 0 {name=l9 lab=yp}
C {lab_pin.sym} 420 0 0 0 {name=l10 lab=bn}
C {lab_pin.sym} 460 30 0 0 {name=l11 lab=t}
C {lab_pin.sym} 460 0 0 0 {name=l12 lab=vss}
C {asap7/nfet.sym} 660 0 0 0 {name=N4 flavour=slvt nfin=4 nf=12 l=20n}
C {lab_pin.sym} 680 -30 0 0 {name=l13 lab=yn}
C {lab_pin.sym} 640 0 0 0 {name=l14 lab=ap}
C {lab_pin.sym} 680 30 0 0 {name=l15 lab=x}
C {lab_pin.sym} 680 0 0 0 {name=l16 lab=vss}
T {edge input on top} 705 35 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 180 0 0 {name=N5 flavour=slvt nfin=4 nf=12 l=20n}
C {lab_pin.sym} 20 150 0 0 {name=l17 lab=yp}
C {lab_pin.sym} -20 180 0 0 {name=l18 lab=an}
C {lab_pin.sym} 20 210 0 0 {name=l19 lab=x}
C {lab_pin.sym} 20 180 0 0 {name=l20 lab=vss}
C {res.sym} 220 180 0 0 {name=R1 value="\{1500*rs\}" m=1}
C {lab_pin.sym} 220 150 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 220 210 0 0 {name=l22 lab=yp}
T {0.3 V: the off selects sit about 0.3 V under the on select, at the latch tail node} 265 215 0 0 0.2 0.2 {}
C {res.sym} 440 180 0 0 {name=R2 value="\{1500*rs\}" m=1}
C {lab_pin.sym} 440 150 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 440 210 0 0 {name=l24 lab=yn}
