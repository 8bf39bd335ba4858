v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vref = vddq (0.55 + 0.3 code / 63)} 0 -120 0 0 0.3 0.3 {}
T {code buffers on vddq} 100 130 0 0 0.3 0.3 {}
T {R-2R ladder} 100 670 0 0 0.3 0.3 {}
T {offset, scale and decoupling} 100 1060 0 0 0.3 0.3 {}
C {ipin.sym} -200 0 0 0 {name=p0 lab=code0}
C {ipin.sym} -200 30 0 0 {name=p1 lab=code1}
C {ipin.sym} -200 60 0 0 {name=p2 lab=code2}
C {ipin.sym} -200 90 0 0 {name=p3 lab=code3}
C {ipin.sym} -200 120 0 0 {name=p4 lab=code4}
C {ipin.sym} -200 150 0 0 {name=p5 lab=code5}
C {opin.sym} -200 180 0 0 {name=p6 lab=vref}
C {iopin.sym} -200 210 0 0 {name=p7 lab=vddq}
C {iopin.sym} -200 240 0 0 {name=p8 lab=vss}
C {asap7/nfet.sym} 260 220 0 0 {name=N1 flavour=lvt nfin=2 nf=1 l=20n}
C {lab_pin.sym} 280 190 0 1 {name=l0d lab=x0}
C {lab_pin.sym} 240 220 0 0 {name=l0g lab=code0}
C {lab_pin.sym} 280 250 0 1 {name=l0s lab=vss}
C {lab_pin.sym} 280 220 0 1 {name=l0b lab=vss}
T {code buffer} 240 265 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 560 220 0 0 {name=N2 flavour=lvt nfin=2 nf=1 l=20n}
C {lab_pin.sym} 580 190 0 1 {name=l1d lab=x0}
C {lab_pin.sym} 540 220 0 0 {name=l1g lab=code0}
C {lab_pin.sym} 580 250 0 1 {name=l1s lab=vddq}
C {lab_pin.sym} 580 220 0 1 {name=l1b lab=vddq}
C {asap7/nfet.sym} 860 220 0 0 {name=N3 flavour=lvt nfin=4 nf=2 l=20n}
C {lab_pin.sym} 880 190 0 1 {name=l2d lab=d0}
C {lab_pin.sym} 840 220 0 0 {name=l2g lab=x0}
C {lab_pin.sym} 880 250 0 1 {name=l2s lab=vss}
C {lab_pin.sym} 880 220 0 1 {name=l2b lab=vss}
T {leg driver, ~0.6 k << 2R} 840 265 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1160 220 0 0 {name=N4 flavour=lvt nfin=4 nf=2 l=20n}
C {lab_pin.sym} 1180 190 0 1 {name=l3d lab=d0}
C {lab_pin.sym} 1140 220 0 0 {name=l3g lab=x0}
C {lab_pin.sym} 1180 250 0 1 {name=l3s lab=vddq}
C {lab_pin.sym} 1180 220 0 1 {name=l3b lab=vddq}
T {rails at vddq and vss} 1140 265 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1460 220 0 0 {name=N5 flavour=lvt nfin=2 nf=1 l=20n}
C {lab_pin.sym} 1480 190 0 1 {name=l4d lab=x1}
C {lab_pin.sym} 1440 220 0 0 {name=l4g lab=code1}
C {lab_pin.sym} 1480 250 0 1 {name=l4s lab=vss}
C {lab_pin.sym} 1480 220 0 1 {name=l4b lab=vss}
C {asap7/pfet.sym} 1760 220 0 0 {name=N6 flavour=lvt nfin=2 nf=1 l=20n}
C {lab_pin.sym} 1780 190 0 1 {name=l5d lab=x1}
C {lab_pin.sym} 1740 220 0 0 {name=l5g lab=code1}
C {lab_pin.sym} 1780 250 0 1 {name=l5s lab=vddq}
C {lab_pin.sym} 1780 220 0 1 {name=l5b lab=vddq}
C {asap7/nfet.sym} 2060 220 0 0 {name=N7 flavour=lvt nfin=4 nf=2 l=20n}
C {lab_pin.sym} 2080 190 0 1 {name=l6d lab=d1}
C {lab_pin.sym} 2040 220 0 0 {name=l6g lab=x1}
C {lab_pin.sym} 2080 250 0 1 {name=l6s lab=vss}
C {lab_pin.sym} 2080 220 0 1 {name=l6b lab=vss}
C {asap7/pfet.sym} 2360 220 0 0 {name=N8 flavour=lvt nfin=4 nf=2 l=20n}
C {lab_pin.sym} 2380 190 0 1 {name=l7d lab=d1}
C {lab_pin.sym} 2340 220 0 0 {name=l7g lab=x1}
C {lab_pin.sym} 2380 250 0 1 {name=l7s lab=vddq}
C {lab_pin.sym} 2380 220 0 1 {name=l7b lab=vddq}
C {asap7/nfet.sym} 260 370 0 0 {name=N9 flavour=lvt nfin=2 nf=1 l=20n}
C {lab_pin.sym} 280 340 0 1 {name=l8d lab=x2}
C {lab_pin.sym} 240 370 0 0 {name=l8g lab=code2}
C {lab_pin.sym} 280 400 0 1 {name=l8s lab=vss}
C {lab_pin.sym} 280 370 0 1 {name=l8b lab=vss}
C {asap7/pfet.sym} 560 370 0 0 {name=N10 flavour=lvt nfin=2 nf=1 l=20n}
C {lab_pin.sym} 580 340 0 1 {name=l9d lab=x2}
C {lab_pin.sym} 540 370 0 0 {name=l9g lab=code2}
C {lab_pin.sym} 580 400 0 1 {name=l9s lab=vddq}
C {lab_pin.sym} 580 370 0 1 {name=l9b lab=vddq}
C {asap7/nfet.sym} 860 370 0 0 {name=N11 flavour=lvt nfin=4 nf=2 l=20n}
C {lab_pin.sym} 880 340 0 1 {name=l10d lab=d2}
C {lab_pin.sym} 840 370 0 0 {name=l10g lab=x2}
C {lab_pin.sym} 880 400 0 1 {name=l10s lab=vss}
C {lab_pin.sym} 880 370 0 1 {name=l10b lab=vss}
C {asap7/pfet.sym} 1160 370 0 0 {name=N12 flavour=lvt nfin=4 nf=2 l=20n}
C {lab_pin.sym} 1180 340 0 1 {name=l11d lab=d2}
C {lab_pin.sym} 1140 370 0 0 {name=l11g lab=x2}
C {lab_pin.sym} 1180 400 0 1 {name=l11s lab=vddq}
C {lab_pin.sym} 1180 370 0 1 {name=l11b lab=vddq}
C {asap7/nfet.sym} 1460 370 0 0 {name=N13 flavour=lvt nfin=2 nf=1 l=20n}
C {lab_pin.sym} 1480 340 0 1 {name=l12d lab=x3}
C {lab_pin.sym} 1440 370 0 0 {name=l12g lab=code3}
C {lab_pin.sym} 1480 400 0 1 {name=l12s lab=vss}
C {lab_pin.sym} 1480 370 0 1 {name=l12b lab=vss}
C {asap7/pfet.sym} 1760 370 0 0 {name=N14 flavour=lvt nfin=2 nf=1 l=20n}
C {lab_pin.sym} 1780 340 0 1 {name=l13d lab=x3}
C {lab_pin.sym} 1740 370 0 0 {name=l13g lab=code3}
C {lab_pin.sym} 1780 400 0 1 {name=l13s lab=vddq}
C {lab_pin.sym} 1780 370 0 1 {name=l13b lab=vddq}
C {asap7/nfet.sym} 2060 370 0 0 {name=N15 flavour=lvt nfin=4 nf=2 l=20n}
C {lab_pin.sym} 2080 340 0 1 {name=l14d lab=d3}
C {lab_pin.sym} 2040 370 0 0 {name=l14g lab=x3}
C {lab_pin.sym} 2080 400 0 1 {name=l14s lab=vss}
C {lab_pin.sym} 2080 370 0 1 {name=l14b lab=vss}
C {asap7/pfet.sym} 2360 370 0 0 {name=N16 flavour=lvt nfin=4 nf=2 l=20n}
C {lab_pin.sym} 2380 340 0 1 {name=l15d lab=d3}
C {lab_pin.sym} 2340 370 0 0 {name=l15g lab=x3}
C {lab_pin.sym} 2380 400 0 1 {name=l15s lab=vddq}
C {lab_pin.sym} 2380 370 0 1 {name=l15b lab=vddq}
C {asap7/nfet.sym} 260 520 0 0 {name=N17 flavour=lvt nfin=2 nf=1 l=20n}
C {lab_pin.sym} 280 490 0 1 {name=l16d lab=x4}
C {lab_pin.sym} 240 520 0 0 {name=l16g lab=code4}
C {lab_pin.sym} 280 550 0 1 {name=l16s lab=vss}
C {lab_pin.sym} 280 520 0 1 {name=l16b lab=vss}
C {asap7/pfet.sym} 560 520 0 0 {name=N18 flavour=lvt nfin=2 nf=1 l=20n}
C {lab_pin.sym} 580 490 0 1 {name=l17d lab=x4}
C {lab_pin.sym} 540 520 0 0 {name=l17g lab=code4}
C {lab_pin.sym} 580 550 0 1 {name=l17s lab=vddq}
C {lab_pin.sym} 580 520 0 1 {name=l17b lab=vddq}
C {asap7/nfet.sym} 860 520 0 0 {name=N19 flavour=lvt nfin=4 nf=2 l=20n}
C {lab_pin.sym} 880 490 0 1 {name=l18d lab=d4}
C {lab_pin.sym} 840 520 0 0 {name=l18g lab=x4}
C {lab_pin.sym} 880 550 0 1 {name=l18s lab=vss}
C {lab_pin.sym} 880 520 0 1 {name=l18b lab=vss}
C {asap7/pfet.sym} 1160 520 0 0 {name=N20 flavour=lvt nfin=4 nf=2 l=20n}
C {lab_pin.sym} 1180 490 0 1 {name=l19d lab=d4}
C {lab_pin.sym} 1140 520 0 0 {name=l19g lab=x4}
C {lab_pin.sym} 1180 550 0 1 {name=l19s lab=vddq}
C {lab_pin.sym} 1180 520 0 1 {name=l19b lab=vddq}
C {asap7/nfet.sym} 1460 520 0 0 {name=N21 flavour=lvt nfin=2 nf=1 l=20n}
C {lab_pin.sym} 1480 490 0 1 {name=l20d lab=x5}
C {lab_pin.sym} 1440 520 0 0 {name=l20g lab=code5}
C {lab_pin.sym} 1480 550 0 1 {name=l20s lab=vss}
C {lab_pin.sym} 1480 520 0 1 {name=l20b lab=vss}
C {asap7/pfet.sym} 1760 520 0 0 {name=N22 flavour=lvt nfin=2 nf=1 l=20n}
C {lab_pin.sym} 1780 490 0 1 {name=l21d lab=x5}
C {lab_pin.sym} 1740 520 0 0 {name=l21g lab=code5}
C {lab_pin.sym} 1780 550 0 1 {name=l21s lab=vddq}
C {lab_pin.sym} 1780 520 0 1 {name=l21b lab=vddq}
C {asap7/nfet.sym} 2060 520 0 0 {name=N23 flavour=lvt nfin=4 nf=2 l=20n}
C {lab_pin.sym} 2080 490 0 1 {name=l22d lab=d5}
C {lab_pin.sym} 2040 520 0 0 {name=l22g lab=x5}
C {lab_pin.sym} 2080 550 0 1 {name=l22s lab=vss}
C {lab_pin.sym} 2080 520 0 1 {name=l22b lab=vss}
C {asap7/pfet.sym} 2360 520 0 0 {name=N24 flavour=lvt nfin=4 nf=2 l=20n}
C {lab_pin.sym} 2380 490 0 1 {name=l23d lab=d5}
C {lab_pin.sym} 2340 520 0 0 {name=l23g lab=x5}
C {lab_pin.sym} 2380 550 0 1 {name=l23s lab=vddq}
C {lab_pin.sym} 2380 520 0 1 {name=l23b lab=vddq}
C {res.sym} 260 760 0 0 {name=R1 value="\{40k*rs\}" m=1}
C {lab_pin.sym} 260 730 0 0 {name=l24p lab=n0}
C {lab_pin.sym} 260 790 0 1 {name=l24m lab=t}
T {2R termination} 240 805 0 0 0.15 0.15 {}
C {res.sym} 560 760 0 0 {name=R2 value="\{40k*rs\}" m=1}
C {lab_pin.sym} 560 730 0 0 {name=l25p lab=d0}
C {lab_pin.sym} 560 790 0 1 {name=l25m lab=n0}
T {2R legs, R = 20k: ~30 uW} 540 805 0 0 0.15 0.15 {}
C {res.sym} 860 760 0 0 {name=R3 value="\{40k*rs\}" m=1}
C {lab_pin.sym} 860 730 0 0 {name=l26p lab=d1}
C {lab_pin.sym} 860 790 0 1 {name=l26m lab=n1}
C {res.sym} 1160 760 0 0 {name=R4 value="\{40k*rs\}" m=1}
C {lab_pin.sym} 1160 730 0 0 {name=l27p lab=d2}
C {lab_pin.sym} 1160 790 0 1 {name=l27m lab=n2}
C {res.sym} 1460 760 0 0 {name=R5 value="\{40k*rs\}" m=1}
C {lab_pin.sym} 1460 730 0 0 {name=l28p lab=d3}
C {lab_pin.sym} 1460 790 0 1 {name=l28m lab=n3}
C {res.sym} 1760 760 0 0 {name=R6 value="\{40k*rs\}" m=1}
C {lab_pin.sym} 1760 730 0 0 {name=l29p lab=d4}
C {lab_pin.sym} 1760 790 0 1 {name=l29m lab=n4}
C {res.sym} 2060 760 0 0 {name=R7 value="\{40k*rs\}" m=1}
C {lab_pin.sym} 2060 730 0 0 {name=l30p lab=d5}
C {lab_pin.sym} 2060 790 0 1 {name=l30m lab=vref}
C {res.sym} 2360 760 0 0 {name=R8 value="\{20k*rs\}" m=1}
C {lab_pin.sym} 2360 730 0 0 {name=l31p lab=n0}
C {lab_pin.sym} 2360 790 0 1 {name=l31m lab=n1}
T {R rungs} 2340 805 0 0 0.15 0.15 {}
C {res.sym} 260 910 0 0 {name=R9 value="\{20k*rs\}" m=1}
C {lab_pin.sym} 260 880 0 0 {name=l32p lab=n1}
C {lab_pin.sym} 260 940 0 1 {name=l32m lab=n2}
C {res.sym} 560 910 0 0 {name=R10 value="\{20k*rs\}" m=1}
C {lab_pin.sym} 560 880 0 0 {name=l33p lab=n2}
C {lab_pin.sym} 560 940 0 1 {name=l33m lab=n3}
C {res.sym} 860 910 0 0 {name=R11 value="\{20k*rs\}" m=1}
C {lab_pin.sym} 860 880 0 0 {name=l34p lab=n3}
C {lab_pin.sym} 860 940 0 1 {name=l34m lab=n4}
C {res.sym} 1160 910 0 0 {name=R12 value="\{20k*rs\}" m=1}
C {lab_pin.sym} 1160 880 0 0 {name=l35p lab=n4}
C {lab_pin.sym} 1160 940 0 1 {name=l35m lab=vref}
C {asap7/nfet.sym} 1460 910 0 0 {name=N25 flavour=lvt nfin=4 nf=2 l=20n}
C {lab_pin.sym} 1480 880 0 1 {name=l36d lab=t}
C {lab_pin.sym} 1440 910 0 0 {name=l36g lab=vddq}
C {lab_pin.sym} 1480 940 0 1 {name=l36s lab=vss}
C {lab_pin.sym} 1480 910 0 1 {name=l36b lab=vss}
T {matches a driver at 0} 1440 955 0 0 0.15 0.15 {}
C {res.sym} 260 1150 0 0 {name=R13 value="\{11.08k*rs\}" m=1}
C {lab_pin.sym} 260 1120 0 0 {name=l37p lab=vddq}
C {lab_pin.sym} 260 1180 0 1 {name=l37m lab=vref}
T {offset: 0.55 vddq at code 0} 240 1195 0 0 0.15 0.15 {}
C {res.sym} 560 1150 0 0 {name=R14 value="\{41.97k*rs\}" m=1}
C {lab_pin.sym} 560 1120 0 0 {name=l38p lab=vref}
C {lab_pin.sym} 560 1180 0 1 {name=l38m lab=vss}
T {scale: 0.30 vddq over 63 codes} 540 1195 0 0 0.15 0.15 {}
C {capa.sym} 860 1150 0 0 {name=C1 value="\{1.4p*cs\}" m=1}
C {lab_pin.sym} 860 1120 0 0 {name=l39p lab=vddq}
C {lab_pin.sym} 860 1180 0 1 {name=l39m lab=vref}
T {decoupling split 0.7 : 0.3} 840 1195 0 0 0.15 0.15 {}
C {capa.sym} 1160 1150 0 0 {name=C2 value="\{0.6p*cs\}" m=1}
C {lab_pin.sym} 1160 1120 0 0 {name=l40p lab=vref}
C {lab_pin.sym} 1160 1180 0 1 {name=l40m lab=vss}
T {like the pad level, so vddq noise tracks} 1140 1195 0 0 0.15 0.15 {}
