v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {codes 0 flat, 1 mid, 2 top; 3 acts as 2} 0 -80 0 0 0.3 0.3 {}
T {pad and reference, with calibration} 100 130 0 0 0.3 0.3 {}
T {input pair, loads and tails} 100 370 0 0 0.3 0.3 {}
T {degeneration: switched R and C} 100 610 0 0 0.3 0.3 {}
T {boost decode} 100 1000 0 0 0.3 0.3 {}
C {ipin.sym} -200 0 0 0 {name=p0 lab=inp}
C {ipin.sym} -200 30 0 0 {name=p1 lab=vref}
C {opin.sym} -200 60 0 0 {name=p2 lab=outp}
C {opin.sym} -200 90 0 0 {name=p3 lab=outn}
C {ipin.sym} -200 120 0 0 {name=p4 lab=boost0}
C {ipin.sym} -200 150 0 0 {name=p5 lab=boost1}
C {ipin.sym} -200 180 0 0 {name=p6 lab=cal_en}
C {ipin.sym} -200 210 0 0 {name=p7 lab=nb}
C {iopin.sym} -200 240 0 0 {name=p8 lab=vdd}
C {iopin.sym} -200 270 0 0 {name=p9 lab=vddq}
C {iopin.sym} -200 300 0 0 {name=p10 lab=vss}
C {asap7/nfet.sym} 260 220 0 0 {name=N15 flavour=lvt nfin=2 nf=1 l=20n}
C {lab_pin.sym} 280 190 0 1 {name=l0d lab=calb}
C {lab_pin.sym} 240 220 0 0 {name=l0g lab=cal_en}
C {lab_pin.sym} 280 250 0 1 {name=l0s lab=vss}
C {lab_pin.sym} 280 220 0 1 {name=l0b lab=vss}
T {cal_en inverter} 240 265 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 560 220 0 0 {name=N16 flavour=lvt nfin=2 nf=1 l=20n}
C {lab_pin.sym} 580 190 0 1 {name=l1d lab=calb}
C {lab_pin.sym} 540 220 0 0 {name=l1g lab=cal_en}
C {lab_pin.sym} 580 250 0 1 {name=l1s lab=vdd}
C {lab_pin.sym} 580 220 0 1 {name=l1b lab=vdd}
C {asap7/nfet.sym} 860 220 0 0 {name=N17 flavour=lvt nfin=4 nf=4 l=20n}
C {lab_pin.sym} 880 190 0 1 {name=l2d lab=inp}
C {lab_pin.sym} 840 220 0 0 {name=l2g lab=calb}
C {lab_pin.sym} 880 250 0 1 {name=l2s lab=ga}
C {lab_pin.sym} 880 220 0 1 {name=l2b lab=vss}
T {series gate: pad, opens in cal} 840 265 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1160 220 0 0 {name=N18 flavour=lvt nfin=4 nf=4 l=20n}
C {lab_pin.sym} 1180 190 0 1 {name=l3d lab=inp}
C {lab_pin.sym} 1140 220 0 0 {name=l3g lab=cal_en}
C {lab_pin.sym} 1180 250 0 1 {name=l3s lab=ga}
C {lab_pin.sym} 1180 220 0 1 {name=l3b lab=vddq}
T {pmos carries the upper pad levels} 1140 265 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1460 220 0 0 {name=N19 flavour=lvt nfin=4 nf=2 l=20n}
C {lab_pin.sym} 1480 190 0 1 {name=l4d lab=vref}
C {lab_pin.sym} 1440 220 0 0 {name=l4g lab=cal_en}
C {lab_pin.sym} 1480 250 0 1 {name=l4s lab=ga}
C {lab_pin.sym} 1480 220 0 1 {name=l4b lab=vss}
T {shunt gate: ga to vref in cal} 1440 265 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1760 220 0 0 {name=N20 flavour=lvt nfin=4 nf=2 l=20n}
C {lab_pin.sym} 1780 190 0 1 {name=l5d lab=vref}
C {lab_pin.sym} 1740 220 0 0 {name=l5g lab=calb}
C {lab_pin.sym} 1780 250 0 1 {name=l5s lab=ga}
C {lab_pin.sym} 1780 220 0 1 {name=l5b lab=vddq}
C {asap7/nfet.sym} 2060 220 0 0 {name=N21 flavour=lvt nfin=4 nf=4 l=20n}
C {lab_pin.sym} 2080 190 0 1 {name=l6d lab=vref}
C {lab_pin.sym} 2040 220 0 0 {name=l6g lab=vdd}
C {lab_pin.sym} 2080 250 0 1 {name=l6s lab=gb}
C {lab_pin.sym} 2080 220 0 1 {name=l6b lab=vss}
T {always on, matches the pad side} 2040 265 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 2360 220 0 0 {name=N22 flavour=lvt nfin=4 nf=4 l=20n}
C {lab_pin.sym} 2380 190 0 1 {name=l7d lab=vref}
C {lab_pin.sym} 2340 220 0 0 {name=l7g lab=vss}
C {lab_pin.sym} 2380 250 0 1 {name=l7s lab=gb}
C {lab_pin.sym} 2380 220 0 1 {name=l7b lab=vddq}
C {asap7/nfet.sym} 260 460 0 0 {name=N1 flavour=slvt nfin=4 nf=16 l=20n}
C {lab_pin.sym} 280 430 0 1 {name=l8d lab=outn}
C {lab_pin.sym} 240 460 0 0 {name=l8g lab=ga}
C {lab_pin.sym} 280 490 0 1 {name=l8s lab=sa}
C {lab_pin.sym} 280 460 0 1 {name=l8b lab=vss}
T {slvt: 0.49 V gate leaves the tail 0.2 V} 240 505 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 560 460 0 0 {name=N2 flavour=slvt nfin=4 nf=16 l=20n}
C {lab_pin.sym} 580 430 0 1 {name=l9d lab=outp}
C {lab_pin.sym} 540 460 0 0 {name=l9g lab=gb}
C {lab_pin.sym} 580 490 0 1 {name=l9s lab=sb}
C {lab_pin.sym} 580 460 0 1 {name=l9b lab=vss}
T {matches N1} 540 505 0 0 0.15 0.15 {}
C {res.sym} 860 460 0 0 {name=R3 value="\{700*rs\}" m=1}
C {lab_pin.sym} 860 430 0 0 {name=l10p lab=vdd}
C {lab_pin.sym} 860 490 0 1 {name=l10m lab=outn}
T {0.18 V drop} 840 505 0 0 0.15 0.15 {}
C {res.sym} 1160 460 0 0 {name=R4 value="\{700*rs\}" m=1}
C {lab_pin.sym} 1160 430 0 0 {name=l11p lab=vdd}
C {lab_pin.sym} 1160 490 0 1 {name=l11m lab=outp}
C {capa.sym} 1460 460 0 0 {name=C1 value="\{4f*cs\}" m=1}
C {lab_pin.sym} 1460 430 0 0 {name=l12p lab=outn}
C {lab_pin.sym} 1460 490 0 1 {name=l12m lab=vss}
T {with the load: pole ~28 GHz, 21 at ss; peak near 14 GHz} 1440 505 0 0 0.15 0.15 {}
C {capa.sym} 1760 460 0 0 {name=C2 value="\{4f*cs\}" m=1}
C {lab_pin.sym} 1760 430 0 0 {name=l13p lab=outp}
C {lab_pin.sym} 1760 490 0 1 {name=l13m lab=vss}
C {asap7/nfet.sym} 2060 460 0 0 {name=N3 flavour=lvt nfin=4 nf=36 l=20n}
C {lab_pin.sym} 2080 430 0 1 {name=l14d lab=sa}
C {lab_pin.sym} 2040 460 0 0 {name=l14g lab=nbl}
C {lab_pin.sym} 2080 490 0 1 {name=l14s lab=vss}
C {lab_pin.sym} 2080 460 0 1 {name=l14b lab=vss}
T {6 I_u at a sixth of the unit's density: vdsat 0.11 V at ss 110 C} 2040 505 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2360 460 0 0 {name=N4 flavour=lvt nfin=4 nf=36 l=20n}
C {lab_pin.sym} 2380 430 0 1 {name=l15d lab=sb}
C {lab_pin.sym} 2340 460 0 0 {name=l15g lab=nbl}
C {lab_pin.sym} 2380 490 0 1 {name=l15s lab=vss}
C {lab_pin.sym} 2380 460 0 1 {name=l15b lab=vss}
C {res.sym} 260 700 0 0 {name=R1 value="\{2000*rs\}" m=1}
C {lab_pin.sym} 260 670 0 0 {name=l16p lab=sa}
C {lab_pin.sym} 260 730 0 1 {name=l16m lab=sb}
T {code 2 degeneration} 240 745 0 0 0.15 0.15 {}
C {res.sym} 560 700 0 0 {name=R2 value="\{900*rs\}" m=1}
C {lab_pin.sym} 560 670 0 0 {name=l17p lab=sa}
C {lab_pin.sym} 560 730 0 1 {name=l17m lab=m1}
T {code 1 with R1} 540 745 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 860 700 0 0 {name=N5 flavour=lvt nfin=4 nf=2 l=20n}
C {lab_pin.sym} 880 670 0 1 {name=l18d lab=m1}
C {lab_pin.sym} 840 700 0 0 {name=l18g lab=t1}
C {lab_pin.sym} 880 730 0 1 {name=l18s lab=sb}
C {lab_pin.sym} 880 700 0 1 {name=l18b lab=vss}
T {on at codes 0, 1} 840 745 0 0 0.15 0.15 {}
C {res.sym} 1160 700 0 0 {name=R5 value="\{1200*rs\}" m=1}
C {lab_pin.sym} 1160 670 0 0 {name=l19p lab=sa}
C {lab_pin.sym} 1160 730 0 1 {name=l19m lab=m0}
T {code 0: ~440 ohm in all, keeps it linear} 1140 745 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1460 700 0 0 {name=N6 flavour=lvt nfin=4 nf=4 l=20n}
C {lab_pin.sym} 1480 670 0 1 {name=l20d lab=m0}
C {lab_pin.sym} 1440 700 0 0 {name=l20g lab=t0}
C {lab_pin.sym} 1480 730 0 1 {name=l20s lab=sb}
C {lab_pin.sym} 1480 700 0 1 {name=l20b lab=vss}
T {on at code 0} 1440 745 0 0 0.15 0.15 {}
C {capa.sym} 1760 700 0 0 {name=C3 value="\{120f*cs\}" m=1}
C {lab_pin.sym} 1760 670 0 0 {name=l21p lab=sa}
C {lab_pin.sym} 1760 730 0 1 {name=l21m lab=ma}
T {code 2 zero 1.3 GHz, 2.1 at ff: 7 GHz boost holds at cs 0.8} 1740 745 0 0 0.15 0.15 {}
C {capa.sym} 2060 700 0 0 {name=C4 value="\{120f*cs\}" m=1}
C {lab_pin.sym} 2060 670 0 0 {name=l22p lab=sb}
C {lab_pin.sym} 2060 730 0 1 {name=l22m lab=mb}
C {asap7/nfet.sym} 2360 700 0 0 {name=N23 flavour=lvt nfin=2 nf=2 l=20n}
C {lab_pin.sym} 2380 670 0 1 {name=l23d lab=cg}
C {lab_pin.sym} 2340 700 0 0 {name=l23g lab=t0}
C {lab_pin.sym} 2380 730 0 1 {name=l23s lab=vss}
C {lab_pin.sym} 2380 700 0 1 {name=l23b lab=vss}
T {cg = !t0} 2340 745 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 260 850 0 0 {name=N24 flavour=lvt nfin=2 nf=2 l=20n}
C {lab_pin.sym} 280 820 0 1 {name=l24d lab=cg}
C {lab_pin.sym} 240 850 0 0 {name=l24g lab=t0}
C {lab_pin.sym} 280 880 0 1 {name=l24s lab=vdd}
C {lab_pin.sym} 280 850 0 1 {name=l24b lab=vdd}
C {asap7/nfet.sym} 560 850 0 0 {name=N7 flavour=lvt nfin=4 nf=32 l=20n}
C {lab_pin.sym} 580 820 0 1 {name=l31d lab=ma}
C {lab_pin.sym} 540 850 0 0 {name=l31g lab=cg}
C {lab_pin.sym} 580 880 0 1 {name=l31s lab=mb}
C {lab_pin.sym} 580 850 0 1 {name=l31b lab=vss}
T {on at codes 1, 2: 41 ohm (57 at ss), the two C 380 ohm at 7 GHz} 540 895 0 0 0.15 0.15 {}
C {res.sym} 860 850 0 0 {name=R6 value="\{20k*rs\}" m=1}
C {lab_pin.sym} 860 820 0 0 {name=l32p lab=ma}
C {lab_pin.sym} 860 880 0 1 {name=l32m lab=vss}
T {dc path for ma; a switched pull-down would ground C at code 0 and peak it} 840 895 0 0 0.15 0.15 {}
C {res.sym} 1160 850 0 0 {name=R7 value="\{20k*rs\}" m=1}
C {lab_pin.sym} 1160 820 0 0 {name=l33p lab=mb}
C {lab_pin.sym} 1160 880 0 1 {name=l33m lab=vss}
C {asap7/nfet.sym} 260 1090 0 0 {name=N9 flavour=lvt nfin=2 nf=1 l=20n}
C {lab_pin.sym} 280 1060 0 1 {name=l25d lab=t1}
C {lab_pin.sym} 240 1090 0 0 {name=l25g lab=boost1}
C {lab_pin.sym} 280 1120 0 1 {name=l25s lab=vss}
C {lab_pin.sym} 280 1090 0 1 {name=l25b lab=vss}
T {t1 = !boost1} 240 1135 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 560 1090 0 0 {name=N10 flavour=lvt nfin=2 nf=1 l=20n}
C {lab_pin.sym} 580 1060 0 1 {name=l26d lab=t1}
C {lab_pin.sym} 540 1090 0 0 {name=l26g lab=boost1}
C {lab_pin.sym} 580 1120 0 1 {name=l26s lab=vdd}
C {lab_pin.sym} 580 1090 0 1 {name=l26b lab=vdd}
C {asap7/nfet.sym} 860 1090 0 0 {name=N11 flavour=lvt nfin=2 nf=1 l=20n}
C {lab_pin.sym} 880 1060 0 1 {name=l27d lab=t0}
C {lab_pin.sym} 840 1090 0 0 {name=l27g lab=boost0}
C {lab_pin.sym} 880 1120 0 1 {name=l27s lab=vss}
C {lab_pin.sym} 880 1090 0 1 {name=l27b lab=vss}
T {t0 = !(boost0 | boost1)} 840 1135 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1160 1090 0 0 {name=N12 flavour=lvt nfin=2 nf=1 l=20n}
C {lab_pin.sym} 1180 1060 0 1 {name=l28d lab=t0}
C {lab_pin.sym} 1140 1090 0 0 {name=l28g lab=boost1}
C {lab_pin.sym} 1180 1120 0 1 {name=l28s lab=vss}
C {lab_pin.sym} 1180 1090 0 1 {name=l28b lab=vss}
C {asap7/pfet.sym} 1460 1090 0 0 {name=N13 flavour=lvt nfin=2 nf=1 l=20n}
C {lab_pin.sym} 1480 1060 0 1 {name=l29d lab=pm}
C {lab_pin.sym} 1440 1090 0 0 {name=l29g lab=boost0}
C {lab_pin.sym} 1480 1120 0 1 {name=l29s lab=vdd}
C {lab_pin.sym} 1480 1090 0 1 {name=l29b lab=vdd}
C {asap7/pfet.sym} 1760 1090 0 0 {name=N14 flavour=lvt nfin=2 nf=1 l=20n}
C {lab_pin.sym} 1780 1060 0 1 {name=l30d lab=t0}
C {lab_pin.sym} 1740 1090 0 0 {name=l30g lab=boost1}
C {lab_pin.sym} 1780 1120 0 1 {name=l30s lab=pm}
C {lab_pin.sym} 1780 1090 0 1 {name=l30b lab=vdd}
T {local tail bias} 100 1240 0 0 0.3 0.3 {}
C {asap7/nfet.sym} 260 1330 0 0 {name=N30 flavour=lvt nfin=4 nf=1 l=20n}
C {lab_pin.sym} 280 1300 0 1 {name=l34d lab=pb}
C {lab_pin.sym} 240 1330 0 0 {name=l34g lab=nb}
C {lab_pin.sym} 280 1360 0 1 {name=l34s lab=vss}
C {lab_pin.sym} 280 1330 0 1 {name=l34b lab=vss}
T {one unit: I_u} 240 1375 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 560 1330 0 0 {name=N31 flavour=lvt nfin=4 nf=4 l=20n}
C {lab_pin.sym} 580 1300 0 1 {name=l35d lab=pb}
C {lab_pin.sym} 540 1330 0 0 {name=l35g lab=pb}
C {lab_pin.sym} 580 1360 0 1 {name=l35s lab=vdd}
C {lab_pin.sym} 580 1330 0 1 {name=l35b lab=vdd}
T {low density: pb stays above 0.34 V, so the unit stays saturated} 540 1375 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 860 1330 0 0 {name=N32 flavour=lvt nfin=4 nf=4 l=20n}
C {lab_pin.sym} 880 1300 0 1 {name=l36d lab=nbl}
C {lab_pin.sym} 840 1330 0 0 {name=l36g lab=pb}
C {lab_pin.sym} 880 1360 0 1 {name=l36s lab=vdd}
C {lab_pin.sym} 880 1330 0 1 {name=l36b lab=vdd}
C {asap7/nfet.sym} 1160 1330 0 0 {name=N33 flavour=lvt nfin=4 nf=6 l=20n}
C {lab_pin.sym} 1180 1300 0 1 {name=l37d lab=nbl}
C {lab_pin.sym} 1140 1330 0 0 {name=l37g lab=nbl}
C {lab_pin.sym} 1180 1360 0 1 {name=l37s lab=vss}
C {lab_pin.sym} 1180 1330 0 1 {name=l37b lab=vss}
T {tail reference, 1:6 to N3 and N4} 1140 1375 0 0 0.15 0.15 {}
