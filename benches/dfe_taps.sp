dfe tap staircase: two static copies of dfe_sum on the ctle, feedback held low and high, stepped through codes 0..31
.param vdd=0.7 vddq=0.7 rs=1 cs=1 cw=0.15f
.param tc=250p
.csparam tc={tc}
.include models/sources.spice

vdd vdd 0 {vdd}
vddq vddq 0 {vddq}
vlo lo 0 0
vhi hi 0 {vdd}

* bias from the bench's 10 uA reference, both sides enabled
vbench vbench 0 {vdd}
xiref vbench iref iref_steady current=10u
xbias iref vdd vdd nb_tx nb vdd vdd 0 bias

* vref_dac stand-in: 0.7 vddq through its 6 k output, decoupled
vvr vrs 0 {0.7*vddq}
rvr vrs vref 6k
cvr vref 0 {2p*cs}

* the pad at vref through 30 ohm and 150 fF, so the summing nodes carry the tap alone
vpb pb 0 {0.7*vddq}
rpo pb pado 30
xpo pado 0 pad
xco pado vref cpo cno lo lo lo nb vdd vddq 0 ctle

* the two copies are the ctle's two summers, as in rx_path; the tap code counts up by one each
* tc, every bit switching together, as the logic's register would step it. At ss 110 C with
* doubled wire loads a step of the upper bits settles to 0.2 mV in 195 ps and to 0.04 mV in
* 245 ps (100 ps per code read steps of -1.5 mV at the carries), so a code lasts 250 ps
vc0 k0 0 pulse(0 {vdd} {tc} 5p 5p {tc-5p} {2*tc})
vc1 k1 0 pulse(0 {vdd} {2*tc} 5p 5p {2*tc-5p} {4*tc})
vc2 k2 0 pulse(0 {vdd} {4*tc} 5p 5p {4*tc-5p} {8*tc})
vc3 k3 0 pulse(0 {vdd} {8*tc} 5p 5p {8*tc-5p} {16*tc})
vc4 k4 0 pulse(0 {vdd} {16*tc} 5p 5p {16*tc-5p} {32*tc})
xsa cpo cno lo hi sa san k0 k1 k2 k3 k4 nb vdd 0 dfe_sum
xsb cpo cno hi lo sb sbn k0 k1 k2 k3 k4 nb vdd 0 dfe_sum

* wire loads on the nets between blocks
cw1 pado 0 {cw*cs}
cw2 vref 0 {cw*cs}
cw3 cpo 0 {cw*cs}
cw4 cno 0 {cw*cs}
cw5 sa 0 {cw*cs}
cw6 san 0 {cw*cs}
cw7 sb 0 {cw*cs}
cw8 sbn 0 {cw*cs}
cw9 nb 0 {cw*cs}
cw10 nb_tx 0 {cw*cs}

.option klu
.control
* steps up to 10 ps: between its edges a code only settles, and against 2 ps steps the amplitudes
* moved by less than 0.001 mV, where 25 ps moved the smallest step by 0.12 mV
tran 0.25p 8n 0 10p
let tend = time[length(time) - 1]
if tend < 7.999e-9
  echo "no figures: the transient ended at $&tend s, short of its stop"
  quit
end
* tap amplitude per code: half the difference of the two copies, 5 ps before the next code
let vab = (v(sa) - v(san)) - (v(sb) - v(sbn))
let amp = vector(32)
let c = 0
while c < 32
  let tr = (c + 1)*tc - 5e-12
  meas tran dab find vab at=$&tr
  let amp[c] = 0.5*dab
  let c = c + 1
end
let tap_range_mv = 1e3*(amp[31] - amp[0])
let tap_top_mv = 1e3*amp[31]
let tap_steps = 0
let step_min_mv = 1e3*(amp[1] - amp[0])
let c = 1
while c < 32
  if amp[c] > amp[c-1]
    let tap_steps = tap_steps + 1
  end
  if 1e3*(amp[c] - amp[c-1]) < step_min_mv
    let step_min_mv = 1e3*(amp[c] - amp[c-1])
  end
  let c = c + 1
end

* V_DS - vdssat of the worst of the 31 tap cells, all on at the top code, from the last time point
let last = length(time) - 1
let tap_margin = 1
let k = 1
while k < 32
  let m = v(xsa.u{$&k}d)[last] - @n.xsa.nu{$&k}[vdssat]
  if m < tap_margin
    let tap_margin = m
  end
  let k = k + 1
end
let tap_margin_mv = 1e3*tap_margin
print tap_range_mv tap_steps tap_top_mv step_min_mv tap_margin_mv
.endc
.end
