v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=ckp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=ckn}
C {ipin.sym} -400 80 0 0 {name=p3 lab=rst}
C {opin.sym} -400 120 0 0 {name=p4 lab=ip}
C {opin.sym} -400 160 0 0 {name=p5 lab=in}
C {opin.sym} -400 200 0 0 {name=p6 lab=qp}
C {opin.sym} -400 240 0 0 {name=p7 lab=qn}
C {opin.sym} -400 280 0 0 {name=p8 lab=tck}
C {ipin.sym} -400 320 0 0 {name=p9 lab=nb}
C {iopin.sym} -400 360 0 0 {name=p10 lab=vdd}
C {iopin.sym} -400 400 0 0 {name=p11 lab=vss}
C {asap7/nfet.sym} 0 0 0 0 {name=N1 flavour=lvt nfin=4 nf=2 l=20n}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=tm}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=nb}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {master tail} 45 35 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 220 0 0 0 {name=N2 flavour=slvt nfin=4 nf=8 l=20n}
C {lab_pin.sym} 240 -30 0 0 {name=l5 lab=xm1}
C {lab_pin.sym} 200 0 0 0 {name=l6 lab=ckp}
C {lab_pin.sym} 240 30 0 0 {name=l7 lab=tm}
C {lab_pin.sym} 240 0 0 0 {name=l8 lab=vss}
T {master tracks with ck high; slvt, 4 fingers a unit, for tail headroom} 265 35 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 440 0 0 0 {name=N3 flavour=slvt nfin=4 nf=8 l=20n}
C {lab_pin.sym} 460 -30 0 0 {name=l9 lab=xm2}
C {lab_pin.sym} 420 0 0 0 {name=l10 lab=ckn}
C {lab_pin.sym} 460 30 0 0 {name=l11 lab=tm}
C {lab_pin.sym} 460 0 0 0 {name=l12 lab=vss}
C {asap7/nfet.sym} 660 0 0 0 {name=N4 flavour=slvt nfin=4 nf=6 l=20n}
C {lab_pin.sym} 680 -30 0 0 {name=l13 lab=in}
C {lab_pin.sym} 640 0 0 0 {name=l14 lab=qn}
C {lab_pin.sym} 680 30 0 0 {name=l15 lab=xm1}
C {lab_pin.sym} 680 0 0 0 {name=l16 lab=vss}
T {takes the inverse of the slave} 705 35 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 880 0 0 0 {name=N5 flavour=slvt nfin=4 nf=6 l=20n}
C {lab_pin.sym} 900 -30 0 0 {name=l17 lab=ip}
C {lab_pin.sym} 860 0 0 0 {name=l18 lab=qp}
C {lab_pin.sym} 900 30 0 0 {name=l19 lab=xm1}
C {lab_pin.sym} 900 0 0 0 {name=l20 lab=vss}
C {asap7/nfet.sym} 0 180 0 0 {name=N6 flavour=slvt nfin=4 nf=6 l=20n}
C {lab_pin.sym} 20 150 0 0 {name=l21 lab=in}
C {lab_pin.sym} -20 180 0 0 {name=l22 lab=ip}
C {lab_pin.sym} 20 210 0 0 {name=l23 lab=xm2}
C {lab_pin.sym} 20 180 0 0 {name=l24 lab=vss}
T {storage} 45 215 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 220 180 0 0 {name=N7 flavour=slvt nfin=4 nf=6 l=20n}
C {lab_pin.sym} 240 150 0 0 {name=l25 lab=ip}
C {lab_pin.sym} 200 180 0 0 {name=l26 lab=in}
C {lab_pin.sym} 240 210 0 0 {name=l27 lab=xm2}
C {lab_pin.sym} 240 180 0 0 {name=l28 lab=vss}
C {res.sym} 440 180 0 0 {name=R1 value="\{3000*rs\}" m=1}
C {lab_pin.sym} 440 150 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 440 210 0 0 {name=l30 lab=ip}
T {load} 485 215 0 0 0.2 0.2 {}
C {res.sym} 660 180 0 0 {name=R2 value="\{3000*rs\}" m=1}
C {lab_pin.sym} 660 150 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 660 210 0 0 {name=l32 lab=in}
T {load} 705 215 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 880 180 0 0 {name=N8 flavour=lvt nfin=4 nf=1 l=20n}
C {lab_pin.sym} 900 150 0 0 {name=l33 lab=in}
C {lab_pin.sym} 860 180 0 0 {name=l34 lab=rst}
C {lab_pin.sym} 900 210 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 900 180 0 0 {name=l36 lab=vss}
T {reset sets i high} 925 215 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 360 0 0 {name=N9 flavour=lvt nfin=4 nf=2 l=20n}
C {lab_pin.sym} 20 330 0 0 {name=l37 lab=ts}
C {lab_pin.sym} -20 360 0 0 {name=l38 lab=nb}
C {lab_pin.sym} 20 390 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 20 360 0 0 {name=l40 lab=vss}
T {slave tail} 45 395 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 220 360 0 0 {name=N10 flavour=slvt nfin=4 nf=8 l=20n}
C {lab_pin.sym} 240 330 0 0 {name=l41 lab=xs1}
C {lab_pin.sym} 200 360 0 0 {name=l42 lab=ckn}
C {lab_pin.sym} 240 390 0 0 {name=l43 lab=ts}
C {lab_pin.sym} 240 360 0 0 {name=l44 lab=vss}
T {slave tracks with ck low} 265 395 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 440 360 0 0 {name=N11 flavour=slvt nfin=4 nf=8 l=20n}
C {lab_pin.sym} 460 330 0 0 {name=l45 lab=xs2}
C {lab_pin.sym} 420 360 0 0 {name=l46 lab=ckp}
C {lab_pin.sym} 460 390 0 0 {name=l47 lab=ts}
C {lab_pin.sym} 460 360 0 0 {name=l48 lab=vss}
C {asap7/nfet.sym} 660 360 0 0 {name=N12 flavour=slvt nfin=4 nf=6 l=20n}
C {lab_pin.sym} 680 330 0 0 {name=l49 lab=qn}
C {lab_pin.sym} 640 360 0 0 {name=l50 lab=ip}
C {lab_pin.sym} 680 390 0 0 {name=l51 lab=xs1}
C {lab_pin.sym} 680 360 0 0 {name=l52 lab=vss}
C {asap7/nfet.sym} 880 360 0 0 {name=N13 flavour=slvt nfin=4 nf=6 l=20n}
C {lab_pin.sym} 900 330 0 0 {name=l53 lab=qp}
C {lab_pin.sym} 860 360 0 0 {name=l54 lab=in}
C {lab_pin.sym} 900 390 0 0 {name=l55 lab=xs1}
C {lab_pin.sym} 900 360 0 0 {name=l56 lab=vss}
C {asap7/nfet.sym} 0 540 0 0 {name=N14 flavour=slvt nfin=4 nf=6 l=20n}
C {lab_pin.sym} 20 510 0 0 {name=l57 lab=qn}
C {lab_pin.sym} -20 540 0 0 {name=l58 lab=qp}
C {lab_pin.sym} 20 570 0 0 {name=l59 lab=xs2}
C {lab_pin.sym} 20 540 0 0 {name=l60 lab=vss}
T {storage} 45 575 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 220 540 0 0 {name=N15 flavour=slvt nfin=4 nf=6 l=20n}
C {lab_pin.sym} 240 510 0 0 {name=l61 lab=qp}
C {lab_pin.sym} 200 540 0 0 {name=l62 lab=qn}
C {lab_pin.sym} 240 570 0 0 {name=l63 lab=xs2}
C {lab_pin.sym} 240 540 0 0 {name=l64 lab=vss}
C {res.sym} 440 540 0 0 {name=R3 value="\{3000*rs\}" m=1}
C {lab_pin.sym} 440 510 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 440 570 0 0 {name=l66 lab=qp}
T {load} 485 575 0 0 0.2 0.2 {}
C {res.sym} 660 540 0 0 {name=R4 value="\{3000*rs\}" m=1}
C {lab_pin.sym} 660 510 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 660 570 0 0 {name=l68 lab=qn}
T {load} 705 575 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 880 540 0 0 {name=N16 flavour=lvt nfin=4 nf=1 l=20n}
C {lab_pin.sym} 900 510 0 0 {name=l69 lab=qn}
C {lab_pin.sym} 860 540 0 0 {name=l70 lab=rst}
C {lab_pin.sym} 900 570 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 900 540 0 0 {name=l72 lab=vss}
T {reset sets q high} 925 575 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 720 0 0 {name=N17 flavour=slvt nfin=4 nf=8 l=20n}
C {lab_pin.sym} 20 690 0 0 {name=l73 lab=o}
C {lab_pin.sym} -20 720 0 0 {name=l74 lab=ip}
C {lab_pin.sym} 20 750 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 20 720 0 0 {name=l76 lab=vdd}
T {on with ip 0.3 V below vdd, off at vdd: tck is the master's inverse, rising after the ck edge that ends ser8's txd2/txd3 select} 45 755 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 220 720 0 0 {name=N18 flavour=lvt nfin=2 nf=1 l=20n}
C {lab_pin.sym} 240 690 0 0 {name=l77 lab=o}
C {lab_pin.sym} 200 720 0 0 {name=l78 lab=nb}
C {lab_pin.sym} 240 750 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 240 720 0 0 {name=l80 lab=vss}
T {half I_u pull-down, well under the pmos} 265 755 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 440 720 0 0 {name=N19 flavour=lvt nfin=2 nf=1 l=20n}
C {lab_pin.sym} 460 690 0 0 {name=l81 lab=ob}
C {lab_pin.sym} 420 720 0 0 {name=l82 lab=o}
C {lab_pin.sym} 460 750 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 460 720 0 0 {name=l84 lab=vdd}
C {asap7/nfet.sym} 660 720 0 0 {name=N20 flavour=lvt nfin=2 nf=1 l=20n}
C {lab_pin.sym} 680 690 0 0 {name=l85 lab=ob}
C {lab_pin.sym} 640 720 0 0 {name=l86 lab=o}
C {lab_pin.sym} 680 750 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 680 720 0 0 {name=l88 lab=vss}
C {asap7/pfet.sym} 880 720 0 0 {name=N21 flavour=lvt nfin=4 nf=1 l=20n}
C {lab_pin.sym} 900 690 0 0 {name=l89 lab=tck}
C {lab_pin.sym} 860 720 0 0 {name=l90 lab=ob}
C {lab_pin.sym} 900 750 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 900 720 0 0 {name=l92 lab=vdd}
T {word clock to the core} 925 755 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 900 0 0 {name=N22 flavour=lvt nfin=4 nf=1 l=20n}
C {lab_pin.sym} 20 870 0 0 {name=l93 lab=tck}
C {lab_pin.sym} -20 900 0 0 {name=l94 lab=ob}
C {lab_pin.sym} 20 930 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 20 900 0 0 {name=l96 lab=vss}
