strobe delay: lane strobe through strobe_rx into dly_line, loaded by ck_split, all 128 codes in one run
.include models/sources.spice
.include models/channel9.spice
.param tp={1/7e9} tfirst=5.85n settle=100p settle_high=400p tlast=150n
.csparam tp={tp} tfirst={tfirst} settle={settle} settle_high={settle_high}

* no operating point: the bench starts unpowered and the supplies ramp, so every state
* is one the circuit takes by itself
vdd vdd 0 pwl(0 0 100p {vdd})

* the bias cell from the lane's 10 uA reference, receive side on and transmit side off, as in the
* lane's reads; it wakes with the supply ramp and settles within 4.5 ns at every corner (docs/bias.md)
xiref vdd iref iref_steady current=10u
xbias iref 0 vdd nb_tx nb vdd vdd 0 bias

* strobe as in the lane: pod legs at the dram, one channel ladder a leg
xdqs srcp srcn strobe_source
xchp srcp dqsp 0 channel9
xchn srcn dqsn 0 channel9

* the code: seven dc sources that the control section alters, each through 1 kohm into 9 fF, a
* 20 ps edge like a logic flip-flop's. Code k is set as soon as the edge timed at code k-1 has
* left the line, so a code lasts as long as its own edge needs and no longer
vd0 dly0s 0 dc 0
vd1 dly1s 0 dc 0
vd2 dly2s 0 dc 0
vd3 dly3s 0 dc 0
vd4 dly4s 0 dc 0
vd5 dly5s 0 dc 0
vd6 dly6s 0 dc 0
rd0 dly0s dly0 1k
rd1 dly1s dly1 1k
rd2 dly2s dly2 1k
rd3 dly3s dly3 1k
rd4 dly4s dly4 1k
rd5 dly5s dly5 1k
rd6 dly6s dly6 1k
cd0 dly0 0 9f
cd1 dly1 0 9f
cd2 dly2 0 9f
cd3 dly3 0 9f
cd4 dly4 0 9f
cd5 dly5 0 9f
cd6 dly6 0 9f

xrx dqsp dqsn strobe nb vdd 0 strobe_rx
xdl strobe dstrobe dly0 dly1 dly2 dly3 dly4 dly5 dly6 vdd 0 dly_line

* the line's load: ck_split's front, every device of ck_split that drives ta, t0, ca, c0, tb, t,
* cb or c, with their wire loads, as benches/dly.py takes them from ck_split's netlist. What lies
* behind t and c (the swap latches, the gating and the trim) does not load the line's output, and
* the whole of ck_split with its slicer, rx_div and deser4 clock loads cost half of the run
xck dstrobe vdd 0 ck_split_front

* the strobe pins' pads, as pilmux_afe has them
xpadqp dqsp 0 pad
xpadqn dqsn 0 pad
cw1 dqsp 0 {cw*cs}
cw2 dqsn 0 {cw*cs}
cw3 strobe 0 {cw*cs}
cw4 dstrobe 0 {cw*cs}
cw7 nb 0 {cw*cs}
cw8 nb_tx 0 {cw*cs}
cw9 iref 0 {cw*cs}

* trtol 20 halved the run time of the former 20-stage line's deck and moved no delay by more than
* 0.01 ps. With the 32-stage line the 2 ps step scatters the code delays at ff by a few tenths of a
* picosecond against a 1 ps step (docs/strobe.md); a transient that gives up fails the bench. KLU
* takes about 7% less time than the sparse solver here, and only the vectors below are kept
.save v(strobe) v(dqsp) v(dqsn) v(xdl.l4) v(xdl.l8) v(xdl.l12) v(xdl.l16) v(xdl.l20) v(xdl.l24) v(xdl.l28) v(xdl.l32) v(dstrobe) v(vdd)
.option trtol=20 klu
.tran 0.5p {tlast} 0 2p uic

.control
let nc = 128
let delay = vector(nc)*0
let broken = 0
let dprev = 0

* the channels' slow tail moves the strobe's edges for about 4 ns and the bias settles within 4.5 ns
* of the supply ramp: code 0 is timed from tfirst
* a pause can end exactly at its time, which the checks below allow for by a femtosecond
stop when time > $&tfirst
run
let twait = tfirst
let tnow = time[length(time) - 1]
if tnow < twait - 1e-15
  echo "the transient stopped at $&tnow s, short of its pause at $&twait s"
  quit
end
let vh = vecmax(v(vdd))/2

* the strobe at the line's input rises once a period: the rise before tfirst sets its phase, and
* each timed edge sets it again
let tback = tfirst - tp
let tphase = 0
meas tran tphase when v(strobe)=$&vh rise=1 td=$&tback

