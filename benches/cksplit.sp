ck_split: trim codes, then swap toggled at eight phases of the clock
.param tp={1/7e9} tr=20p duty=0.5 tw=0.6n tsw=1.3n t1={8*tw}

* the delayed strobe: a 7 GHz clock with real edges through two kit inverters
vck ck0 0 pulse(0 {vdd} 50p {tr} {tr} {duty*tp-tr} {tp})
xb1 0 vdd ck0 ck1 INVx2_ASAP7_75t_R
xb2 0 vdd ck1 in INVx3_ASAP7_75t_R

vdd vdd 0 {vdd}
* trim code steps 0..7, one every tw; then held at 4 while swap toggles
vt0 trim0 0 pwl(0 0 {tw-tr} 0 {tw} {vdd} {2*tw-tr} {vdd} {2*tw} 0 {3*tw-tr} 0 {3*tw} {vdd} {4*tw-tr} {vdd} {4*tw} 0 {5*tw-tr} 0 {5*tw} {vdd} {6*tw-tr} {vdd} {6*tw} 0 {7*tw-tr} 0 {7*tw} {vdd} {8*tw-tr} {vdd} {8*tw} 0)
vt1 trim1 0 pwl(0 0 {2*tw-tr} 0 {2*tw} {vdd} {4*tw-tr} {vdd} {4*tw} 0 {6*tw-tr} 0 {6*tw} {vdd} {8*tw-tr} {vdd} {8*tw} 0)
vt2 trim2 0 pwl(0 0 {4*tw-tr} 0 {4*tw} {vdd} {8*tw-tr} {vdd} {8*tw} {vdd})
* swap toggles every tsw + 1/8 period: eight phases against the clock
vsw swap0 0 pulse(0 {vdd} {t1+tsw} {tr} {tr} {tsw+tp/8-tr} {2*(tsw+tp/8)})
rsw swap0 swap 1k

xck in clk_e clk_o swap trim0 trim1 trim2 vdd 0 ck_split
cw1 in 0 {cw*cs}
cw2 clk_e 0 {cw*cs}
cw3 clk_o 0 {cw*cs}
cw4 swap 0 {cw*cs}

* the next stage as rx_path wires it, on a supply of its own so that vdd's current is ck_split's:
* the data and error slicers of each phase, the divider on clk_e and both deserialisers. The
* slicers' inputs come from the summers' 550 ohm loads at their common mode with 10 mV each way,
* their thresholds at the lane's code 32, and the divider leaves reset before the first trim code
vddl vddl 0 {vdd}
vsp sps 0 {vdd - 0.1 + 0.01}
vsn sns 0 {vdd - 0.1 - 0.01}
rsep sps sep {550*rs}
rsen sns sen {550*rs}
rsop sps sop {550*rs}
rson sns son {550*rs}
vthr thr 0 {vdd}
vrst rst 0 pwl(0 {vdd} 200p {vdd} 220p 0)
xsde sep sen clk_e de deb 0 0 0 0 0 thr vddl 0 sa_slicer
xsee sep sen clk_e ee eeb 0 0 0 0 0 thr vddl 0 sa_slicer
xsdo sop son clk_o do dob 0 0 0 0 0 thr vddl 0 sa_slicer
xseo sop son clk_o eo eob 0 0 0 0 0 thr vddl 0 sa_slicer
xdiv clk_e rst ck2 ck4 ld rck vddl 0 rx_div
xdese de ee clk_e clk_e ld rxe0 rxe1 rxe2 rxe3 erre vddl 0 deser4
xdeso do eo clk_o clk_e ld rxo0 rxo1 rxo2 rxo3 erro vddl 0 deser4
cw5 sep 0 {cw*cs}
cw6 sen 0 {cw*cs}
cw7 sop 0 {cw*cs}
cw8 son 0 {cw*cs}
cw9 de 0 {cw*cs}
cw10 deb 0 {cw*cs}
cw11 do 0 {cw*cs}
cw12 dob 0 {cw*cs}
cw13 ee 0 {cw*cs}
cw14 eo 0 {cw*cs}
cw15 eeb 0 {cw*cs}
cw16 eob 0 {cw*cs}
cw17 ck2 0 {cw*cs}
cw18 ck4 0 {cw*cs}
cw19 ld 0 {cw*cs}
cw20 rck 0 {cw*cs}
cw21 rxe0 0 {cw*cs}
cw22 rxe1 0 {cw*cs}
cw23 rxe2 0 {cw*cs}
cw24 rxe3 0 {cw*cs}
cw25 erre 0 {cw*cs}
cw26 rxo0 0 {cw*cs}
cw27 rxo1 0 {cw*cs}
cw28 rxo2 0 {cw*cs}
cw29 rxo3 0 {cw*cs}
cw30 erro 0 {cw*cs}
cw31 rst 0 {cw*cs}

