strobe receiver: duty, common-mode step, supply current on and off
.include models/sources.spice
.include models/channel9.spice
.param tdqs=100p tcm=4.75n on=1

* supplies; the receiver has its own so that its current is read alone
vddr vddr 0 {vdd}
vdd vdd 0 {vdd}

* bias from the reference current; on=0 takes rx_en low, and the bias cell
* pulls nb to 0
vbench vbench 0 {vdd}
xiref vbench iref iref_steady current=10u
vrxen rx_en 0 {on*vdd}
vtxen tx_en 0 0
xbias iref tx_en rx_en nb_tx nb vdd vdd 0 bias

* strobe as in the lane's reads; at tcm both legs step 20 mV down, the harder
* direction for the nmos input pair's tail
xdqs srcp srcn strobe_source delay={tdqs}
vcmp cmp srcp pwl(0 0 {tcm} 0 {tcm+21p} -20m)
vcmn cmn srcn pwl(0 0 {tcm} 0 {tcm+21p} -20m)
xchp cmp dqsp 0 channel9
xchn cmn dqsn 0 channel9

xrx dqsp dqsn strobe nb vddr 0 strobe_rx

* next stage: dly_line at the lane's code 40
vd0 dly0 0 0
vd1 dly1 0 0
vd2 dly2 0 0
vd3 dly3 0 {vdd}
vd4 dly4 0 0
vd5 dly5 0 {vdd}
vd6 dly6 0 0
xdly strobe dstrobe dly0 dly1 dly2 dly3 dly4 dly5 dly6 vdd 0 dly_line

* the strobe pins' pads, as pilmux_afe has them, and wire loads on nets between blocks
xpadqp dqsp 0 pad
xpadqn dqsn 0 pad
cw1 dqsp 0 {cw*cs}
cw2 dqsn 0 {cw*cs}
cw3 nb 0 {cw*cs}
cw4 strobe 0 {cw*cs}
cw5 dstrobe 0 {cw*cs}
cw6 iref 0 {cw*cs}
cw7 nb_tx 0 {cw*cs}

* the sparse solver's newton from zero ends in nan at ff 0 C once the bias cell's loop is in the deck
* (the bias cell alone converges); klu reaches the same point, nb as the bias bench has it
.option klu

.control
tran 0.5p 6.9n 0 1p

* seven periods before the step and seven after it has settled at the pins,
* each edge timed from the start of its own source period. the channels' slow
* tail moves the strobe's mean for about 4 ns after it starts, which alone
* moves the edges by 1.5 ps, so the first window starts at 4 ns
let period = 1/7e9
let vh = v(vdd)[0]/2
let edges = 7
let first = 28*period
let later = 40*period
let rise = vector(2*edges)
let fall = vector(2*edges)
let found = 0
let k = 0
while k < 2*edges
  let start = first + k*period
  if k >= edges
    let start = later + (k - edges)*period
  end
  let tr = 0
  let tf = 0
  meas tran tr when v(strobe)=$&vh rise=1 from=$&start
  meas tran tf when v(strobe)=$&vh fall=1 from=$&tr
  if tr > start
    if tf > tr
      let rise[k] = tr - start
      let fall[k] = tf - start
      let found = found + 1
    end
  end
  let k = k + 1
end

let stop = first + edges*period
meas tran ion avg i(vddr) from=$&first to=$&stop
if found = 2*edges
  let rise_shift_ps = (mean(rise[edges,2*edges-1]) - mean(rise[0,edges-1]))*1e12
  let fall_shift_ps = (mean(fall[edges,2*edges-1]) - mean(fall[0,edges-1]))*1e12
  let cm_shift_ps = max(abs(rise_shift_ps), abs(fall_shift_ps))
  let duty_pct = 100*mean(fall[0,edges-1] - rise[0,edges-1])/period
  let power_uw = -ion*v(vddr)[0]*1e6
  print rise_shift_ps fall_shift_ps cm_shift_ps duty_pct power_uw
else
  echo "no figures: a strobe output edge is missing"
end

* off: nb at 0, strobe held at its starting level
alterparam on=0
reset
op
let off_ua = -i(vddr)*1e6
let off_out_v = v(strobe)
print off_ua off_out_v
.endc
.end
