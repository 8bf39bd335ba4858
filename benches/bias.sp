bias: unit current, cml swing, wake and off current
* default corner for hand runs; signoff appends the corner's own
.param vdd=0.7 vddq=0.7 rs=1.0 cs=1.0 cw=0.15e-15

vdd_tx vdd_tx 0 {vdd}
vdd_rx vdd_rx 0 {vdd}
vbench vb 0 {vdd}
vcml vcml 0 {vdd}

* resistor spread, read back for the target current
rrs vb rsn {1k*rs}
vrs rsn 0 0

* reference current: bench source with 1 meg output resistance
iiref vb iref 10u
riref vb iref 1meg

* enables from the logic: tx at 5 ns, rx at 10 ns
vtx tx_src 0 pwl(0 0 5n 0 5.02n {vdd})
vrx rx_src 0 pwl(0 0 10n 0 10.02n {vdd})
rtx tx_src tx_r 100
rrx rx_src rx_r 100
xtx1 0 vb tx_r tx_b INVx2_ASAP7_75t_R
xtx2 0 vb tx_b tx_en INVx2_ASAP7_75t_R
xrx1 0 vb rx_r rx_b INVx2_ASAP7_75t_R
xrx2 0 vb rx_b rx_en INVx2_ASAP7_75t_R

xbias iref tx_en rx_en nb_tx nb_rx vdd_tx vdd_rx 0 bias

* stand-in for the gates of about 100 unit tails on each side
Ngtx 0 nb_tx 0 0 nmos_lvt l=20n nfin=4 nf=100
Ngrx 0 nb_rx 0 0 nmos_lvt l=20n nfin=4 nf=100
cw_nbtx nb_tx 0 {cw*cs}
cw_nbrx nb_rx 0 {cw*cs}
cw_iref iref 0 {cw*cs}

* unit device at the reference's own bias (drain at its gate, bench follower)
eunit du 0 nb_rx 0 1
vunit du dum 0
Nunit dum nb_rx 0 0 nmos_lvt l=20n nfin=4 nf=1

* dummy cml pairs of 6 units into 1k loads, one per side, inputs at cml levels
vinp inp 0 {vdd}
vinn inn 0 {vdd-0.3}
Ntlr tlr nb_rx srx 0 nmos_lvt l=20n nfin=4 nf=6
vsrx srx 0 0
Nprx orp inp tlr 0 nmos_lvt l=20n nfin=4 nf=6
Nnrx orn inn tlr 0 nmos_lvt l=20n nfin=4 nf=6
Rprx vcml orp {1k*rs}
Rnrx vcml orn {1k*rs}
Ntlt tlt nb_tx stx 0 nmos_lvt l=20n nfin=4 nf=6
vstx stx 0 0
Nptx otp inp tlt 0 nmos_lvt l=20n nfin=4 nf=6
Nntx otn inn tlt 0 nmos_lvt l=20n nfin=4 nf=6
Rptx vcml otp {1k*rs}
Rntx vcml otn {1k*rs}

.tran 2p 40n

.control
run
meas tran vsup avg v(vdd_rx) from=38n to=40n
meas tran irs avg i(vrs) from=38n to=40n
let half = vsup/2
let rspread = vsup/(irs*1k)
meas tran ioff avg i(vdd_rx) from=3n to=4.5n
meas tran iofft avg i(vdd_tx) from=3n to=4.5n
let off_na = -(ioff + iofft)*1e9
meas tran nbf avg v(nb_rx) from=38n to=40n
meas tran nbmax max v(nb_rx) from=10n to=40n
meas tran ten when v(rx_en)=$&half rise=1
let lo = 0.99*nbf
meas tran tlo when v(nb_rx)=$&lo cross=last
let twake = tlo
let hi = 1.01*nbf
if nbmax gt hi
  meas tran thi when v(nb_rx)=$&hi cross=last
  if thi gt tlo
    let twake = thi
  end
end
let wake_ns = (twake - ten)*1e9
meas tran itr avg i(vsrx) from=38n to=40n
meas tran itt avg i(vstx) from=38n to=40n
meas tran iunit avg i(vunit) from=38n to=40n
let iu_ua = iunit*1e6
let itail_ua = itr/6*1e6
let itail_tx_ua = itt/6*1e6
let iu_target_ua = 50*(vsup/0.7)/rspread
let iu_error_pct = (iu_ua/iu_target_ua - 1)*100
meas tran vrp avg v(orp) from=38n to=40n
meas tran vrn avg v(orn) from=38n to=40n
meas tran vtp avg v(otp) from=38n to=40n
meas tran vtn avg v(otn) from=38n to=40n
let swing_mv = (vrn - vrp)*1000
let swing_tx_mv = (vtn - vtp)*1000
meas tran irx avg i(vdd_rx) from=38n to=40n
meas tran itx avg i(vdd_tx) from=38n to=40n
let bias_rx_uw = -irx*vsup*1e6
let bias_tx_uw = -itx*vsup*1e6
meas tran vnb avg v(nb_rx) from=38n to=40n
meas tran vxr avg v(xbias.xr_rx) from=38n to=40n
meas tran vvr avg v(xbias.vr_rx) from=38n to=40n
meas tran vtl avg v(tlr) from=38n to=40n
meas tran vpg avg v(xbias.pg_rx) from=38n to=40n
echo iu_ua = $&iu_ua
echo itail_ua = $&itail_ua
echo itail_tx_ua = $&itail_tx_ua
echo iu_error_pct = $&iu_error_pct
echo swing_mv = $&swing_mv
echo swing_tx_mv = $&swing_tx_mv
echo wake_ns = $&wake_ns
echo off_na = $&off_na
echo bias_rx_uw = $&bias_rx_uw
echo bias_tx_uw = $&bias_tx_uw
.endc

.end
