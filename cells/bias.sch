v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 100 60 0 0 {name=p1 lab=iref}
C {ipin.sym} 220 60 0 0 {name=p2 lab=tx_en}
C {ipin.sym} 340 60 0 0 {name=p3 lab=rx_en}
C {opin.sym} 460 60 0 0 {name=p4 lab=nb_tx}
C {opin.sym} 580 60 0 0 {name=p5 lab=nb_rx}
C {iopin.sym} 700 60 0 0 {name=p6 lab=vdd_tx}
C {iopin.sym} 820 60 0 0 {name=p7 lab=vdd_rx}
C {iopin.sym} 940 60 0 0 {name=p8 lab=vss}
T {reference current in, biases the two error amplifiers only} 100 130 0 0 0.3 0.3 {}
C {asap7/nfet.sym} 200 200 0 0 {name=Niref flavour=lvt nfin=2 nf=1 l=60n}
C {lab_pin.sym} 220 170 0 1 {name=l1 sig_type=std_logic lab=iref}
C {lab_pin.sym} 180 200 0 0 {name=l2 sig_type=std_logic lab=iref}
C {lab_pin.sym} 220 230 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 200 0 1 {name=l4 sig_type=std_logic lab=vss}
C {capa.sym} 460 200 0 0 {name=Ciref value="\{50f*cs\}" m=1}
C {lab_pin.sym} 460 170 0 1 {name=l5 sig_type=std_logic lab=iref}
C {lab_pin.sym} 460 230 0 1 {name=l6 sig_type=std_logic lab=vss}
T {holds the mirror gate while a side wakes} 490 200 0 0 0.15 0.15 {}
T {transmit side, on its own supply} 100 270 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 200 340 0 0 {name=Nentxp flavour=lvt nfin=1 nf=1 l=20n}
C {lab_pin.sym} 220 310 0 1 {name=l7 sig_type=std_logic lab=enb_tx}
C {lab_pin.sym} 180 340 0 0 {name=l8 sig_type=std_logic lab=tx_en}
C {lab_pin.sym} 220 370 0 1 {name=l9 sig_type=std_logic lab=vdd_tx}
C {lab_pin.sym} 220 340 0 1 {name=l10 sig_type=std_logic lab=vdd_tx}
C {asap7/nfet.sym} 460 340 0 0 {name=Nentxn flavour=lvt nfin=1 nf=1 l=20n}
C {lab_pin.sym} 480 310 0 1 {name=l11 sig_type=std_logic lab=enb_tx}
C {lab_pin.sym} 440 340 0 0 {name=l12 sig_type=std_logic lab=tx_en}
C {lab_pin.sym} 480 370 0 1 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 340 0 1 {name=l14 sig_type=std_logic lab=vss}
C {res.sym} 720 340 0 0 {name=Rtoptx value="\{40k*rs\}" m=1}
C {lab_pin.sym} 720 310 0 1 {name=l15 sig_type=std_logic lab=vdd_tx}
C {lab_pin.sym} 720 370 0 1 {name=l16 sig_type=std_logic lab=vr_tx}
T {vr = 0.6 vdd, free of rs} 750 340 0 0 0.15 0.15 {}
C {res.sym} 980 340 0 0 {name=Rbottx value="\{60k*rs\}" m=1}
C {lab_pin.sym} 980 310 0 1 {name=l17 sig_type=std_logic lab=vr_tx}
C {lab_pin.sym} 980 370 0 1 {name=l18 sig_type=std_logic lab=db_tx}
C {asap7/nfet.sym} 1240 340 0 0 {name=Ndstx flavour=lvt nfin=6 nf=1 l=20n}
C {lab_pin.sym} 1260 310 0 1 {name=l19 sig_type=std_logic lab=db_tx}
C {lab_pin.sym} 1220 340 0 0 {name=l20 sig_type=std_logic lab=tx_en}
C {lab_pin.sym} 1260 370 0 1 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 340 0 1 {name=l22 sig_type=std_logic lab=vss}
T {divider off when disabled} 1300 360 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 200 480 0 0 {name=Ntltx flavour=lvt nfin=4 nf=1 l=60n}
C {lab_pin.sym} 220 450 0 1 {name=l23 sig_type=std_logic lab=tn_tx}
C {lab_pin.sym} 180 480 0 0 {name=l24 sig_type=std_logic lab=iref}
C {lab_pin.sym} 220 510 0 1 {name=l25 sig_type=std_logic lab=ts_tx}
C {lab_pin.sym} 220 480 0 1 {name=l26 sig_type=std_logic lab=vss}
T {ota tail, twice iref} 260 500 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 460 480 0 0 {name=Ntstx flavour=lvt nfin=4 nf=1 l=20n}
C {lab_pin.sym} 480 450 0 1 {name=l27 sig_type=std_logic lab=ts_tx}
C {lab_pin.sym} 440 480 0 0 {name=l28 sig_type=std_logic lab=tx_en}
C {lab_pin.sym} 480 510 0 1 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 480 0 1 {name=l30 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 720 480 0 0 {name=Niatx flavour=lvt nfin=4 nf=1 l=40n}
C {lab_pin.sym} 740 450 0 1 {name=l31 sig_type=std_logic lab=da_tx}
C {lab_pin.sym} 700 480 0 0 {name=l32 sig_type=std_logic lab=xr_tx}
C {lab_pin.sym} 740 510 0 1 {name=l33 sig_type=std_logic lab=tn_tx}
C {lab_pin.sym} 740 480 0 1 {name=l34 sig_type=std_logic lab=vss}
T {replica node in} 780 500 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 980 480 0 0 {name=Nibtx flavour=lvt nfin=4 nf=1 l=40n}
C {lab_pin.sym} 1000 450 0 1 {name=l35 sig_type=std_logic lab=pg_tx}
C {lab_pin.sym} 960 480 0 0 {name=l36 sig_type=std_logic lab=vr_tx}
C {lab_pin.sym} 1000 510 0 1 {name=l37 sig_type=std_logic lab=tn_tx}
C {lab_pin.sym} 1000 480 0 1 {name=l38 sig_type=std_logic lab=vss}
T {0.6 vdd in} 1040 500 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1240 480 0 0 {name=Nlatx flavour=lvt nfin=2 nf=1 l=100n}
C {lab_pin.sym} 1260 450 0 1 {name=l39 sig_type=std_logic lab=da_tx}
C {lab_pin.sym} 1220 480 0 0 {name=l40 sig_type=std_logic lab=da_tx}
C {lab_pin.sym} 1260 510 0 1 {name=l41 sig_type=std_logic lab=vdd_tx}
C {lab_pin.sym} 1260 480 0 1 {name=l42 sig_type=std_logic lab=vdd_tx}
T {long loads for gain} 1300 500 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1500 480 0 0 {name=Nlbtx flavour=lvt nfin=2 nf=1 l=100n}
C {lab_pin.sym} 1520 450 0 1 {name=l43 sig_type=std_logic lab=pg_tx}
C {lab_pin.sym} 1480 480 0 0 {name=l44 sig_type=std_logic lab=da_tx}
C {lab_pin.sym} 1520 510 0 1 {name=l45 sig_type=std_logic lab=vdd_tx}
C {lab_pin.sym} 1520 480 0 1 {name=l46 sig_type=std_logic lab=vdd_tx}
C {capa.sym} 1760 480 0 0 {name=Cctx value="\{100f*cs\}" m=1}
C {lab_pin.sym} 1760 450 0 1 {name=l47 sig_type=std_logic lab=vdd_tx}
C {lab_pin.sym} 1760 510 0 1 {name=l48 sig_type=std_logic lab=pg_tx}
T {dominant pole} 1790 480 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 200 620 0 0 {name=Nrptx flavour=lvt nfin=8 nf=3 l=60n}
C {lab_pin.sym} 220 590 0 1 {name=l49 sig_type=std_logic lab=xr_tx}
C {lab_pin.sym} 180 620 0 0 {name=l50 sig_type=std_logic lab=pg_tx}
C {lab_pin.sym} 220 650 0 1 {name=l51 sig_type=std_logic lab=vdd_tx}
C {lab_pin.sym} 220 620 0 1 {name=l52 sig_type=std_logic lab=vdd_tx}
T {replica: 0.6 vdd across the replica resistor} 260 640 0 0 0.15 0.15 {}
C {res.sym} 460 620 0 0 {name=Rreptx value="\{8.4k*rs\}" m=1}
C {lab_pin.sym} 460 590 0 1 {name=l53 sig_type=std_logic lab=xr_tx}
C {lab_pin.sym} 460 650 0 1 {name=l54 sig_type=std_logic lab=vss}
T {I = 0.6 vdd / (8.4k rs) = 50u at tt} 490 620 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 720 620 0 0 {name=Nmptx flavour=lvt nfin=8 nf=3 l=60n}
C {lab_pin.sym} 740 590 0 1 {name=l55 sig_type=std_logic lab=nb_tx}
C {lab_pin.sym} 700 620 0 0 {name=l56 sig_type=std_logic lab=pg_tx}
C {lab_pin.sym} 740 650 0 1 {name=l57 sig_type=std_logic lab=vdd_tx}
C {lab_pin.sym} 740 620 0 1 {name=l58 sig_type=std_logic lab=vdd_tx}
T {mirror of the replica current} 780 640 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 980 620 0 0 {name=Nreftx flavour=lvt nfin=4 nf=1 l=20n}
C {lab_pin.sym} 1000 590 0 1 {name=l59 sig_type=std_logic lab=nb_tx}
C {lab_pin.sym} 960 620 0 0 {name=l60 sig_type=std_logic lab=nb_tx}
C {lab_pin.sym} 1000 650 0 1 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 620 0 1 {name=l62 sig_type=std_logic lab=vss}
T {unit tail reference} 1040 640 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1240 620 0 0 {name=Nofftx flavour=lvt nfin=2 nf=1 l=20n}
C {lab_pin.sym} 1260 590 0 1 {name=l63 sig_type=std_logic lab=nb_tx}
C {lab_pin.sym} 1220 620 0 0 {name=l64 sig_type=std_logic lab=enb_tx}
C {lab_pin.sym} 1260 650 0 1 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 620 0 1 {name=l66 sig_type=std_logic lab=vss}
T {nb to 0 when disabled} 1300 640 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1500 620 0 0 {name=Nputx flavour=lvt nfin=2 nf=1 l=20n}
C {lab_pin.sym} 1520 590 0 1 {name=l67 sig_type=std_logic lab=pg_tx}
C {lab_pin.sym} 1480 620 0 0 {name=l68 sig_type=std_logic lab=tx_en}
C {lab_pin.sym} 1520 650 0 1 {name=l69 sig_type=std_logic lab=vdd_tx}
C {lab_pin.sym} 1520 620 0 1 {name=l70 sig_type=std_logic lab=vdd_tx}
T {receive side, on its own supply} 100 690 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 200 760 0 0 {name=Nenrxp flavour=lvt nfin=1 nf=1 l=20n}
C {lab_pin.sym} 220 730 0 1 {name=l71 sig_type=std_logic lab=enb_rx}
C {lab_pin.sym} 180 760 0 0 {name=l72 sig_type=std_logic lab=rx_en}
C {lab_pin.sym} 220 790 0 1 {name=l73 sig_type=std_logic lab=vdd_rx}
C {lab_pin.sym} 220 760 0 1 {name=l74 sig_type=std_logic lab=vdd_rx}
C {asap7/nfet.sym} 460 760 0 0 {name=Nenrxn flavour=lvt nfin=1 nf=1 l=20n}
C {lab_pin.sym} 480 730 0 1 {name=l75 sig_type=std_logic lab=enb_rx}
C {lab_pin.sym} 440 760 0 0 {name=l76 sig_type=std_logic lab=rx_en}
C {lab_pin.sym} 480 790 0 1 {name=l77 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 760 0 1 {name=l78 sig_type=std_logic lab=vss}
C {res.sym} 720 760 0 0 {name=Rtoprx value="\{40k*rs\}" m=1}
C {lab_pin.sym} 720 730 0 1 {name=l79 sig_type=std_logic lab=vdd_rx}
C {lab_pin.sym} 720 790 0 1 {name=l80 sig_type=std_logic lab=vr_rx}
C {res.sym} 980 760 0 0 {name=Rbotrx value="\{60k*rs\}" m=1}
C {lab_pin.sym} 980 730 0 1 {name=l81 sig_type=std_logic lab=vr_rx}
C {lab_pin.sym} 980 790 0 1 {name=l82 sig_type=std_logic lab=db_rx}
C {asap7/nfet.sym} 1240 760 0 0 {name=Ndsrx flavour=lvt nfin=6 nf=1 l=20n}
C {lab_pin.sym} 1260 730 0 1 {name=l83 sig_type=std_logic lab=db_rx}
C {lab_pin.sym} 1220 760 0 0 {name=l84 sig_type=std_logic lab=rx_en}
C {lab_pin.sym} 1260 790 0 1 {name=l85 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 760 0 1 {name=l86 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 200 900 0 0 {name=Ntlrx flavour=lvt nfin=4 nf=1 l=60n}
C {lab_pin.sym} 220 870 0 1 {name=l87 sig_type=std_logic lab=tn_rx}
C {lab_pin.sym} 180 900 0 0 {name=l88 sig_type=std_logic lab=iref}
C {lab_pin.sym} 220 930 0 1 {name=l89 sig_type=std_logic lab=ts_rx}
C {lab_pin.sym} 220 900 0 1 {name=l90 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 460 900 0 0 {name=Ntsrx flavour=lvt nfin=4 nf=1 l=20n}
C {lab_pin.sym} 480 870 0 1 {name=l91 sig_type=std_logic lab=ts_rx}
C {lab_pin.sym} 440 900 0 0 {name=l92 sig_type=std_logic lab=rx_en}
C {lab_pin.sym} 480 930 0 1 {name=l93 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 900 0 1 {name=l94 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 720 900 0 0 {name=Niarx flavour=lvt nfin=4 nf=1 l=40n}
C {lab_pin.sym} 740 870 0 1 {name=l95 sig_type=std_logic lab=da_rx}
C {lab_pin.sym} 700 900 0 0 {name=l96 sig_type=std_logic lab=xr_rx}
C {lab_pin.sym} 740 930 0 1 {name=l97 sig_type=std_logic lab=tn_rx}
C {lab_pin.sym} 740 900 0 1 {name=l98 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 980 900 0 0 {name=Nibrx flavour=lvt nfin=4 nf=1 l=40n}
C {lab_pin.sym} 1000 870 0 1 {name=l99 sig_type=std_logic lab=pg_rx}
C {lab_pin.sym} 960 900 0 0 {name=l100 sig_type=std_logic lab=vr_rx}
C {lab_pin.sym} 1000 930 0 1 {name=l101 sig_type=std_logic lab=tn_rx}
C {lab_pin.sym} 1000 900 0 1 {name=l102 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 1240 900 0 0 {name=Nlarx flavour=lvt nfin=2 nf=1 l=100n}
C {lab_pin.sym} 1260 870 0 1 {name=l103 sig_type=std_logic lab=da_rx}
C {lab_pin.sym} 1220 900 0 0 {name=l104 sig_type=std_logic lab=da_rx}
C {lab_pin.sym} 1260 930 0 1 {name=l105 sig_type=std_logic lab=vdd_rx}
C {lab_pin.sym} 1260 900 0 1 {name=l106 sig_type=std_logic lab=vdd_rx}
C {asap7/pfet.sym} 1500 900 0 0 {name=Nlbrx flavour=lvt nfin=2 nf=1 l=100n}
C {lab_pin.sym} 1520 870 0 1 {name=l107 sig_type=std_logic lab=pg_rx}
C {lab_pin.sym} 1480 900 0 0 {name=l108 sig_type=std_logic lab=da_rx}
C {lab_pin.sym} 1520 930 0 1 {name=l109 sig_type=std_logic lab=vdd_rx}
C {lab_pin.sym} 1520 900 0 1 {name=l110 sig_type=std_logic lab=vdd_rx}
C {capa.sym} 1760 900 0 0 {name=Ccrx value="\{100f*cs\}" m=1}
C {lab_pin.sym} 1760 870 0 1 {name=l111 sig_type=std_logic lab=vdd_rx}
C {lab_pin.sym} 1760 930 0 1 {name=l112 sig_type=std_logic lab=pg_rx}
C {asap7/pfet.sym} 200 1040 0 0 {name=Nrprx flavour=lvt nfin=8 nf=3 l=60n}
C {lab_pin.sym} 220 1010 0 1 {name=l113 sig_type=std_logic lab=xr_rx}
C {lab_pin.sym} 180 1040 0 0 {name=l114 sig_type=std_logic lab=pg_rx}
C {lab_pin.sym} 220 1070 0 1 {name=l115 sig_type=std_logic lab=vdd_rx}
C {lab_pin.sym} 220 1040 0 1 {name=l116 sig_type=std_logic lab=vdd_rx}
C {res.sym} 460 1040 0 0 {name=Rreprx value="\{8.4k*rs\}" m=1}
C {lab_pin.sym} 460 1010 0 1 {name=l117 sig_type=std_logic lab=xr_rx}
C {lab_pin.sym} 460 1070 0 1 {name=l118 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 720 1040 0 0 {name=Nmprx flavour=lvt nfin=8 nf=3 l=60n}
C {lab_pin.sym} 740 1010 0 1 {name=l119 sig_type=std_logic lab=nb_rx}
C {lab_pin.sym} 700 1040 0 0 {name=l120 sig_type=std_logic lab=pg_rx}
C {lab_pin.sym} 740 1070 0 1 {name=l121 sig_type=std_logic lab=vdd_rx}
C {lab_pin.sym} 740 1040 0 1 {name=l122 sig_type=std_logic lab=vdd_rx}
C {asap7/nfet.sym} 980 1040 0 0 {name=Nrefrx flavour=lvt nfin=4 nf=1 l=20n}
C {lab_pin.sym} 1000 1010 0 1 {name=l123 sig_type=std_logic lab=nb_rx}
C {lab_pin.sym} 960 1040 0 0 {name=l124 sig_type=std_logic lab=nb_rx}
C {lab_pin.sym} 1000 1070 0 1 {name=l125 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 1040 0 1 {name=l126 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 1240 1040 0 0 {name=Noffrx flavour=lvt nfin=2 nf=1 l=20n}
C {lab_pin.sym} 1260 1010 0 1 {name=l127 sig_type=std_logic lab=nb_rx}
C {lab_pin.sym} 1220 1040 0 0 {name=l128 sig_type=std_logic lab=enb_rx}
C {lab_pin.sym} 1260 1070 0 1 {name=l129 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 1040 0 1 {name=l130 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 1500 1040 0 0 {name=Npurx flavour=lvt nfin=2 nf=1 l=20n}
C {lab_pin.sym} 1520 1010 0 1 {name=l131 sig_type=std_logic lab=pg_rx}
C {lab_pin.sym} 1480 1040 0 0 {name=l132 sig_type=std_logic lab=rx_en}
C {lab_pin.sym} 1520 1070 0 1 {name=l133 sig_type=std_logic lab=vdd_rx}
C {lab_pin.sym} 1520 1040 0 1 {name=l134 sig_type=std_logic lab=vdd_rx}
