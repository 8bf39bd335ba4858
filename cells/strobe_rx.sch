v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=dqsp}
C {lab_pin.sym} -400 0 0 0 {name=l2 sig_type=std_logic lab=dqsp}
C {ipin.sym} -400 80 0 0 {name=p3 lab=dqsn}
C {lab_pin.sym} -400 80 0 0 {name=l4 sig_type=std_logic lab=dqsn}
C {opin.sym} -400 160 0 0 {name=p5 lab=out}
C {lab_pin.sym} -400 160 0 0 {name=l6 sig_type=std_logic lab=out}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vdd}
C {lab_pin.sym} -400 240 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {iopin.sym} -400 320 0 0 {name=p9 lab=vss}
C {lab_pin.sym} -400 320 0 0 {name=l10 sig_type=std_logic lab=vss}
C {res.sym} 0 0 0 0 {name=Rtp value="\{50*rs\}" footprint=1206 device=resistor m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l11 sig_type=std_logic lab=dqsp}
C {lab_pin.sym} 0 30 0 0 {name=l12 sig_type=std_logic lab=ct}
T {2 x 50 ohm differential termination} 30 -10 0 0 0.2 0.2 {}
C {res.sym} 0 120 0 0 {name=Rtn value="\{50*rs\}" footprint=1206 device=resistor m=1}
C {lab_pin.sym} 0 90 0 0 {name=l13 sig_type=std_logic lab=dqsn}
C {lab_pin.sym} 0 150 0 0 {name=l14 sig_type=std_logic lab=ct}
C {capa.sym} 0 240 0 0 {name=Cct m=1 value="\{1p*cs\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 210 0 0 {name=l15 sig_type=std_logic lab=ct}
C {lab_pin.sym} 0 270 0 0 {name=l16 sig_type=std_logic lab=vss}
T {centre tap decoupling, no dc path to vddq} 30 230 0 0 0.2 0.2 {}
C {capa.sym} 0 360 0 0 {name=Cacp m=1 value="\{50f*cs\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 330 0 0 {name=l17 sig_type=std_logic lab=dqsp}
C {lab_pin.sym} 0 390 0 0 {name=l18 sig_type=std_logic lab=ap}
T {matches the n leg's input} 30 350 0 0 0.2 0.2 {}
C {res.sym} 0 480 0 0 {name=Rfp value="\{50k*rs\}" footprint=1206 device=resistor m=1}
C {lab_pin.sym} 0 450 0 0 {name=l19 sig_type=std_logic lab=bp}
C {lab_pin.sym} 0 510 0 0 {name=l20 sig_type=std_logic lab=ap}
C {res.sym} 0 600 0 0 {name=Rbp value="\{10meg*rs\}" footprint=1206 device=resistor m=1}
C {lab_pin.sym} 0 570 0 0 {name=l21 sig_type=std_logic lab=ap}
C {lab_pin.sym} 0 630 0 0 {name=l22 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 0 720 0 0 {name=Napp flavour=lvt nfin=3 nf=1 l=20n}
C {lab_pin.sym} 20 690 0 0 {name=l23 sig_type=std_logic lab=bp}
C {lab_pin.sym} -20 720 0 1 {name=l24 sig_type=std_logic lab=ap}
C {lab_pin.sym} 20 750 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 720 0 0 {name=l26 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 0 840 0 0 {name=Napn flavour=lvt nfin=2 nf=1 l=20n}
C {lab_pin.sym} 20 810 0 0 {name=l27 sig_type=std_logic lab=bp}
C {lab_pin.sym} -20 840 0 1 {name=l28 sig_type=std_logic lab=ap}
C {lab_pin.sym} 20 870 0 0 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 840 0 0 {name=l30 sig_type=std_logic lab=vss}
C {capa.sym} 0 960 0 0 {name=Cacn m=1 value="\{50f*cs\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 930 0 0 {name=l31 sig_type=std_logic lab=dqsn}
C {lab_pin.sym} 0 990 0 0 {name=l32 sig_type=std_logic lab=an}
T {ac coupling, corner ~0.3 GHz} 30 950 0 0 0.2 0.2 {}
C {res.sym} 0 1080 0 0 {name=Rfn value="\{50k*rs\}" footprint=1206 device=resistor m=1}
C {lab_pin.sym} 0 1050 0 0 {name=l33 sig_type=std_logic lab=bn}
C {lab_pin.sym} 0 1110 0 0 {name=l34 sig_type=std_logic lab=an}
T {self-bias at trip point: duty follows the strobe} 30 1070 0 0 0.2 0.2 {}
C {res.sym} 400 0 0 0 {name=Rbn value="\{10meg*rs\}" footprint=1206 device=resistor m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l35 sig_type=std_logic lab=an}
C {lab_pin.sym} 400 30 0 0 {name=l36 sig_type=std_logic lab=vss}
T {idle strobe: out held high; moves duty <0.3%} 430 -10 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 400 120 0 0 {name=Nanp flavour=lvt nfin=3 nf=1 l=20n}
C {lab_pin.sym} 420 90 0 0 {name=l37 sig_type=std_logic lab=bn}
C {lab_pin.sym} 380 120 0 1 {name=l38 sig_type=std_logic lab=an}
C {lab_pin.sym} 420 150 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 120 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {gain stage, trip at vdd/2: duty symmetric} 490 110 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 400 240 0 0 {name=Nann flavour=lvt nfin=2 nf=1 l=20n}
C {lab_pin.sym} 420 210 0 0 {name=l41 sig_type=std_logic lab=bn}
C {lab_pin.sym} 380 240 0 1 {name=l42 sig_type=std_logic lab=an}
C {lab_pin.sym} 420 270 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 240 0 0 {name=l44 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 400 360 0 0 {name=Nbnp flavour=lvt nfin=3 nf=1 l=20n}
C {lab_pin.sym} 420 330 0 0 {name=l45 sig_type=std_logic lab=cn}
C {lab_pin.sym} 380 360 0 1 {name=l46 sig_type=std_logic lab=bn}
C {lab_pin.sym} 420 390 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 360 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 400 480 0 0 {name=Nbnn flavour=lvt nfin=2 nf=1 l=20n}
C {lab_pin.sym} 420 450 0 0 {name=l49 sig_type=std_logic lab=cn}
C {lab_pin.sym} 380 480 0 1 {name=l50 sig_type=std_logic lab=bn}
C {lab_pin.sym} 420 510 0 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 480 0 0 {name=l52 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 400 600 0 0 {name=Ncnp flavour=lvt nfin=6 nf=1 l=20n}
C {lab_pin.sym} 420 570 0 0 {name=l53 sig_type=std_logic lab=out}
C {lab_pin.sym} 380 600 0 1 {name=l54 sig_type=std_logic lab=cn}
C {lab_pin.sym} 420 630 0 0 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 600 0 0 {name=l56 sig_type=std_logic lab=vdd}
T {drives dly_line: out is dqsn inverted three times} 490 590 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 400 720 0 0 {name=Ncnn flavour=lvt nfin=4 nf=1 l=20n}
C {lab_pin.sym} 420 690 0 0 {name=l57 sig_type=std_logic lab=out}
C {lab_pin.sym} 380 720 0 1 {name=l58 sig_type=std_logic lab=cn}
C {lab_pin.sym} 420 750 0 0 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 720 0 0 {name=l60 sig_type=std_logic lab=vss}