.tran 1p {t1+9*tsw}

.control
run
meas tran vsup avg v(vdd) from=0 to=10p
let vh = vsup/2
let tp = 1/7e9
let tw = 0.6e-9
let t1 = 8*tw
let tsw = 1.3e-9
* trim: spacing of clk_o's rise after clk_e's rise, against half a period
let sp = vector(8)
let de = vector(8)
let k = 0
while k < 8
  let acc = 0
  let acd = 0
  let j = 0
  while j < 2
    let ta = k*tw + 0.2e-9 + j*tp
    meas tran er when v(clk_e)=$&vh rise=1 td=$&ta
    meas tran tor when v(clk_o)=$&vh rise=1 td=$&er
    meas tran ef when v(clk_e)=$&vh fall=1 td=$&er
    let acc = acc + (tor - er) - tp/2
    let acd = acd + (ef - er)/tp
    let j = j + 1
  end
  let sp[k] = acc/2*1e12
  let de[k] = acd/2*100
  let spk = sp[k]
  let dek = de[k]
  echo "trim $&k spacing error $&spk ps, clk_e duty $&dek %"
  let k = k + 1
end
let trim_range_ps = sp[7] - sp[0]
let skew_untrimmed_ps = abs(sp[3] + sp[4])/2
let skew_trimmed_ps = vecmin(abs(sp))
let duty_e_pct = de[4]
* swap: every high and low pulse on both clocks from the first toggle on
let tstart = t1 + tsw - tp
let tend = t1 + 9*tsw - tp
let pmin = 1
foreach sig clk_e clk_o
  let t = tstart
  let go = 1
  while go > 0
    meas tran ra when v($sig)=$&vh rise=1 td=$&t
    meas tran fa when v($sig)=$&vh fall=1 td=$&ra
    meas tran rb when v($sig)=$&vh rise=1 td=$&fa
    let hi = fa - ra
    let lo = rb - fa
    if hi < pmin
      let pmin = hi
    end
    if lo < pmin
      let pmin = lo
    end
    let t = ra + 1e-12
    if rb > tend
      let go = 0
    end
  end
end
let min_pulse_ps = pmin*1e12
* swap moves each sampling edge by one UI: clk_e's phase against the input, before and after
let tb0 = t1 + tsw - 3*tp
let tb1 = t1 + 2*tsw - 3*tp
meas tran ib0 when v(in)=$&vh rise=1 td=$&tb0
meas tran eb0 when v(clk_e)=$&vh rise=1 td=$&ib0
meas tran ib1 when v(in)=$&vh rise=1 td=$&tb1
meas tran eb1 when v(clk_e)=$&vh rise=1 td=$&ib1
let swap_move_ps = ((eb1 - ib1) - (eb0 - ib0))*1e12
while swap_move_ps < 0
  let swap_move_ps = swap_move_ps + tp*1e12
end
meas tran idd avg i(vdd) from=0.2n to=$&tend
let supply_uw = -idd*vsup*1e6
print trim_range_ps skew_untrimmed_ps skew_trimmed_ps duty_e_pct min_pulse_ps swap_move_ps supply_uw
.endc
.end
