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

* stand-in for 2 sa_slicer clocks + deserialiser on each output:
* 4 strongarm clock devices, nmos_lvt nfin=8 nf=2, gate load only
Nle1 0 clk_e 0 0 nmos_lvt nfin=8 nf=2 l=20n
Nle2 0 clk_e 0 0 nmos_lvt nfin=8 nf=2 l=20n
Nle3 0 clk_e 0 0 nmos_lvt nfin=8 nf=2 l=20n
Nle4 0 clk_e 0 0 nmos_lvt nfin=8 nf=2 l=20n
Nlo1 0 clk_o 0 0 nmos_lvt nfin=8 nf=2 l=20n
Nlo2 0 clk_o 0 0 nmos_lvt nfin=8 nf=2 l=20n
Nlo3 0 clk_o 0 0 nmos_lvt nfin=8 nf=2 l=20n
Nlo4 0 clk_o 0 0 nmos_lvt nfin=8 nf=2 l=20n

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
