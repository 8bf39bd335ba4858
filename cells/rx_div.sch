v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 100 60 0 0 {name=p1 lab=clk}
C {ipin.sym} 220 60 0 0 {name=p2 lab=rst}
C {opin.sym} 340 60 0 0 {name=p3 lab=ck2}
C {opin.sym} 460 60 0 0 {name=p4 lab=ck4}
C {opin.sym} 580 60 0 0 {name=p5 lab=ld}
C {opin.sym} 700 60 0 0 {name=p6 lab=rck}
C {iopin.sym} 820 60 0 0 {name=p7 lab=vdd}
C {iopin.sym} 940 60 0 0 {name=p8 lab=vss}
T {reset} 100 130 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 200 200 0 0 {name=Nrsp flavour=lvt nfin=1 nf=1 l=20n}
C {lab_pin.sym} 220 170 0 1 {name=l1 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 180 200 0 0 {name=l2 sig_type=std_logic lab=rst}
C {lab_pin.sym} 220 230 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 200 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {reset is static, 1 fin} 260 220 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 460 200 0 0 {name=Nrsn flavour=lvt nfin=1 nf=1 l=20n}
C {lab_pin.sym} 480 170 0 1 {name=l5 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 440 200 0 0 {name=l6 sig_type=std_logic lab=rst}
C {lab_pin.sym} 480 230 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 200 0 1 {name=l8 sig_type=std_logic lab=vss}
T {divide by two of clk, output node fed back as its own input} 100 270 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 200 340 0 0 {name=Nd2p1 flavour=lvt nfin=3 nf=1 l=20n}
C {lab_pin.sym} 220 310 0 1 {name=l9 sig_type=std_logic lab=d2_x1}
C {lab_pin.sym} 180 340 0 0 {name=l10 sig_type=std_logic lab=o2}
C {lab_pin.sym} 220 370 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 340 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {3-fin stack charges a within half a period at ss} 260 360 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 460 340 0 0 {name=Nd2pr flavour=lvt nfin=3 nf=1 l=20n}
C {lab_pin.sym} 480 310 0 1 {name=l13 sig_type=std_logic lab=d2_x}
C {lab_pin.sym} 440 340 0 0 {name=l14 sig_type=std_logic lab=rst}
C {lab_pin.sym} 480 370 0 1 {name=l15 sig_type=std_logic lab=d2_x1}
C {lab_pin.sym} 480 340 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {reset breaks pull-up} 520 360 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 720 340 0 0 {name=Nd2p2 flavour=lvt nfin=3 nf=1 l=20n}
C {lab_pin.sym} 740 310 0 1 {name=l17 sig_type=std_logic lab=d2_a}
C {lab_pin.sym} 700 340 0 0 {name=l18 sig_type=std_logic lab=clk}
C {lab_pin.sym} 740 370 0 1 {name=l19 sig_type=std_logic lab=d2_x}
C {lab_pin.sym} 740 340 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 980 340 0 0 {name=Nd2n1 flavour=lvt nfin=2 nf=1 l=20n}
C {lab_pin.sym} 1000 310 0 1 {name=l21 sig_type=std_logic lab=d2_a}
C {lab_pin.sym} 960 340 0 0 {name=l22 sig_type=std_logic lab=o2}
C {lab_pin.sym} 1000 370 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 340 0 1 {name=l24 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 1240 340 0 0 {name=Nd2p3 flavour=lvt nfin=2 nf=1 l=20n}
C {lab_pin.sym} 1260 310 0 1 {name=l25 sig_type=std_logic lab=d2_b}
C {lab_pin.sym} 1220 340 0 0 {name=l26 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1260 370 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 340 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {precharge} 1300 360 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1500 340 0 0 {name=Nd2n2 flavour=lvt nfin=3 nf=1 l=20n}
C {lab_pin.sym} 1520 310 0 1 {name=l29 sig_type=std_logic lab=d2_b}
C {lab_pin.sym} 1480 340 0 0 {name=l30 sig_type=std_logic lab=d2_a}
C {lab_pin.sym} 1520 370 0 1 {name=l31 sig_type=std_logic lab=d2_y}
C {lab_pin.sym} 1520 340 0 1 {name=l32 sig_type=std_logic lab=vss}
T {3 fins: b falls within 15 ps} 1560 360 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1760 340 0 0 {name=Nd2n3 flavour=lvt nfin=3 nf=1 l=20n}
C {lab_pin.sym} 1780 310 0 1 {name=l33 sig_type=std_logic lab=d2_y}
C {lab_pin.sym} 1740 340 0 0 {name=l34 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1780 370 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 340 0 1 {name=l36 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 2020 340 0 0 {name=Nd2p4 flavour=lvt nfin=3 nf=1 l=20n}
C {lab_pin.sym} 2040 310 0 1 {name=l37 sig_type=std_logic lab=o2}
C {lab_pin.sym} 2000 340 0 0 {name=l38 sig_type=std_logic lab=d2_b}
C {lab_pin.sym} 2040 370 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2040 340 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 200 480 0 0 {name=Nd2n4 flavour=lvt nfin=3 nf=1 l=20n}
C {lab_pin.sym} 220 450 0 1 {name=l41 sig_type=std_logic lab=o2}
C {lab_pin.sym} 180 480 0 0 {name=l42 sig_type=std_logic lab=clk}
C {lab_pin.sym} 220 510 0 1 {name=l43 sig_type=std_logic lab=d2_z}
C {lab_pin.sym} 220 480 0 1 {name=l44 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 460 480 0 0 {name=Nd2n5 flavour=lvt nfin=3 nf=1 l=20n}
C {lab_pin.sym} 480 450 0 1 {name=l45 sig_type=std_logic lab=d2_z}
C {lab_pin.sym} 440 480 0 0 {name=l46 sig_type=std_logic lab=d2_b}
C {lab_pin.sym} 480 510 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 480 0 1 {name=l48 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 720 480 0 0 {name=Nd2nr1 flavour=lvt nfin=2 nf=1 l=20n}
C {lab_pin.sym} 740 450 0 1 {name=l49 sig_type=std_logic lab=d2_a}
C {lab_pin.sym} 700 480 0 0 {name=l50 sig_type=std_logic lab=rst}
C {lab_pin.sym} 740 510 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 480 0 1 {name=l52 sig_type=std_logic lab=vss}
T {reset: a low} 780 500 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 980 480 0 0 {name=Nd2pr2 flavour=lvt nfin=1 nf=1 l=20n}
C {lab_pin.sym} 1000 450 0 1 {name=l53 sig_type=std_logic lab=d2_b}
C {lab_pin.sym} 960 480 0 0 {name=l54 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 1000 510 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 480 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {reset: b high} 1040 500 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1240 480 0 0 {name=Nd2nr2 flavour=lvt nfin=2 nf=1 l=20n}
C {lab_pin.sym} 1260 450 0 1 {name=l57 sig_type=std_logic lab=o2}
C {lab_pin.sym} 1220 480 0 0 {name=l58 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1260 510 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 480 0 1 {name=l60 sig_type=std_logic lab=vss}
T {reset: output low} 1300 500 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 200 620 0 0 {name=Nc2ap flavour=lvt nfin=2 nf=1 l=20n}
C {lab_pin.sym} 220 590 0 1 {name=l61 sig_type=std_logic lab=c2b}
C {lab_pin.sym} 180 620 0 0 {name=l62 sig_type=std_logic lab=o2}
C {lab_pin.sym} 220 650 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 620 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {isolates dynamic node} 260 640 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 460 620 0 0 {name=Nc2an flavour=lvt nfin=2 nf=1 l=20n}
C {lab_pin.sym} 480 590 0 1 {name=l65 sig_type=std_logic lab=c2b}
C {lab_pin.sym} 440 620 0 0 {name=l66 sig_type=std_logic lab=o2}
C {lab_pin.sym} 480 650 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 620 0 1 {name=l68 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 720 620 0 0 {name=Nc2bp flavour=lvt nfin=3 nf=1 l=20n}
C {lab_pin.sym} 740 590 0 1 {name=l69 sig_type=std_logic lab=ck2}
C {lab_pin.sym} 700 620 0 0 {name=l70 sig_type=std_logic lab=c2b}
C {lab_pin.sym} 740 650 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 620 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {drives the second stage and ld} 780 640 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 980 620 0 0 {name=Nc2bn flavour=lvt nfin=3 nf=1 l=20n}
C {lab_pin.sym} 1000 590 0 1 {name=l73 sig_type=std_logic lab=ck2}
C {lab_pin.sym} 960 620 0 0 {name=l74 sig_type=std_logic lab=c2b}
C {lab_pin.sym} 1000 650 0 1 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 620 0 1 {name=l76 sig_type=std_logic lab=vss}
T {divide by four, clocked by ck2} 100 690 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 200 760 0 0 {name=Nd4p1 flavour=lvt nfin=3 nf=1 l=20n}
C {lab_pin.sym} 220 730 0 1 {name=l77 sig_type=std_logic lab=d4_x1}
C {lab_pin.sym} 180 760 0 0 {name=l78 sig_type=std_logic lab=o4}
C {lab_pin.sym} 220 790 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 760 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 460 760 0 0 {name=Nd4pr flavour=lvt nfin=3 nf=1 l=20n}
C {lab_pin.sym} 480 730 0 1 {name=l81 sig_type=std_logic lab=d4_x}
C {lab_pin.sym} 440 760 0 0 {name=l82 sig_type=std_logic lab=rst}
C {lab_pin.sym} 480 790 0 1 {name=l83 sig_type=std_logic lab=d4_x1}
C {lab_pin.sym} 480 760 0 1 {name=l84 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 720 760 0 0 {name=Nd4p2 flavour=lvt nfin=3 nf=1 l=20n}
C {lab_pin.sym} 740 730 0 1 {name=l85 sig_type=std_logic lab=d4_a}
C {lab_pin.sym} 700 760 0 0 {name=l86 sig_type=std_logic lab=ck2}
C {lab_pin.sym} 740 790 0 1 {name=l87 sig_type=std_logic lab=d4_x}
C {lab_pin.sym} 740 760 0 1 {name=l88 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 980 760 0 0 {name=Nd4n1 flavour=lvt nfin=2 nf=1 l=20n}
C {lab_pin.sym} 1000 730 0 1 {name=l89 sig_type=std_logic lab=d4_a}
C {lab_pin.sym} 960 760 0 0 {name=l90 sig_type=std_logic lab=o4}
C {lab_pin.sym} 1000 790 0 1 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 760 0 1 {name=l92 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 1240 760 0 0 {name=Nd4p3 flavour=lvt nfin=2 nf=1 l=20n}
C {lab_pin.sym} 1260 730 0 1 {name=l93 sig_type=std_logic lab=d4_b}
C {lab_pin.sym} 1220 760 0 0 {name=l94 sig_type=std_logic lab=ck2}
C {lab_pin.sym} 1260 790 0 1 {name=l95 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 760 0 1 {name=l96 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 1500 760 0 0 {name=Nd4n2 flavour=lvt nfin=3 nf=1 l=20n}
C {lab_pin.sym} 1520 730 0 1 {name=l97 sig_type=std_logic lab=d4_b}
C {lab_pin.sym} 1480 760 0 0 {name=l98 sig_type=std_logic lab=d4_a}
C {lab_pin.sym} 1520 790 0 1 {name=l99 sig_type=std_logic lab=d4_y}
C {lab_pin.sym} 1520 760 0 1 {name=l100 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 1760 760 0 0 {name=Nd4n3 flavour=lvt nfin=3 nf=1 l=20n}
C {lab_pin.sym} 1780 730 0 1 {name=l101 sig_type=std_logic lab=d4_y}
C {lab_pin.sym} 1740 760 0 0 {name=l102 sig_type=std_logic lab=ck2}
C {lab_pin.sym} 1780 790 0 1 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 760 0 1 {name=l104 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 2020 760 0 0 {name=Nd4p4 flavour=lvt nfin=3 nf=1 l=20n}
C {lab_pin.sym} 2040 730 0 1 {name=l105 sig_type=std_logic lab=o4}
C {lab_pin.sym} 2000 760 0 0 {name=l106 sig_type=std_logic lab=d4_b}
C {lab_pin.sym} 2040 790 0 1 {name=l107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2040 760 0 1 {name=l108 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 200 900 0 0 {name=Nd4n4 flavour=lvt nfin=3 nf=1 l=20n}
C {lab_pin.sym} 220 870 0 1 {name=l109 sig_type=std_logic lab=o4}
C {lab_pin.sym} 180 900 0 0 {name=l110 sig_type=std_logic lab=ck2}
C {lab_pin.sym} 220 930 0 1 {name=l111 sig_type=std_logic lab=d4_z}
C {lab_pin.sym} 220 900 0 1 {name=l112 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 460 900 0 0 {name=Nd4n5 flavour=lvt nfin=3 nf=1 l=20n}
C {lab_pin.sym} 480 870 0 1 {name=l113 sig_type=std_logic lab=d4_z}
C {lab_pin.sym} 440 900 0 0 {name=l114 sig_type=std_logic lab=d4_b}
C {lab_pin.sym} 480 930 0 1 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 900 0 1 {name=l116 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 720 900 0 0 {name=Nd4nr1 flavour=lvt nfin=2 nf=1 l=20n}
C {lab_pin.sym} 740 870 0 1 {name=l117 sig_type=std_logic lab=d4_a}
C {lab_pin.sym} 700 900 0 0 {name=l118 sig_type=std_logic lab=rst}
C {lab_pin.sym} 740 930 0 1 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 900 0 1 {name=l120 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 980 900 0 0 {name=Nd4pr2 flavour=lvt nfin=1 nf=1 l=20n}
C {lab_pin.sym} 1000 870 0 1 {name=l121 sig_type=std_logic lab=d4_b}
C {lab_pin.sym} 960 900 0 0 {name=l122 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 1000 930 0 1 {name=l123 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 900 0 1 {name=l124 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 1240 900 0 0 {name=Nd4nr2 flavour=lvt nfin=2 nf=1 l=20n}
C {lab_pin.sym} 1260 870 0 1 {name=l125 sig_type=std_logic lab=o4}
C {lab_pin.sym} 1220 900 0 0 {name=l126 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1260 930 0 1 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 900 0 1 {name=l128 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 200 1040 0 0 {name=Nc4ap flavour=lvt nfin=2 nf=1 l=20n}
C {lab_pin.sym} 220 1010 0 1 {name=l129 sig_type=std_logic lab=c4b}
C {lab_pin.sym} 180 1040 0 0 {name=l130 sig_type=std_logic lab=o4}
C {lab_pin.sym} 220 1070 0 1 {name=l131 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 1040 0 1 {name=l132 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 460 1040 0 0 {name=Nc4an flavour=lvt nfin=2 nf=1 l=20n}
C {lab_pin.sym} 480 1010 0 1 {name=l133 sig_type=std_logic lab=c4b}
C {lab_pin.sym} 440 1040 0 0 {name=l134 sig_type=std_logic lab=o4}
C {lab_pin.sym} 480 1070 0 1 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 1040 0 1 {name=l136 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 720 1040 0 0 {name=Nc4bp flavour=lvt nfin=3 nf=1 l=20n}
C {lab_pin.sym} 740 1010 0 1 {name=l137 sig_type=std_logic lab=ck4}
C {lab_pin.sym} 700 1040 0 0 {name=l138 sig_type=std_logic lab=c4b}
C {lab_pin.sym} 740 1070 0 1 {name=l139 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 1040 0 1 {name=l140 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 980 1040 0 0 {name=Nc4bn flavour=lvt nfin=3 nf=1 l=20n}
C {lab_pin.sym} 1000 1010 0 1 {name=l141 sig_type=std_logic lab=ck4}
C {lab_pin.sym} 960 1040 0 0 {name=l142 sig_type=std_logic lab=c4b}
C {lab_pin.sym} 1000 1070 0 1 {name=l143 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 1040 0 1 {name=l144 sig_type=std_logic lab=vss}
T {word load: ck2 and ck4 both low, one clk period in four} 100 1110 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 200 1180 0 0 {name=Nldp1 flavour=lvt nfin=3 nf=1 l=20n}
C {lab_pin.sym} 220 1150 0 1 {name=l145 sig_type=std_logic lab=ld_x}
C {lab_pin.sym} 180 1180 0 0 {name=l146 sig_type=std_logic lab=ck2}
C {lab_pin.sym} 220 1210 0 1 {name=l147 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 1180 0 1 {name=l148 sig_type=std_logic lab=vdd}
T {3-fin series pull-up} 260 1200 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 460 1180 0 0 {name=Nldp2 flavour=lvt nfin=3 nf=1 l=20n}
C {lab_pin.sym} 480 1150 0 1 {name=l149 sig_type=std_logic lab=ld}
C {lab_pin.sym} 440 1180 0 0 {name=l150 sig_type=std_logic lab=ck4}
C {lab_pin.sym} 480 1210 0 1 {name=l151 sig_type=std_logic lab=ld_x}
C {lab_pin.sym} 480 1180 0 1 {name=l152 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 720 1180 0 0 {name=Nldn1 flavour=lvt nfin=2 nf=1 l=20n}
C {lab_pin.sym} 740 1150 0 1 {name=l153 sig_type=std_logic lab=ld}
C {lab_pin.sym} 700 1180 0 0 {name=l154 sig_type=std_logic lab=ck2}
C {lab_pin.sym} 740 1210 0 1 {name=l155 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 1180 0 1 {name=l156 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 980 1180 0 0 {name=Nldn2 flavour=lvt nfin=2 nf=1 l=20n}
C {lab_pin.sym} 1000 1150 0 1 {name=l157 sig_type=std_logic lab=ld}
C {lab_pin.sym} 960 1180 0 0 {name=l158 sig_type=std_logic lab=ck4}
C {lab_pin.sym} 1000 1210 0 1 {name=l159 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 1180 0 1 {name=l160 sig_type=std_logic lab=vss}
T {read word clock, rises two clk periods after a load} 100 1250 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 200 1320 0 0 {name=Nrkp flavour=lvt nfin=4 nf=1 l=20n}
C {lab_pin.sym} 220 1290 0 1 {name=l161 sig_type=std_logic lab=rck}
C {lab_pin.sym} 180 1320 0 0 {name=l162 sig_type=std_logic lab=ck4}
C {lab_pin.sym} 220 1350 0 1 {name=l163 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 1320 0 1 {name=l164 sig_type=std_logic lab=vdd}
T {4 fins: the logic's capture flops} 260 1340 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 460 1320 0 0 {name=Nrkn flavour=lvt nfin=4 nf=1 l=20n}
C {lab_pin.sym} 480 1290 0 1 {name=l165 sig_type=std_logic lab=rck}
C {lab_pin.sym} 440 1320 0 0 {name=l166 sig_type=std_logic lab=ck4}
C {lab_pin.sym} 480 1350 0 1 {name=l167 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 1320 0 1 {name=l168 sig_type=std_logic lab=vss}
