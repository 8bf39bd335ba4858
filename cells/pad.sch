v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=pad}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {capa.sym} 0 0 0 0 {name=C1 value="\{150f*cs\}" m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l3 sig_type=std_logic lab=pad}
C {lab_pin.sym} 0 30 0 0 {name=l4 sig_type=std_logic lab=vss}
T {bump, pad and esd stand-in} 40 -10 0 0 0.2 0.2 {}