* for each code: the timed edge is the first rise at the line's input that the strobe's phase
* puts 5 ps or more after the code has settled. A code settles in 100 ps, or in 400 ps where bit 3
* or a higher bit changes: those control nets carry 8 to 64 times the gate load, and at ss 110 C
* with doubled wires an edge 145 ps after code 64 was set came 0.4 ps early. The run goes on until
* the timed edge has entered (it is looked for from 20 ps before its time, so no earlier rise is
* taken for it), then until 40 ps past the exit that the last code's delay predicts (the first
* code waits 800 ps). The edge is followed from strobe_rx's output through every fourth line
* node, each hop shorter than a period so that no edge is taken for its neighbour, and its delay
* runs from the strobe pins' differential crossing to the line's output. Then the next code is set
let c = 0
while c < nc
  let now = time[length(time) - 1]
  if c > 0
    let rest = c
    let l0 = (rest - 2*floor(rest/2))*2*vh
    let rest = floor(rest/2)
    let l1 = (rest - 2*floor(rest/2))*2*vh
    let rest = floor(rest/2)
    let l2 = (rest - 2*floor(rest/2))*2*vh
    let rest = floor(rest/2)
    let l3 = (rest - 2*floor(rest/2))*2*vh
    let rest = floor(rest/2)
    let l4 = (rest - 2*floor(rest/2))*2*vh
    let rest = floor(rest/2)
    let l5 = (rest - 2*floor(rest/2))*2*vh
    let rest = floor(rest/2)
    let l6 = (rest - 2*floor(rest/2))*2*vh
    alter vd0 dc = $&l0
    alter vd1 dc = $&l1
    alter vd2 dc = $&l2
    alter vd3 dc = $&l3
    alter vd4 dc = $&l4
    alter vd5 dc = $&l5
    alter vd6 dc = $&l6
  end
  let tfrom = now + settle
  if (c > 0) and (c - 8*floor(c/8) = 0)
    let tfrom = now + settle_high
  end
  let tenter = tphase + tp*ceil((tfrom + 5e-12 - tphase)/tp)
  let twait = tenter + 10e-12
  let tlook = tenter - 20e-12
  delete all
  stop when time > $&twait
  resume
  let tnow = time[length(time) - 1]
  if tnow < twait - 1e-15
    echo "the transient stopped at $&tnow s, short of its pause at $&twait s"
    quit
  end
  let tin = 0
  meas tran tin when v(strobe)=$&vh rise=1 td=$&tlook
  let wait = 800e-12
  if dprev > 0
    let wait = dprev + 40e-12
  end
  let twait = tin + wait
  delete all
  stop when time > $&twait
  resume
  let tnow = time[length(time) - 1]
  if tnow < twait - 1e-15
    echo "the transient stopped at $&tnow s, short of its pause at $&twait s"
    quit
  end
  let tback = tin - tp
  let tref = 0
  let tl4 = 0
  let tl8 = 0
  let tl12 = 0
  let tl16 = 0
  let tl20 = 0
  let tl24 = 0
  let tl28 = 0
  let tl32 = 0
  let tout = 0
  let vdq = v(dqsp) - v(dqsn)
  meas tran tref when vdq=0 rise=1 td=$&tback
  meas tran tl4 when v(xdl.l4)=$&vh fall=1 td=$&tin
  meas tran tl8 when v(xdl.l8)=$&vh fall=1 td=$&tl4
  meas tran tl12 when v(xdl.l12)=$&vh fall=1 td=$&tl8
  meas tran tl16 when v(xdl.l16)=$&vh fall=1 td=$&tl12
  meas tran tl20 when v(xdl.l20)=$&vh fall=1 td=$&tl16
  meas tran tl24 when v(xdl.l24)=$&vh fall=1 td=$&tl20
  meas tran tl28 when v(xdl.l28)=$&vh fall=1 td=$&tl24
  meas tran tl32 when v(xdl.l32)=$&vh fall=1 td=$&tl28
  meas tran tout when v(dstrobe)=$&vh rise=1 td=$&tl32
  let ordered = (tin gt tfrom) and (tin gt tenter - 5e-12) and (tin lt tenter + 5e-12) and (tref gt tback) and (tref lt tin) and (tl4 gt tin)
  let ordered = ordered and (tl8 gt tl4) and (tl12 gt tl8) and (tl16 gt tl12) and (tl20 gt tl16) and (tl24 gt tl20)
  let ordered = ordered and (tl28 gt tl24) and (tl32 gt tl28) and (tout gt tl32)
  let ordered = ordered and (tout lt twait)
  if ordered = 0
    let broken = broken + 1
  end
  let delay[c] = tout - tref
  let dprev = tout - tin
  let tphase = tin
  let dps = delay[c]*1e12
  let sps = (tin - now)*1e12
  echo "code $&c delay $&dps ps, entered $&sps ps after the code was set"
  let c = c + 1
end
let tend = time[length(time) - 1]
echo transient_end $&tend

if broken eq 0
  let step = vector(nc - 1)
  let n = 0
  while n < nc - 1
    let step[n] = delay[n + 1] - delay[n]
    let n = n + 1
  end
  let range_ps = (delay[nc - 1] - delay[0])*1e12
  let step_max_ps = vecmax(step)*1e12
  let step_min_ps = vecmin(step)*1e12
  let monotonic = 0
  if step_min_ps > 0
    let monotonic = 1
  end
  print range_ps step_max_ps step_min_ps monotonic
else
  echo "no figures: $&broken codes' edges could not be followed through the line"
end
.endc
.end
