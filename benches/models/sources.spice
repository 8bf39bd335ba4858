* bench sources: each enters through a real impedance with real edges
* edge is the 0-100% time of a linear edge, so 10-90% is 0.8 of it
* levels default to the corner's vdd and vddq parameters

* a trapezoid from 0 to 1 V at w, as pulse(0 1 delay edge edge duty/freq-edge 1/freq) gives it, written
* as an expression of time: ngspice cuts its step at every corner of a pulse source, and three
* clocks' corners held the lane's write run to about 1 ps steps; without them the step follows the
* truncation error. The sources below scale it; tests/test_sources.py holds them equal to pulse
* sources
.subckt trapezoid w params: freq=7e9 edge=21p delay=0 duty=0.5
bw w 0 v = u(time - ({delay})) * max(0, min(1, min(((time - ({delay})) * ({freq})
+ - floor((time - ({delay})) * ({freq}))) / ({edge * freq}), (({duty}) + ({edge * freq}) - ((time - ({delay})) * ({freq})
+ - floor((time - ({delay})) * ({freq})))) / ({edge * freq}))))
.ends trapezoid

* differential cml clock below vdd, 50 ohm a leg
* outp rises at delay; the legs cross at top - swing/2
* each leg's level at time 0 is a dc source and the trapezoid only adds the clock, so it is zero at
* the operating point, whose source stepping scales independent sources alone
.subckt cml_clock outp outn params: freq=14e9 swing=0.3 edge=12p delay=0 duty=0.5 top={vdd}
xw w trapezoid freq={freq} edge={edge} delay={delay} duty={duty}
vp0 sp0 0 dc {top - swing}
vn0 sn0 0 dc {top}
bp sp sp0 v = ({swing}) * v(w)
bn sn sn0 v = -({swing}) * v(w)
rp sp outp 50
rn sn outn 50
.ends cml_clock

* forwarded read strobe at the dram: two pod legs of 40 ohm, 0 to vddq, each onto a 200 fF pin
* farp rises at delay; the bench puts one channel ladder on each leg
* the trapezoid on a dc source for each leg's level at time 0, as cml_clock
.subckt strobe_source farp farn params: freq=7e9 edge=21p delay=0 duty=0.5 level={vddq}
xw w trapezoid freq={freq} edge={edge} delay={delay} duty={duty}
vn0 sn0 0 dc {level}
bp sp 0 v = ({level}) * v(w)
bn sn sn0 v = -({level}) * v(w)
rp sp farp 40
rn sn farn 40
* the dram's strobe pins carry the same pad capacitance as its dq pin (dram_pin.spice), which is the
* dram's own and does not follow the ip's corners
cpadp farp 0 200f
cpadn farn 0 200f
.ends strobe_source

* reference current from vdd into a diode-connected nmos
* rout is the source's own output resistance; the current ramps up over rise
.subckt iref_source vdd out params: current=50u rout=1meg cout=20f rise=200p
ii vdd out pwl(0 0 {rise} {current})
ro vdd out {rout}
co out 0 {cout}
.ends iref_source

* the same, already flowing at the operating point, so a long run starts settled
.subckt iref_steady vdd out params: current=10u rout=1meg cout=20f
ii vdd out dc {current}
ro vdd out {rout}
co out 0 {cout}
.ends iref_steady

* the same, drawn out of a diode-connected pmos to vss
.subckt iref_sink out vss params: current=50u rout=1meg cout=20f rise=200p
ii out vss pwl(0 0 {rise} {current})
ro out vss {rout}
co out vss {cout}
.ends iref_sink
