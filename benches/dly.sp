strobe delay: lane strobe through strobe_rx into dly_line, loaded by ck_split, all 128 codes in one run
.include models/sources.spice
.include models/channel9.spice
.param tp={1/7e9} hold=5 tstart=4.56n settle=100p tedge=20p
.csparam tp={tp} hold={hold} tstart={tstart} settle={settle}

* no operating point: the bench starts unpowered and the supplies ramp, so every state
* is one the circuit takes by itself
vdd vdd 0 pwl(0 0 100p {vdd})

* bias stand-in: bench current into the reference device
ib vdd nb pwl(0 0 100p {50u*vdd/0.7/rs})
Nref nb nb 0 0 nmos_lvt nfin=4 nf=1 l=20n

* strobe as in the lane: pod legs at the dram, one channel ladder a leg
xdqs srcp srcn strobe_source
xchp srcp dqsp 0 channel9
xchn srcn dqsn 0 channel9

* code counter: code k from tstart+(k-1)*hold*tp, every bit switching together. the channels'
* slow tail moves the strobe's edges for about 4 ns, so code 0 starts timing at 3.85 ns. a code is
* held five periods, so at ss 110 C with 2x wires an edge that enters the line after the
* settling time still leaves it before the next change
vd0 dly0 0 pulse(0 {vdd} {tstart} {tedge} {tedge} {hold*tp-tedge} {2*hold*tp})
vd1 dly1 0 pulse(0 {vdd} {tstart+hold*tp} {tedge} {tedge} {2*hold*tp-tedge} {4*hold*tp})
vd2 dly2 0 pulse(0 {vdd} {tstart+3*hold*tp} {tedge} {tedge} {4*hold*tp-tedge} {8*hold*tp})
vd3 dly3 0 pulse(0 {vdd} {tstart+7*hold*tp} {tedge} {tedge} {8*hold*tp-tedge} {16*hold*tp})
vd4 dly4 0 pulse(0 {vdd} {tstart+15*hold*tp} {tedge} {tedge} {16*hold*tp-tedge} {32*hold*tp})
vd5 dly5 0 pulse(0 {vdd} {tstart+31*hold*tp} {tedge} {tedge} {32*hold*tp-tedge} {64*hold*tp})
vd6 dly6 0 pulse(0 {vdd} {tstart+63*hold*tp} {tedge} {tedge} {64*hold*tp-tedge} {128*hold*tp})

xrx dqsp dqsn strobe nb vdd 0 strobe_rx
xdl strobe dstrobe dly0 dly1 dly2 dly3 dly4 dly5 dly6 vdd 0 dly_line

* the line's load: ck_split's front, every device of ck_split that drives ta, t0, ca, c0, tb, t,
* cb or c, with their wire loads, as benches/dly.py takes them from ck_split's netlist. What lies
* behind t and c (the swap latches, the gating and the trim) does not load the line's output, and
* the whole of ck_split with its slicer, rx_div and deser4 clock loads cost half of the run
xck dstrobe vdd 0 ck_split_front

cw1 dqsp 0 {cw*cs}
cw2 dqsn 0 {cw*cs}
cw3 strobe 0 {cw*cs}
cw4 dstrobe 0 {cw*cs}
cw7 nb 0 {cw*cs}

* trtol 20 halves the run time and moves no delay by more than 0.01 ps. A 2 ps step puts every
* edge about 1 ps later than a 1 ps step, the same at every code (clk_e's edges at tt, 0.13 ps apart
* at most over 52), so steps and range stand. Where ngspice gives this transient up (ff 0 C did),
* benches/dly.py runs the deck once more at 1 ps
.option rshunt=1e9 trtol=20
.tran 0.5p {tstart+127*hold*tp+0.7n} 0 2p uic

.control
run
let vh = vecmax(v(vdd))/2
let vdq = v(dqsp) - v(dqsn)
let nc = 128
let delay = vector(nc)*0
let edges = vector(nc)*0
let broken = 0

* an edge is followed from the strobe_rx output through every fourth line node, each hop
* shorter than a period so that no edge is taken for its neighbour. it counts for a code
* if it entered the line once the code had settled and left it before the next code. a code's
* delay runs from the strobe pins' differential crossing to the line's output
let c = 0
while c < nc
  let tcode = tstart + (c - 1)*hold*tp
  let tnext = tcode + hold*tp
  let tfrom = tcode + settle
  let more = 1
  while more > 0
    let tin = 0
    meas tran tin when v(strobe)=$&vh rise=1 td=$&tfrom
    if tin > tnext
      let more = 0
    else
      let tback = tin - tp
      let tref = 0
      let tl4 = 0
      let tl8 = 0
      let tl12 = 0
      let tl16 = 0
      let tl20 = 0
      let tout = 0
      meas tran tref when vdq=0 rise=1 td=$&tback
      meas tran tl4 when v(xdl.l4)=$&vh fall=1 td=$&tin
      meas tran tl8 when v(xdl.l8)=$&vh fall=1 td=$&tl4
      meas tran tl12 when v(xdl.l12)=$&vh fall=1 td=$&tl8
      meas tran tl16 when v(xdl.l16)=$&vh fall=1 td=$&tl12
      meas tran tl20 when v(xdl.l20)=$&vh fall=1 td=$&tl16
      meas tran tout when v(dstrobe)=$&vh rise=1 td=$&tl20
      let ordered = (tin gt tfrom) and (tref gt tback) and (tref lt tin) and (tl4 gt tin) and (tl8 gt tl4)
      let ordered = ordered and (tl12 gt tl8) and (tl16 gt tl12) and (tl20 gt tl16) and (tout gt tl20)
      if ordered = 0
        let broken = broken + 1
        let more = 0
      else
        if tout < tnext
          let delay[c] = delay[c] + tout - tref
          let edges[c] = edges[c] + 1
          let tfrom = tin + tp/2
        else
          let more = 0
        end
      end
    end
  end
  if edges[c] > 0
    let delay[c] = delay[c]/edges[c]
  end
  let dps = delay[c]*1e12
  let ne = edges[c]
  echo "code $&c delay $&dps ps over $&ne edges"
  let c = c + 1
end

if (vecmin(edges) gt 0) and (broken eq 0)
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
  echo "no figures: a code without a whole edge through the line"
end
.endc
.end
