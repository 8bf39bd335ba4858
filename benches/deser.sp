rx_div and two deser4, 7 Gb/s per phase
* default corner for hand runs; signoff appends the corner's own
.param vdd=0.7 vddq=0.7 rs=1.0 cs=1.0 cw=0.15e-15

* no operating point: the kit's capture flops hold internal nodes that no dc solution pins down at
* ff 0 C, so the bench starts unpowered and the supplies ramp, and every state is one the circuit
* takes by itself before reset is released at 600 ps
vdd vdd 0 pwl(0 0 100p {vdd})
vbench vb 0 pwl(0 0 100p {vdd})

* 7 GHz strobe-derived clocks, parked low until the preamble; clk_o one UI after clk_e
vcke cke_src 0 pulse(0 {vdd} 992.5p 15p 15p 56.428p 142.857p)
vcko cko_src 0 pulse(0 {vdd} 1063.928p 15p 15p 56.428p 142.857p)
rcke cke_src cke_r 100
xcke1 0 vb cke_r cke_b INVx2_ASAP7_75t_R
xcke2 0 vb cke_b cke_o INVx4_ASAP7_75t_R
rcko cko_src cko_r 100
xcko1 0 vb cko_r cko_b INVx2_ASAP7_75t_R
xcko2 0 vb cko_b cko_o INVx4_ASAP7_75t_R
x_cke3 0 vb cke_o clk_eb INVx4_ASAP7_75t_R
x_cke4 0 vb clk_eb clk_e INVx4_ASAP7_75t_R
x_cko3 0 vb cko_o clk_ob INVx4_ASAP7_75t_R
x_cko4 0 vb clk_ob clk_o INVx4_ASAP7_75t_R

* reset from the logic, released while the strobe is parked
vrst rst_src 0 pwl(0 {vdd} 600p {vdd} 620p 0)
rrst rst_src rst_r 100
xrst1 0 vb rst_r rst_b INVx2_ASAP7_75t_R
xrst2 0 vb rst_b rst INVx2_ASAP7_75t_R

* slicer outputs (sr latch stand-ins), each bit 40 ps after its clock edge
* data: PRBS7 bytes alternating with their complements; errors: a second PRBS7
vde de_src 0 pwl(0.0p {0} 1320.7p {0} 1330.7p {vdd} 1892.1p {vdd} 1902.1p {0} 2177.9p {0} 2187.9p {vdd} 2463.6p {vdd} 2473.6p {0} 2606.4p {0} 2616.4p {vdd} 2749.3p {vdd} 2759.3p {0} 3035.0p {0} 3045.0p {vdd} 3177.9p {vdd} 3187.9p {0} 3320.7p {0} 3330.7p {vdd} 3606.4p {vdd} 3616.4p {0} 3749.3p {0} 3759.3p {vdd} 3892.1p {vdd} 3902.1p {0} 4177.9p {0} 4187.9p {vdd} 4320.7p {vdd} 4330.7p {0} 4463.6p {0} 4473.6p {vdd} 4749.3p {vdd} 4759.3p {0} 4892.1p {0} 4902.1p {vdd} 5035.0p {vdd} 5045.0p {0} 5320.7p {0} 5330.7p {vdd} 5463.6p {vdd} 5473.6p {0} 5606.4p {0} 5616.4p {vdd} 5749.3p {vdd} 5759.3p {0} 6035.0p {0} 6045.0p {vdd} 6177.9p {vdd} 6187.9p {0} 6320.7p {0} 6330.7p {vdd} 6749.3p {vdd} 6759.3p {0} 6892.1p {0} 6902.1p {vdd} 7177.9p {vdd} 7187.9p {0} 7320.7p {0} 7330.7p {vdd} 7463.6p {vdd} 7473.6p {0} 7749.3p {0} 7759.3p {vdd} 7892.1p {vdd} 7902.1p {0} 8177.9p {0} 8187.9p {vdd} 8320.7p {vdd} 8330.7p {0} 8463.6p {0} 8473.6p {vdd} 8749.3p {vdd} 8759.3p {0} 9035.0p {0} 9045.0p {vdd})
rde de_src de_r 100
xde1 0 vb de_r de_b INVx2_ASAP7_75t_R
xde2 0 vb de_b de INVx2_ASAP7_75t_R
vee ee_src 0 pwl(0.0p {vdd} 1320.7p {vdd} 1330.7p {0} 1463.6p {0} 1473.6p {vdd} 1606.4p {vdd} 1616.4p {0} 1749.3p {0} 1759.3p {vdd} 1892.1p {vdd} 1902.1p {0} 2177.9p {0} 2187.9p {vdd} 2892.1p {vdd} 2902.1p {0} 3035.0p {0} 3045.0p {vdd} 3177.9p {vdd} 3187.9p {0} 3749.3p {0} 3759.3p {vdd} 4177.9p {vdd} 4187.9p {0} 4606.4p {0} 4616.4p {vdd} 4749.3p {vdd} 4759.3p {0} 5035.0p {0} 5045.0p {vdd} 5177.9p {vdd} 5187.9p {0} 5463.6p {0} 5473.6p {vdd} 5749.3p {vdd} 5759.3p {0} 5892.1p {0} 5902.1p {vdd} 6177.9p {vdd} 6187.9p {0} 6320.7p {0} 6330.7p {vdd} 6463.6p {vdd} 6473.6p {0} 6606.4p {0} 6616.4p {vdd} 6892.1p {vdd} 6902.1p {0} 7035.0p {0} 7045.0p {vdd} 7606.4p {vdd} 7616.4p {0} 7749.3p {0} 7759.3p {vdd} 8035.0p {vdd} 8045.0p {0} 8463.6p {0} 8473.6p {vdd} 8749.3p {vdd} 8759.3p {0} 8892.1p {0} 8902.1p {vdd} 9035.0p {vdd} 9045.0p {0} 9320.7p {0} 9330.7p {vdd})
ree ee_src ee_r 100
xee1 0 vb ee_r ee_b INVx2_ASAP7_75t_R
xee2 0 vb ee_b ee INVx2_ASAP7_75t_R
vdo do_src 0 pwl(0.0p {0} 1535.0p {0} 1545.0p {vdd} 2106.4p {vdd} 2116.4p {0} 2677.9p {0} 2687.9p {vdd} 3249.3p {vdd} 3259.3p {0} 3535.0p {0} 3545.0p {vdd} 3677.9p {vdd} 3687.9p {0} 3820.7p {0} 3830.7p {vdd} 4106.4p {vdd} 4116.4p {0} 4249.3p {0} 4259.3p {vdd} 4963.6p {vdd} 4973.6p {0} 5820.7p {0} 5830.7p {vdd} 5963.6p {vdd} 5973.6p {0} 6106.4p {0} 6116.4p {vdd} 6392.1p {vdd} 6402.1p {0} 6535.0p {0} 6545.0p {vdd} 7106.4p {vdd} 7116.4p {0} 7677.9p {0} 7687.9p {vdd} 7820.7p {vdd} 7830.7p {0} 7963.6p {0} 7973.6p {vdd} 8535.0p {vdd} 8545.0p {0})
rdo do_src do_r 100
xdo1 0 vb do_r do_b INVx2_ASAP7_75t_R
xdo2 0 vb do_b do INVx2_ASAP7_75t_R
veo eo_src 0 pwl(0.0p {0} 1106.4p {0} 1116.4p {vdd} 1535.0p {vdd} 1545.0p {0} 1820.7p {0} 1830.7p {vdd} 2106.4p {vdd} 2116.4p {0} 2392.1p {0} 2402.1p {vdd} 2535.0p {vdd} 2545.0p {0} 2677.9p {0} 2687.9p {vdd} 2820.7p {vdd} 2830.7p {0} 2963.6p {0} 2973.6p {vdd} 3106.4p {vdd} 3116.4p {0} 3249.3p {0} 3259.3p {vdd} 4249.3p {vdd} 4259.3p {0} 5106.4p {0} 5116.4p {vdd} 5249.3p {vdd} 5259.3p {0} 5963.6p {0} 5973.6p {vdd} 6249.3p {vdd} 6259.3p {0} 6820.7p {0} 6830.7p {vdd} 6963.6p {vdd} 6973.6p {0} 7106.4p {0} 7116.4p {vdd} 7249.3p {vdd} 7259.3p {0} 7677.9p {0} 7687.9p {vdd} 8249.3p {vdd} 8259.3p {0} 8535.0p {0} 8545.0p {vdd} 8677.8p {vdd} 8687.8p {0} 9106.4p {0} 9116.4p {vdd} 9249.3p {vdd} 9259.3p {0} 9392.1p {0} 9402.1p {vdd})
reo eo_src eo_r 100
xeo1 0 vb eo_r eo_b INVx2_ASAP7_75t_R
xeo2 0 vb eo_b eo INVx2_ASAP7_75t_R

* devices under test
xdiv clk_e rst ck2 ck4 ld rck vdd 0 rx_div
xdese de ee clk_e clk_e ld qe0 qe1 qe2 qe3 qee vdd 0 deser4
xdeso do eo clk_o clk_e ld qo0 qo1 qo2 qo3 qoe vdd 0 deser4

* wire loads between blocks
cw_clk_e clk_e 0 {cw*cs}
cw_clk_o clk_o 0 {cw*cs}
cw_rst rst 0 {cw*cs}
cw_de de 0 {cw*cs}
cw_ee ee 0 {cw*cs}
cw_do do 0 {cw*cs}
cw_eo eo 0 {cw*cs}
cw_ck2 ck2 0 {cw*cs}
cw_ck4 ck4 0 {cw*cs}
cw_ld ld 0 {cw*cs}
cw_rck rck 0 {cw*cs}
cw_qe0 qe0 0 {cw*cs}
cw_qe1 qe1 0 {cw*cs}
cw_qe2 qe2 0 {cw*cs}
cw_qe3 qe3 0 {cw*cs}
cw_qee qee 0 {cw*cs}
cw_qo0 qo0 0 {cw*cs}
cw_qo1 qo1 0 {cw*cs}
cw_qo2 qo2 0 {cw*cs}
cw_qo3 qo3 0 {cw*cs}
cw_qoe qoe 0 {cw*cs}

* next stage: the logic's capture flops on rck
xc_qe0 0 vb rck qe0 cap_qe0 DFFHQNx1_ASAP7_75t_R
xc_qe1 0 vb rck qe1 cap_qe1 DFFHQNx1_ASAP7_75t_R
xc_qe2 0 vb rck qe2 cap_qe2 DFFHQNx1_ASAP7_75t_R
xc_qe3 0 vb rck qe3 cap_qe3 DFFHQNx1_ASAP7_75t_R
xc_qee 0 vb rck qee cap_qee DFFHQNx1_ASAP7_75t_R
xc_qo0 0 vb rck qo0 cap_qo0 DFFHQNx1_ASAP7_75t_R
xc_qo1 0 vb rck qo1 cap_qo1 DFFHQNx1_ASAP7_75t_R
xc_qo2 0 vb rck qo2 cap_qo2 DFFHQNx1_ASAP7_75t_R
xc_qo3 0 vb rck qo3 cap_qo3 DFFHQNx1_ASAP7_75t_R
xc_qoe 0 vb rck qoe cap_qoe DFFHQNx1_ASAP7_75t_R

.tran 1p 9143p uic

.control
run
meas tran vsup avg v(vdd) from=200p to=300p
let half = vsup/2
let nerr = 0
* vq stays at -1 where a measure finds nothing; a captured low can sit tens of microvolts below 0 V
let vq = -1
meas tran vq find v(cap_qe0) when v(rck)=$&half fall=3
let bad = 1
if vq gt -0.5
  let high = vq gt half
  let bad = high eq 0
end
let nerr = nerr + bad
let vq = -1
meas tran vq find v(cap_qe1) when v(rck)=$&half fall=3
let bad = 1
if vq gt -0.5
  let high = vq gt half
  let bad = high eq 0
end
let nerr = nerr + bad
let vq = -1
meas tran vq find v(cap_qe2) when v(rck)=$&half fall=3
let bad = 1
if vq gt -0.5
  let high = vq gt half
  let bad = high eq 0
end
let nerr = nerr + bad
let vq = -1
meas tran vq find v(cap_qe3) when v(rck)=$&half fall=3
let bad = 1
if vq gt -0.5
  let high = vq gt half
  let bad = high eq 1
end
let nerr = nerr + bad
let vq = -1
meas tran vq find v(cap_qee) when v(rck)=$&half fall=3
let bad = 1
if vq gt -0.5
  let high = vq gt half
  let bad = high eq 0
end
let nerr = nerr + bad
let vq = -1
meas tran vq find v(cap_qo0) when v(rck)=$&half fall=3
let bad = 1
if vq gt -0.5
  let high = vq gt half
  let bad = high eq 0
end
let nerr = nerr + bad
let vq = -1
meas tran vq find v(cap_qo1) when v(rck)=$&half fall=3
let bad = 1
if vq gt -0.5
  let high = vq gt half
  let bad = high eq 0
end
let nerr = nerr + bad
let vq = -1
meas tran vq find v(cap_qo2) when v(rck)=$&half fall=3
let bad = 1
if vq gt -0.5
  let high = vq gt half
  let bad = high eq 0
end
let nerr = nerr + bad
let vq = -1
meas tran vq find v(cap_qo3) when v(rck)=$&half fall=3
let bad = 1
if vq gt -0.5
  let high = vq gt half
  let bad = high eq 0
end
let nerr = nerr + bad
let vq = -1
meas tran vq find v(cap_qoe) when v(rck)=$&half fall=3
let bad = 1
if vq gt -0.5
  let high = vq gt half
  let bad = high eq 1
end
let nerr = nerr + bad
let vq = -1
meas tran vq find v(cap_qe0) when v(rck)=$&half fall=4
let bad = 1
if vq gt -0.5
  let high = vq gt half
  let bad = high eq 1
end
let nerr = nerr + bad
let vq = -1
meas tran vq find v(cap_qe1) when v(rck)=$&half fall=4
let bad = 1
if vq gt -0.5
  let high = vq gt half
  let bad = high eq 1
end
let nerr = nerr + bad
let vq = -1
meas tran vq find v(cap_qe2) when v(rck)=$&half fall=4
let bad = 1
if vq gt -0.5
  let high = vq gt half
  let bad = high eq 1
end
let nerr = nerr + bad
let vq = -1
meas tran vq find v(cap_qe3) when v(rck)=$&half fall=4
let bad = 1
if vq gt -0.5
  let high = vq gt half
  let bad = high eq 0
end
let nerr = nerr + bad
let vq = -1
meas tran vq find v(cap_qee) when v(rck)=$&half fall=4
let bad = 1
if vq gt -0.5
  let high = vq gt half
  let bad = high eq 0
end
let nerr = nerr + bad
let vq = -1
meas tran vq find v(cap_qo0) when v(rck)=$&half fall=4
let bad = 1
if vq gt -0.5
  let high = vq gt half
  let bad = high eq 1
end
let nerr = nerr + bad
let vq = -1
meas tran vq find v(cap_qo1) when v(rck)=$&half fall=4
let bad = 1
if vq gt -0.5
  let high = vq gt half
  let bad = high eq 1
end
let nerr = nerr + bad
let vq = -1
meas tran vq find v(cap_qo2) when v(rck)=$&half fall=4
let bad = 1
if vq gt -0.5
  let high = vq gt half
  let bad = high eq 1
end
let nerr = nerr + bad
let vq = -1
meas tran vq find v(cap_qo3) when v(rck)=$&half fall=4
let bad = 1
if vq gt -0.5
  let high = vq gt half
  let bad = high eq 1
end
let nerr = nerr + bad
let vq = -1
meas tran vq find v(cap_qoe) when v(rck)=$&half fall=4
let bad = 1
if vq gt -0.5
  let high = vq gt half
  let bad = high eq 1
end
let nerr = nerr + bad
let vq = -1
meas tran vq find v(cap_qe0) when v(rck)=$&half fall=5
let bad = 1
if vq gt -0.5
  let high = vq gt half
  let bad = high eq 0
end
let nerr = nerr + bad
let vq = -1
meas tran vq find v(cap_qe1) when v(rck)=$&half fall=5
let bad = 1
if vq gt -0.5
  let high = vq gt half
  let bad = high eq 1
end
let nerr = nerr + bad
let vq = -1
meas tran vq find v(cap_qe2) when v(rck)=$&half fall=5
let bad = 1
if vq gt -0.5
  let high = vq gt half
  let bad = high eq 1
end
let nerr = nerr + bad
let vq = -1
meas tran vq find v(cap_qe3) when v(rck)=$&half fall=5
let bad = 1
if vq gt -0.5
  let high = vq gt half
  let bad = high eq 0
end
let nerr = nerr + bad
let vq = -1
meas tran vq find v(cap_qee) when v(rck)=$&half fall=5
let bad = 1
if vq gt -0.5
  let high = vq gt half
  let bad = high eq 1
end
let nerr = nerr + bad
let vq = -1
meas tran vq find v(cap_qo0) when v(rck)=$&half fall=5
let bad = 1
if vq gt -0.5
  let high = vq gt half
  let bad = high eq 0
end
let nerr = nerr + bad
let vq = -1
meas tran vq find v(cap_qo1) when v(rck)=$&half fall=5
let bad = 1
if vq gt -0.5
  let high = vq gt half
  let bad = high eq 0
end
let nerr = nerr + bad
let vq = -1
meas tran vq find v(cap_qo2) when v(rck)=$&half fall=5
let bad = 1
if vq gt -0.5
  let high = vq gt half
  let bad = high eq 0
end
let nerr = nerr + bad
let vq = -1
meas tran vq find v(cap_qo3) when v(rck)=$&half fall=5
let bad = 1
if vq gt -0.5
  let high = vq gt half
  let bad = high eq 0
end
let nerr = nerr + bad
let vq = -1
meas tran vq find v(cap_qoe) when v(rck)=$&half fall=5
let bad = 1
if vq gt -0.5
  let high = vq gt half
  let bad = high eq 0
end
let nerr = nerr + bad
let vq = -1
meas tran vq find v(cap_qe0) when v(rck)=$&half fall=6
let bad = 1
if vq gt -0.5
  let high = vq gt half
  let bad = high eq 1
end
let nerr = nerr + bad
let vq = -1
meas tran vq find v(cap_qe1) when v(rck)=$&half fall=6
let bad = 1
if vq gt -0.5
  let high = vq gt half
  let bad = high eq 0
end
let nerr = nerr + bad
let vq = -1
meas tran vq find v(cap_qe2) when v(rck)=$&half fall=6
let bad = 1
if vq gt -0.5
  let high = vq gt half
  let bad = high eq 0
end
let nerr = nerr + bad
let vq = -1
meas tran vq find v(cap_qe3) when v(rck)=$&half fall=6
let bad = 1
if vq gt -0.5
  let high = vq gt half
  let bad = high eq 1
end
let nerr = nerr + bad
let vq = -1
meas tran vq find v(cap_qee) when v(rck)=$&half fall=6
let bad = 1
if vq gt -0.5
  let high = vq gt half
  let bad = high eq 1
end
let nerr = nerr + bad
let vq = -1
meas tran vq find v(cap_qo0) when v(rck)=$&half fall=6
let bad = 1
if vq gt -0.5
  let high = vq gt half
  let bad = high eq 1
end
let nerr = nerr + bad
let vq = -1
meas tran vq find v(cap_qo1) when v(rck)=$&half fall=6
let bad = 1
if vq gt -0.5
  let high = vq gt half
  let bad = high eq 1
end
let nerr = nerr + bad
let vq = -1
meas tran vq find v(cap_qo2) when v(rck)=$&half fall=6
let bad = 1
if vq gt -0.5
  let high = vq gt half
  let bad = high eq 1
end
let nerr = nerr + bad
let vq = -1
meas tran vq find v(cap_qo3) when v(rck)=$&half fall=6
let bad = 1
if vq gt -0.5
  let high = vq gt half
  let bad = high eq 1
end
let nerr = nerr + bad
let vq = -1
meas tran vq find v(cap_qoe) when v(rck)=$&half fall=6
let bad = 1
if vq gt -0.5
  let high = vq gt half
  let bad = high eq 0
end
let nerr = nerr + bad
let vq = -1
meas tran vq find v(cap_qe0) when v(rck)=$&half fall=7
let bad = 1
if vq gt -0.5
  let high = vq gt half
  let bad = high eq 0
end
let nerr = nerr + bad
let vq = -1
meas tran vq find v(cap_qe1) when v(rck)=$&half fall=7
let bad = 1
if vq gt -0.5
  let high = vq gt half
  let bad = high eq 1
end
let nerr = nerr + bad
let vq = -1
meas tran vq find v(cap_qe2) when v(rck)=$&half fall=7
let bad = 1
if vq gt -0.5
  let high = vq gt half
  let bad = high eq 1
end
let nerr = nerr + bad
let vq = -1
meas tran vq find v(cap_qe3) when v(rck)=$&half fall=7
let bad = 1
if vq gt -0.5
  let high = vq gt half
  let bad = high eq 0
end
let nerr = nerr + bad
let vq = -1
meas tran vq find v(cap_qee) when v(rck)=$&half fall=7
let bad = 1
if vq gt -0.5
  let high = vq gt half
  let bad = high eq 0
end
let nerr = nerr + bad
let vq = -1
meas tran vq find v(cap_qo0) when v(rck)=$&half fall=7
let bad = 1
if vq gt -0.5
  let high = vq gt half
  let bad = high eq 0
end
let nerr = nerr + bad
let vq = -1
meas tran vq find v(cap_qo1) when v(rck)=$&half fall=7
let bad = 1
if vq gt -0.5
  let high = vq gt half
  let bad = high eq 0
end
let nerr = nerr + bad
let vq = -1
meas tran vq find v(cap_qo2) when v(rck)=$&half fall=7
let bad = 1
if vq gt -0.5
  let high = vq gt half
  let bad = high eq 1
end
let nerr = nerr + bad
let vq = -1
meas tran vq find v(cap_qo3) when v(rck)=$&half fall=7
let bad = 1
if vq gt -0.5
  let high = vq gt half
  let bad = high eq 0
end
let nerr = nerr + bad
let vq = -1
meas tran vq find v(cap_qoe) when v(rck)=$&half fall=7
let bad = 1
if vq gt -0.5
  let high = vq gt half
  let bad = high eq 1
end
let nerr = nerr + bad
let vq = -1
meas tran vq find v(cap_qe0) when v(rck)=$&half fall=8
let bad = 1
if vq gt -0.5
  let high = vq gt half
  let bad = high eq 1
end
let nerr = nerr + bad
let vq = -1
meas tran vq find v(cap_qe1) when v(rck)=$&half fall=8
let bad = 1
if vq gt -0.5
  let high = vq gt half
  let bad = high eq 0
end
let nerr = nerr + bad
let vq = -1
meas tran vq find v(cap_qe2) when v(rck)=$&half fall=8
let bad = 1
if vq gt -0.5
  let high = vq gt half
  let bad = high eq 0
end
let nerr = nerr + bad
let vq = -1
meas tran vq find v(cap_qe3) when v(rck)=$&half fall=8
let bad = 1
if vq gt -0.5
  let high = vq gt half
  let bad = high eq 1
end
let nerr = nerr + bad
let vq = -1
meas tran vq find v(cap_qee) when v(rck)=$&half fall=8
let bad = 1
if vq gt -0.5
  let high = vq gt half
  let bad = high eq 0
end
let nerr = nerr + bad
let vq = -1
meas tran vq find v(cap_qo0) when v(rck)=$&half fall=8
let bad = 1
if vq gt -0.5
  let high = vq gt half
  let bad = high eq 1
end
let nerr = nerr + bad
let vq = -1
meas tran vq find v(cap_qo1) when v(rck)=$&half fall=8
let bad = 1
if vq gt -0.5
  let high = vq gt half
  let bad = high eq 1
end
let nerr = nerr + bad
let vq = -1
meas tran vq find v(cap_qo2) when v(rck)=$&half fall=8
let bad = 1
if vq gt -0.5
  let high = vq gt half
  let bad = high eq 0
end
let nerr = nerr + bad
let vq = -1
meas tran vq find v(cap_qo3) when v(rck)=$&half fall=8
let bad = 1
if vq gt -0.5
  let high = vq gt half
  let bad = high eq 1
end
let nerr = nerr + bad
let vq = -1
meas tran vq find v(cap_qoe) when v(rck)=$&half fall=8
let bad = 1
if vq gt -0.5
  let high = vq gt half
  let bad = high eq 0
end
let nerr = nerr + bad
let vq = -1
meas tran vq find v(cap_qe0) when v(rck)=$&half fall=9
let bad = 1
if vq gt -0.5
  let high = vq gt half
  let bad = high eq 0
end
let nerr = nerr + bad
let vq = -1
meas tran vq find v(cap_qe1) when v(rck)=$&half fall=9
let bad = 1
if vq gt -0.5
  let high = vq gt half
  let bad = high eq 1
end
let nerr = nerr + bad
let vq = -1
meas tran vq find v(cap_qe2) when v(rck)=$&half fall=9
let bad = 1
if vq gt -0.5
  let high = vq gt half
  let bad = high eq 1
end
let nerr = nerr + bad
let vq = -1
meas tran vq find v(cap_qe3) when v(rck)=$&half fall=9
let bad = 1
if vq gt -0.5
  let high = vq gt half
  let bad = high eq 0
end
let nerr = nerr + bad
let vq = -1
meas tran vq find v(cap_qee) when v(rck)=$&half fall=9
let bad = 1
if vq gt -0.5
  let high = vq gt half
  let bad = high eq 0
end
let nerr = nerr + bad
let vq = -1
meas tran vq find v(cap_qo0) when v(rck)=$&half fall=9
let bad = 1
if vq gt -0.5
  let high = vq gt half
  let bad = high eq 1
end
let nerr = nerr + bad
let vq = -1
meas tran vq find v(cap_qo1) when v(rck)=$&half fall=9
let bad = 1
if vq gt -0.5
  let high = vq gt half
  let bad = high eq 1
end
let nerr = nerr + bad
let vq = -1
meas tran vq find v(cap_qo2) when v(rck)=$&half fall=9
let bad = 1
if vq gt -0.5
  let high = vq gt half
  let bad = high eq 1
end
let nerr = nerr + bad
let vq = -1
meas tran vq find v(cap_qo3) when v(rck)=$&half fall=9
let bad = 1
if vq gt -0.5
  let high = vq gt half
  let bad = high eq 1
end
let nerr = nerr + bad
let vq = -1
meas tran vq find v(cap_qoe) when v(rck)=$&half fall=9
let bad = 1
if vq gt -0.5
  let high = vq gt half
  let bad = high eq 0
end
let nerr = nerr + bad
let vq = -1
meas tran vq find v(cap_qe0) when v(rck)=$&half fall=10
let bad = 1
if vq gt -0.5
  let high = vq gt half
  let bad = high eq 1
end
let nerr = nerr + bad
let vq = -1
meas tran vq find v(cap_qe1) when v(rck)=$&half fall=10
let bad = 1
if vq gt -0.5
  let high = vq gt half
  let bad = high eq 0
end
let nerr = nerr + bad
let vq = -1
meas tran vq find v(cap_qe2) when v(rck)=$&half fall=10
let bad = 1
if vq gt -0.5
  let high = vq gt half
  let bad = high eq 0
end
let nerr = nerr + bad
let vq = -1
meas tran vq find v(cap_qe3) when v(rck)=$&half fall=10
let bad = 1
if vq gt -0.5
  let high = vq gt half
  let bad = high eq 1
end
let nerr = nerr + bad
let vq = -1
meas tran vq find v(cap_qee) when v(rck)=$&half fall=10
let bad = 1
if vq gt -0.5
  let high = vq gt half
  let bad = high eq 0
end
let nerr = nerr + bad
let vq = -1
meas tran vq find v(cap_qo0) when v(rck)=$&half fall=10
let bad = 1
if vq gt -0.5
  let high = vq gt half
  let bad = high eq 0
end
let nerr = nerr + bad
let vq = -1
meas tran vq find v(cap_qo1) when v(rck)=$&half fall=10
let bad = 1
if vq gt -0.5
  let high = vq gt half
  let bad = high eq 0
end
let nerr = nerr + bad
let vq = -1
meas tran vq find v(cap_qo2) when v(rck)=$&half fall=10
let bad = 1
if vq gt -0.5
  let high = vq gt half
  let bad = high eq 0
end
let nerr = nerr + bad
let vq = -1
meas tran vq find v(cap_qo3) when v(rck)=$&half fall=10
let bad = 1
if vq gt -0.5
  let high = vq gt half
  let bad = high eq 0
end
let nerr = nerr + bad
let vq = -1
meas tran vq find v(cap_qoe) when v(rck)=$&half fall=10
let bad = 1
if vq gt -0.5
  let high = vq gt half
  let bad = high eq 0
end
let nerr = nerr + bad
let vq = -1
meas tran vq find v(cap_qe0) when v(rck)=$&half fall=11
let bad = 1
if vq gt -0.5
  let high = vq gt half
  let bad = high eq 0
end
let nerr = nerr + bad
let vq = -1
meas tran vq find v(cap_qe1) when v(rck)=$&half fall=11
let bad = 1
if vq gt -0.5
  let high = vq gt half
  let bad = high eq 1
end
let nerr = nerr + bad
let vq = -1
meas tran vq find v(cap_qe2) when v(rck)=$&half fall=11
let bad = 1
if vq gt -0.5
  let high = vq gt half
  let bad = high eq 0
end
let nerr = nerr + bad
let vq = -1
meas tran vq find v(cap_qe3) when v(rck)=$&half fall=11
let bad = 1
if vq gt -0.5
  let high = vq gt half
  let bad = high eq 0
end
let nerr = nerr + bad
let vq = -1
meas tran vq find v(cap_qee) when v(rck)=$&half fall=11
let bad = 1
if vq gt -0.5
  let high = vq gt half
  let bad = high eq 1
end
let nerr = nerr + bad
let vq = -1
meas tran vq find v(cap_qo0) when v(rck)=$&half fall=11
let bad = 1
if vq gt -0.5
  let high = vq gt half
  let bad = high eq 0
end
let nerr = nerr + bad
let vq = -1
meas tran vq find v(cap_qo1) when v(rck)=$&half fall=11
let bad = 1
if vq gt -0.5
  let high = vq gt half
  let bad = high eq 0
end
let nerr = nerr + bad
let vq = -1
meas tran vq find v(cap_qo2) when v(rck)=$&half fall=11
let bad = 1
if vq gt -0.5
  let high = vq gt half
  let bad = high eq 1
end
let nerr = nerr + bad
let vq = -1
meas tran vq find v(cap_qo3) when v(rck)=$&half fall=11
let bad = 1
if vq gt -0.5
  let high = vq gt half
  let bad = high eq 0
end
let nerr = nerr + bad
let vq = -1
meas tran vq find v(cap_qoe) when v(rck)=$&half fall=11
let bad = 1
if vq gt -0.5
  let high = vq gt half
  let bad = high eq 1
end
let nerr = nerr + bad
let vq = -1
meas tran vq find v(cap_qe0) when v(rck)=$&half fall=12
let bad = 1
if vq gt -0.5
  let high = vq gt half
  let bad = high eq 1
end
let nerr = nerr + bad
let vq = -1
meas tran vq find v(cap_qe1) when v(rck)=$&half fall=12
let bad = 1
if vq gt -0.5
  let high = vq gt half
  let bad = high eq 0
end
let nerr = nerr + bad
let vq = -1
meas tran vq find v(cap_qe2) when v(rck)=$&half fall=12
let bad = 1
if vq gt -0.5
  let high = vq gt half
  let bad = high eq 1
end
let nerr = nerr + bad
let vq = -1
meas tran vq find v(cap_qe3) when v(rck)=$&half fall=12
let bad = 1
if vq gt -0.5
  let high = vq gt half
  let bad = high eq 1
end
let nerr = nerr + bad
let vq = -1
meas tran vq find v(cap_qee) when v(rck)=$&half fall=12
let bad = 1
if vq gt -0.5
  let high = vq gt half
  let bad = high eq 0
end
let nerr = nerr + bad
let vq = -1
meas tran vq find v(cap_qo0) when v(rck)=$&half fall=12
let bad = 1
if vq gt -0.5
  let high = vq gt half
  let bad = high eq 1
end
let nerr = nerr + bad
let vq = -1
meas tran vq find v(cap_qo1) when v(rck)=$&half fall=12
let bad = 1
if vq gt -0.5
  let high = vq gt half
  let bad = high eq 1
end
let nerr = nerr + bad
let vq = -1
meas tran vq find v(cap_qo2) when v(rck)=$&half fall=12
let bad = 1
if vq gt -0.5
  let high = vq gt half
  let bad = high eq 0
end
let nerr = nerr + bad
let vq = -1
meas tran vq find v(cap_qo3) when v(rck)=$&half fall=12
let bad = 1
if vq gt -0.5
  let high = vq gt half
  let bad = high eq 1
end
let nerr = nerr + bad
let vq = -1
meas tran vq find v(cap_qoe) when v(rck)=$&half fall=12
let bad = 1
if vq gt -0.5
  let high = vq gt half
  let bad = high eq 0
end
let nerr = nerr + bad
let vq = -1
meas tran vq find v(cap_qe0) when v(rck)=$&half fall=13
let bad = 1
if vq gt -0.5
  let high = vq gt half
  let bad = high eq 1
end
let nerr = nerr + bad
let vq = -1
meas tran vq find v(cap_qe1) when v(rck)=$&half fall=13
let bad = 1
if vq gt -0.5
  let high = vq gt half
  let bad = high eq 0
end
let nerr = nerr + bad
let vq = -1
meas tran vq find v(cap_qe2) when v(rck)=$&half fall=13
let bad = 1
if vq gt -0.5
  let high = vq gt half
  let bad = high eq 1
end
let nerr = nerr + bad
let vq = -1
meas tran vq find v(cap_qe3) when v(rck)=$&half fall=13
let bad = 1
if vq gt -0.5
  let high = vq gt half
  let bad = high eq 1
end
let nerr = nerr + bad
let vq = -1
meas tran vq find v(cap_qee) when v(rck)=$&half fall=13
let bad = 1
if vq gt -0.5
  let high = vq gt half
  let bad = high eq 1
end
let nerr = nerr + bad
let vq = -1
meas tran vq find v(cap_qo0) when v(rck)=$&half fall=13
let bad = 1
if vq gt -0.5
  let high = vq gt half
  let bad = high eq 1
end
let nerr = nerr + bad
let vq = -1
meas tran vq find v(cap_qo1) when v(rck)=$&half fall=13
let bad = 1
if vq gt -0.5
  let high = vq gt half
  let bad = high eq 1
end
let nerr = nerr + bad
let vq = -1
meas tran vq find v(cap_qo2) when v(rck)=$&half fall=13
let bad = 1
if vq gt -0.5
  let high = vq gt half
  let bad = high eq 1
end
let nerr = nerr + bad
let vq = -1
meas tran vq find v(cap_qo3) when v(rck)=$&half fall=13
let bad = 1
if vq gt -0.5
  let high = vq gt half
  let bad = high eq 0
end
let nerr = nerr + bad
let vq = -1
meas tran vq find v(cap_qoe) when v(rck)=$&half fall=13
let bad = 1
if vq gt -0.5
  let high = vq gt half
  let bad = high eq 1
end
let nerr = nerr + bad
let vq = -1
meas tran vq find v(cap_qe0) when v(rck)=$&half fall=14
let bad = 1
if vq gt -0.5
  let high = vq gt half
  let bad = high eq 0
end
let nerr = nerr + bad
let vq = -1
meas tran vq find v(cap_qe1) when v(rck)=$&half fall=14
let bad = 1
if vq gt -0.5
  let high = vq gt half
  let bad = high eq 1
end
let nerr = nerr + bad
let vq = -1
meas tran vq find v(cap_qe2) when v(rck)=$&half fall=14
let bad = 1
if vq gt -0.5
  let high = vq gt half
  let bad = high eq 0
end
let nerr = nerr + bad
let vq = -1
meas tran vq find v(cap_qe3) when v(rck)=$&half fall=14
let bad = 1
if vq gt -0.5
  let high = vq gt half
  let bad = high eq 0
end
let nerr = nerr + bad
let vq = -1
meas tran vq find v(cap_qee) when v(rck)=$&half fall=14
let bad = 1
if vq gt -0.5
  let high = vq gt half
  let bad = high eq 0
end
let nerr = nerr + bad
let vq = -1
meas tran vq find v(cap_qo0) when v(rck)=$&half fall=14
let bad = 1
if vq gt -0.5
  let high = vq gt half
  let bad = high eq 0
end
let nerr = nerr + bad
let vq = -1
meas tran vq find v(cap_qo1) when v(rck)=$&half fall=14
let bad = 1
if vq gt -0.5
  let high = vq gt half
  let bad = high eq 0
end
let nerr = nerr + bad
let vq = -1
meas tran vq find v(cap_qo2) when v(rck)=$&half fall=14
let bad = 1
if vq gt -0.5
  let high = vq gt half
  let bad = high eq 0
end
let nerr = nerr + bad
let vq = -1
meas tran vq find v(cap_qo3) when v(rck)=$&half fall=14
let bad = 1
if vq gt -0.5
  let high = vq gt half
  let bad = high eq 1
end
let nerr = nerr + bad
let vq = -1
meas tran vq find v(cap_qoe) when v(rck)=$&half fall=14
let bad = 1
if vq gt -0.5
  let high = vq gt half
  let bad = high eq 1
end
let nerr = nerr + bad
let window = 1
let setup = 1
let hold = 1
let tfirst = 1
let tlast = 0
let tq = -1
meas tran tq when v(qe0)=$&half td=2.1229e-09 cross=1
if tq lt 0
  let nerr = nerr + 1
else
  if tq lt tfirst
    let tfirst = tq
  end
  if tq gt tlast
    let tlast = tq
  end
end
let tq = -1
meas tran tq when v(qe1)=$&half td=2.1229e-09 cross=1
if tq lt 0
  let nerr = nerr + 1
else
  if tq lt tfirst
    let tfirst = tq
  end
  if tq gt tlast
    let tlast = tq
  end
end
let tq = -1
meas tran tq when v(qe2)=$&half td=2.1229e-09 cross=1
if tq lt 0
  let nerr = nerr + 1
else
  if tq lt tfirst
    let tfirst = tq
  end
  if tq gt tlast
    let tlast = tq
  end
end
let tq = -1
meas tran tq when v(qe3)=$&half td=2.1229e-09 cross=1
if tq lt 0
  let nerr = nerr + 1
else
  if tq lt tfirst
    let tfirst = tq
  end
  if tq gt tlast
    let tlast = tq
  end
end
let tq = -1
meas tran tq when v(qo0)=$&half td=2.1229e-09 cross=1
if tq lt 0
  let nerr = nerr + 1
else
  if tq lt tfirst
    let tfirst = tq
  end
  if tq gt tlast
    let tlast = tq
  end
end
let tq = -1
meas tran tq when v(qo1)=$&half td=2.1229e-09 cross=1
if tq lt 0
  let nerr = nerr + 1
else
  if tq lt tfirst
    let tfirst = tq
  end
  if tq gt tlast
    let tlast = tq
  end
end
let tq = -1
meas tran tq when v(qo2)=$&half td=2.1229e-09 cross=1
if tq lt 0
  let nerr = nerr + 1
else
  if tq lt tfirst
    let tfirst = tq
  end
  if tq gt tlast
    let tlast = tq
  end
end
let tq = -1
meas tran tq when v(qo3)=$&half td=2.1229e-09 cross=1
if tq lt 0
  let nerr = nerr + 1
else
  if tq lt tfirst
    let tfirst = tq
  end
  if tq gt tlast
    let tlast = tq
  end
end
let first1 = tfirst
let last1 = tlast
let tfirst = 1
let tlast = 0
let tq = -1
meas tran tq when v(qe0)=$&half td=2.6943e-09 cross=1
if tq lt 0
  let nerr = nerr + 1
else
  if tq lt tfirst
    let tfirst = tq
  end
  if tq gt tlast
    let tlast = tq
  end
end
let tq = -1
meas tran tq when v(qo0)=$&half td=2.6943e-09 cross=1
if tq lt 0
  let nerr = nerr + 1
else
  if tq lt tfirst
    let tfirst = tq
  end
  if tq gt tlast
    let tlast = tq
  end
end
let tq = -1
meas tran tq when v(qo1)=$&half td=2.6943e-09 cross=1
if tq lt 0
  let nerr = nerr + 1
else
  if tq lt tfirst
    let tfirst = tq
  end
  if tq gt tlast
    let tlast = tq
  end
end
let tq = -1
meas tran tq when v(qo2)=$&half td=2.6943e-09 cross=1
if tq lt 0
  let nerr = nerr + 1
else
  if tq lt tfirst
    let tfirst = tq
  end
  if tq gt tlast
    let tlast = tq
  end
end
let tq = -1
meas tran tq when v(qo3)=$&half td=2.6943e-09 cross=1
if tq lt 0
  let nerr = nerr + 1
else
  if tq lt tfirst
    let tfirst = tq
  end
  if tq gt tlast
    let tlast = tq
  end
end
let tq = -1
meas tran tq when v(qee)=$&half td=2.6943e-09 cross=1
if tq lt 0
  let nerr = nerr + 1
else
  if tq lt tfirst
    let tfirst = tq
  end
  if tq gt tlast
    let tlast = tq
  end
end
let tq = -1
meas tran tq when v(qoe)=$&half td=2.6943e-09 cross=1
if tq lt 0
  let nerr = nerr + 1
else
  if tq lt tfirst
    let tfirst = tq
  end
  if tq gt tlast
    let tlast = tq
  end
end
let first2 = tfirst
let last2 = tlast
let tfirst = 1
let tlast = 0
let tq = -1
meas tran tq when v(qe0)=$&half td=3.2657e-09 cross=1
if tq lt 0
  let nerr = nerr + 1
else
  if tq lt tfirst
    let tfirst = tq
  end
  if tq gt tlast
    let tlast = tq
  end
end
let tq = -1
meas tran tq when v(qe1)=$&half td=3.2657e-09 cross=1
if tq lt 0
  let nerr = nerr + 1
else
  if tq lt tfirst
    let tfirst = tq
  end
  if tq gt tlast
    let tlast = tq
  end
end
let tq = -1
meas tran tq when v(qe2)=$&half td=3.2657e-09 cross=1
if tq lt 0
  let nerr = nerr + 1
else
  if tq lt tfirst
    let tfirst = tq
  end
  if tq gt tlast
    let tlast = tq
  end
end
let tq = -1
meas tran tq when v(qe3)=$&half td=3.2657e-09 cross=1
if tq lt 0
  let nerr = nerr + 1
else
  if tq lt tfirst
    let tfirst = tq
  end
  if tq gt tlast
    let tlast = tq
  end
end
let tq = -1
meas tran tq when v(qo0)=$&half td=3.2657e-09 cross=1
if tq lt 0
  let nerr = nerr + 1
else
  if tq lt tfirst
    let tfirst = tq
  end
  if tq gt tlast
    let tlast = tq
  end
end
let tq = -1
meas tran tq when v(qo1)=$&half td=3.2657e-09 cross=1
if tq lt 0
  let nerr = nerr + 1
else
  if tq lt tfirst
    let tfirst = tq
  end
  if tq gt tlast
    let tlast = tq
  end
end
let tq = -1
meas tran tq when v(qo2)=$&half td=3.2657e-09 cross=1
if tq lt 0
  let nerr = nerr + 1
else
  if tq lt tfirst
    let tfirst = tq
  end
  if tq gt tlast
    let tlast = tq
  end
end
let tq = -1
meas tran tq when v(qo3)=$&half td=3.2657e-09 cross=1
if tq lt 0
  let nerr = nerr + 1
else
  if tq lt tfirst
    let tfirst = tq
  end
  if tq gt tlast
    let tlast = tq
  end
end
let first3 = tfirst
let last3 = tlast
let tfirst = 1
let tlast = 0
let tq = -1
meas tran tq when v(qe0)=$&half td=3.8371e-09 cross=1
if tq lt 0
  let nerr = nerr + 1
else
  if tq lt tfirst
    let tfirst = tq
  end
  if tq gt tlast
    let tlast = tq
  end
end
let tq = -1
meas tran tq when v(qe1)=$&half td=3.8371e-09 cross=1
if tq lt 0
  let nerr = nerr + 1
else
  if tq lt tfirst
    let tfirst = tq
  end
  if tq gt tlast
    let tlast = tq
  end
end
let tq = -1
meas tran tq when v(qe2)=$&half td=3.8371e-09 cross=1
if tq lt 0
  let nerr = nerr + 1
else
  if tq lt tfirst
    let tfirst = tq
  end
  if tq gt tlast
    let tlast = tq
  end
end
let tq = -1
meas tran tq when v(qe3)=$&half td=3.8371e-09 cross=1
if tq lt 0
  let nerr = nerr + 1
else
  if tq lt tfirst
    let tfirst = tq
  end
  if tq gt tlast
    let tlast = tq
  end
end
let tq = -1
meas tran tq when v(qo0)=$&half td=3.8371e-09 cross=1
if tq lt 0
  let nerr = nerr + 1
else
  if tq lt tfirst
    let tfirst = tq
  end
  if tq gt tlast
    let tlast = tq
  end
end
let tq = -1
meas tran tq when v(qo1)=$&half td=3.8371e-09 cross=1
if tq lt 0
  let nerr = nerr + 1
else
  if tq lt tfirst
    let tfirst = tq
  end
  if tq gt tlast
    let tlast = tq
  end
end
let tq = -1
meas tran tq when v(qo3)=$&half td=3.8371e-09 cross=1
if tq lt 0
  let nerr = nerr + 1
else
  if tq lt tfirst
    let tfirst = tq
  end
  if tq gt tlast
    let tlast = tq
  end
end
let tq = -1
meas tran tq when v(qee)=$&half td=3.8371e-09 cross=1
if tq lt 0
  let nerr = nerr + 1
else
  if tq lt tfirst
    let tfirst = tq
  end
  if tq gt tlast
    let tlast = tq
  end
end
let tq = -1
meas tran tq when v(qoe)=$&half td=3.8371e-09 cross=1
if tq lt 0
  let nerr = nerr + 1
else
  if tq lt tfirst
    let tfirst = tq
  end
  if tq gt tlast
    let tlast = tq
  end
end
let first4 = tfirst
let last4 = tlast
let tfirst = 1
let tlast = 0
let tq = -1
meas tran tq when v(qe0)=$&half td=4.4086e-09 cross=1
if tq lt 0
  let nerr = nerr + 1
else
  if tq lt tfirst
    let tfirst = tq
  end
  if tq gt tlast
    let tlast = tq
  end
end
let tq = -1
meas tran tq when v(qe1)=$&half td=4.4086e-09 cross=1
if tq lt 0
  let nerr = nerr + 1
else
  if tq lt tfirst
    let tfirst = tq
  end
  if tq gt tlast
    let tlast = tq
  end
end
let tq = -1
meas tran tq when v(qe2)=$&half td=4.4086e-09 cross=1
if tq lt 0
  let nerr = nerr + 1
else
  if tq lt tfirst
    let tfirst = tq
  end
  if tq gt tlast
    let tlast = tq
  end
end
let tq = -1
meas tran tq when v(qe3)=$&half td=4.4086e-09 cross=1
if tq lt 0
  let nerr = nerr + 1
else
  if tq lt tfirst
    let tfirst = tq
  end
  if tq gt tlast
    let tlast = tq
  end
end
let tq = -1
meas tran tq when v(qo0)=$&half td=4.4086e-09 cross=1
if tq lt 0
  let nerr = nerr + 1
else
  if tq lt tfirst
    let tfirst = tq
  end
  if tq gt tlast
    let tlast = tq
  end
end
let tq = -1
meas tran tq when v(qo1)=$&half td=4.4086e-09 cross=1
if tq lt 0
  let nerr = nerr + 1
else
  if tq lt tfirst
    let tfirst = tq
  end
  if tq gt tlast
    let tlast = tq
  end
end
let tq = -1
meas tran tq when v(qo2)=$&half td=4.4086e-09 cross=1
if tq lt 0
  let nerr = nerr + 1
else
  if tq lt tfirst
    let tfirst = tq
  end
  if tq gt tlast
    let tlast = tq
  end
end
let tq = -1
meas tran tq when v(qo3)=$&half td=4.4086e-09 cross=1
if tq lt 0
  let nerr = nerr + 1
else
  if tq lt tfirst
    let tfirst = tq
  end
  if tq gt tlast
    let tlast = tq
  end
end
let tq = -1
meas tran tq when v(qoe)=$&half td=4.4086e-09 cross=1
if tq lt 0
  let nerr = nerr + 1
else
  if tq lt tfirst
    let tfirst = tq
  end
  if tq gt tlast
    let tlast = tq
  end
end
let first5 = tfirst
let last5 = tlast
let tfirst = 1
let tlast = 0
let tq = -1
meas tran tq when v(qe0)=$&half td=4.9800e-09 cross=1
if tq lt 0
  let nerr = nerr + 1
else
  if tq lt tfirst
    let tfirst = tq
  end
  if tq gt tlast
    let tlast = tq
  end
end
let tq = -1
meas tran tq when v(qe1)=$&half td=4.9800e-09 cross=1
if tq lt 0
  let nerr = nerr + 1
else
  if tq lt tfirst
    let tfirst = tq
  end
  if tq gt tlast
    let tlast = tq
  end
end
let tq = -1
meas tran tq when v(qe2)=$&half td=4.9800e-09 cross=1
if tq lt 0
  let nerr = nerr + 1
else
  if tq lt tfirst
    let tfirst = tq
  end
  if tq gt tlast
    let tlast = tq
  end
end
let tq = -1
meas tran tq when v(qe3)=$&half td=4.9800e-09 cross=1
if tq lt 0
  let nerr = nerr + 1
else
  if tq lt tfirst
    let tfirst = tq
  end
  if tq gt tlast
    let tlast = tq
  end
end
let tq = -1
meas tran tq when v(qo2)=$&half td=4.9800e-09 cross=1
if tq lt 0
  let nerr = nerr + 1
else
  if tq lt tfirst
    let tfirst = tq
  end
  if tq gt tlast
    let tlast = tq
  end
end
let first6 = tfirst
let last6 = tlast
let tfirst = 1
let tlast = 0
let tq = -1
meas tran tq when v(qe0)=$&half td=5.5514e-09 cross=1
if tq lt 0
  let nerr = nerr + 1
else
  if tq lt tfirst
    let tfirst = tq
  end
  if tq gt tlast
    let tlast = tq
  end
end
let tq = -1
meas tran tq when v(qe1)=$&half td=5.5514e-09 cross=1
if tq lt 0
  let nerr = nerr + 1
else
  if tq lt tfirst
    let tfirst = tq
  end
  if tq gt tlast
    let tlast = tq
  end
end
let tq = -1
meas tran tq when v(qe2)=$&half td=5.5514e-09 cross=1
if tq lt 0
  let nerr = nerr + 1
else
  if tq lt tfirst
    let tfirst = tq
  end
  if tq gt tlast
    let tlast = tq
  end
end
let tq = -1
meas tran tq when v(qe3)=$&half td=5.5514e-09 cross=1
if tq lt 0
  let nerr = nerr + 1
else
  if tq lt tfirst
    let tfirst = tq
  end
  if tq gt tlast
    let tlast = tq
  end
end
let tq = -1
meas tran tq when v(qo0)=$&half td=5.5514e-09 cross=1
if tq lt 0
  let nerr = nerr + 1
else
  if tq lt tfirst
    let tfirst = tq
  end
  if tq gt tlast
    let tlast = tq
  end
end
let tq = -1
meas tran tq when v(qo1)=$&half td=5.5514e-09 cross=1
if tq lt 0
  let nerr = nerr + 1
else
  if tq lt tfirst
    let tfirst = tq
  end
  if tq gt tlast
    let tlast = tq
  end
end
let tq = -1
meas tran tq when v(qo2)=$&half td=5.5514e-09 cross=1
if tq lt 0
  let nerr = nerr + 1
else
  if tq lt tfirst
    let tfirst = tq
  end
  if tq gt tlast
    let tlast = tq
  end
end
let tq = -1
meas tran tq when v(qo3)=$&half td=5.5514e-09 cross=1
if tq lt 0
  let nerr = nerr + 1
else
  if tq lt tfirst
    let tfirst = tq
  end
  if tq gt tlast
    let tlast = tq
  end
end
let first7 = tfirst
let last7 = tlast
let tfirst = 1
let tlast = 0
let tq = -1
meas tran tq when v(qe0)=$&half td=6.1229e-09 cross=1
if tq lt 0
  let nerr = nerr + 1
else
  if tq lt tfirst
    let tfirst = tq
  end
  if tq gt tlast
    let tlast = tq
  end
end
let tq = -1
meas tran tq when v(qe1)=$&half td=6.1229e-09 cross=1
if tq lt 0
  let nerr = nerr + 1
else
  if tq lt tfirst
    let tfirst = tq
  end
  if tq gt tlast
    let tlast = tq
  end
end
let tq = -1
meas tran tq when v(qe3)=$&half td=6.1229e-09 cross=1
if tq lt 0
  let nerr = nerr + 1
else
  if tq lt tfirst
    let tfirst = tq
  end
  if tq gt tlast
    let tlast = tq
  end
end
let tq = -1
meas tran tq when v(qo2)=$&half td=6.1229e-09 cross=1
if tq lt 0
  let nerr = nerr + 1
else
  if tq lt tfirst
    let tfirst = tq
  end
  if tq gt tlast
    let tlast = tq
  end
end
let tq = -1
meas tran tq when v(qee)=$&half td=6.1229e-09 cross=1
if tq lt 0
  let nerr = nerr + 1
else
  if tq lt tfirst
    let tfirst = tq
  end
  if tq gt tlast
    let tlast = tq
  end
end
let tq = -1
meas tran tq when v(qoe)=$&half td=6.1229e-09 cross=1
if tq lt 0
  let nerr = nerr + 1
else
  if tq lt tfirst
    let tfirst = tq
  end
  if tq gt tlast
    let tlast = tq
  end
end
let first8 = tfirst
let last8 = tlast
let tfirst = 1
let tlast = 0
let tq = -1
meas tran tq when v(qe0)=$&half td=6.6943e-09 cross=1
if tq lt 0
  let nerr = nerr + 1
else
  if tq lt tfirst
    let tfirst = tq
  end
  if tq gt tlast
    let tlast = tq
  end
end
let tq = -1
meas tran tq when v(qe1)=$&half td=6.6943e-09 cross=1
if tq lt 0
  let nerr = nerr + 1
else
  if tq lt tfirst
    let tfirst = tq
  end
  if tq gt tlast
    let tlast = tq
  end
end
let tq = -1
meas tran tq when v(qe2)=$&half td=6.6943e-09 cross=1
if tq lt 0
  let nerr = nerr + 1
else
  if tq lt tfirst
    let tfirst = tq
  end
  if tq gt tlast
    let tlast = tq
  end
end
let tq = -1
meas tran tq when v(qe3)=$&half td=6.6943e-09 cross=1
if tq lt 0
  let nerr = nerr + 1
else
  if tq lt tfirst
    let tfirst = tq
  end
  if tq gt tlast
    let tlast = tq
  end
end
let tq = -1
meas tran tq when v(qo0)=$&half td=6.6943e-09 cross=1
if tq lt 0
  let nerr = nerr + 1
else
  if tq lt tfirst
    let tfirst = tq
  end
  if tq gt tlast
    let tlast = tq
  end
end
let tq = -1
meas tran tq when v(qo1)=$&half td=6.6943e-09 cross=1
if tq lt 0
  let nerr = nerr + 1
else
  if tq lt tfirst
    let tfirst = tq
  end
  if tq gt tlast
    let tlast = tq
  end
end
let tq = -1
meas tran tq when v(qo2)=$&half td=6.6943e-09 cross=1
if tq lt 0
  let nerr = nerr + 1
else
  if tq lt tfirst
    let tfirst = tq
  end
  if tq gt tlast
    let tlast = tq
  end
end
let tq = -1
meas tran tq when v(qo3)=$&half td=6.6943e-09 cross=1
if tq lt 0
  let nerr = nerr + 1
else
  if tq lt tfirst
    let tfirst = tq
  end
  if tq gt tlast
    let tlast = tq
  end
end
let tq = -1
meas tran tq when v(qee)=$&half td=6.6943e-09 cross=1
if tq lt 0
  let nerr = nerr + 1
else
  if tq lt tfirst
    let tfirst = tq
  end
  if tq gt tlast
    let tlast = tq
  end
end
let tq = -1
meas tran tq when v(qoe)=$&half td=6.6943e-09 cross=1
if tq lt 0
  let nerr = nerr + 1
else
  if tq lt tfirst
    let tfirst = tq
  end
  if tq gt tlast
    let tlast = tq
  end
end
let first9 = tfirst
let last9 = tlast
let tfirst = 1
let tlast = 0
let tq = -1
meas tran tq when v(qo2)=$&half td=7.2657e-09 cross=1
if tq lt 0
  let nerr = nerr + 1
else
  if tq lt tfirst
    let tfirst = tq
  end
  if tq gt tlast
    let tlast = tq
  end
end
let tq = -1
meas tran tq when v(qo3)=$&half td=7.2657e-09 cross=1
if tq lt 0
  let nerr = nerr + 1
else
  if tq lt tfirst
    let tfirst = tq
  end
  if tq gt tlast
    let tlast = tq
  end
end
let tq = -1
meas tran tq when v(qee)=$&half td=7.2657e-09 cross=1
if tq lt 0
  let nerr = nerr + 1
else
  if tq lt tfirst
    let tfirst = tq
  end
  if tq gt tlast
    let tlast = tq
  end
end
let tq = -1
meas tran tq when v(qoe)=$&half td=7.2657e-09 cross=1
if tq lt 0
  let nerr = nerr + 1
else
  if tq lt tfirst
    let tfirst = tq
  end
  if tq gt tlast
    let tlast = tq
  end
end
let first10 = tfirst
let last10 = tlast
let tfirst = 1
let tlast = 0
let tq = -1
meas tran tq when v(qe0)=$&half td=7.8371e-09 cross=1
if tq lt 0
  let nerr = nerr + 1
else
  if tq lt tfirst
    let tfirst = tq
  end
  if tq gt tlast
    let tlast = tq
  end
end
let tq = -1
meas tran tq when v(qe1)=$&half td=7.8371e-09 cross=1
if tq lt 0
  let nerr = nerr + 1
else
  if tq lt tfirst
    let tfirst = tq
  end
  if tq gt tlast
    let tlast = tq
  end
end
let tq = -1
meas tran tq when v(qe2)=$&half td=7.8371e-09 cross=1
if tq lt 0
  let nerr = nerr + 1
else
  if tq lt tfirst
    let tfirst = tq
  end
  if tq gt tlast
    let tlast = tq
  end
end
let tq = -1
meas tran tq when v(qe3)=$&half td=7.8371e-09 cross=1
if tq lt 0
  let nerr = nerr + 1
else
  if tq lt tfirst
    let tfirst = tq
  end
  if tq gt tlast
    let tlast = tq
  end
end
let tq = -1
meas tran tq when v(qo0)=$&half td=7.8371e-09 cross=1
if tq lt 0
  let nerr = nerr + 1
else
  if tq lt tfirst
    let tfirst = tq
  end
  if tq gt tlast
    let tlast = tq
  end
end
let tq = -1
meas tran tq when v(qo1)=$&half td=7.8371e-09 cross=1
if tq lt 0
  let nerr = nerr + 1
else
  if tq lt tfirst
    let tfirst = tq
  end
  if tq gt tlast
    let tlast = tq
  end
end
let tq = -1
meas tran tq when v(qo2)=$&half td=7.8371e-09 cross=1
if tq lt 0
  let nerr = nerr + 1
else
  if tq lt tfirst
    let tfirst = tq
  end
  if tq gt tlast
    let tlast = tq
  end
end
let tq = -1
meas tran tq when v(qo3)=$&half td=7.8371e-09 cross=1
if tq lt 0
  let nerr = nerr + 1
else
  if tq lt tfirst
    let tfirst = tq
  end
  if tq gt tlast
    let tlast = tq
  end
end
let tq = -1
meas tran tq when v(qee)=$&half td=7.8371e-09 cross=1
if tq lt 0
  let nerr = nerr + 1
else
  if tq lt tfirst
    let tfirst = tq
  end
  if tq gt tlast
    let tlast = tq
  end
end
let first11 = tfirst
let last11 = tlast
meas tran tr when v(rck)=$&half rise=3
if (first2 - last1) lt window
  let window = first2 - last1
end
if (tr - last1) lt setup
  let setup = tr - last1
end
if (first2 - tr) lt hold
  let hold = first2 - tr
end
meas tran tr when v(rck)=$&half rise=4
if (first3 - last2) lt window
  let window = first3 - last2
end
if (tr - last2) lt setup
  let setup = tr - last2
end
if (first3 - tr) lt hold
  let hold = first3 - tr
end
meas tran tr when v(rck)=$&half rise=5
if (first4 - last3) lt window
  let window = first4 - last3
end
if (tr - last3) lt setup
  let setup = tr - last3
end
if (first4 - tr) lt hold
  let hold = first4 - tr
end
meas tran tr when v(rck)=$&half rise=6
if (first5 - last4) lt window
  let window = first5 - last4
end
if (tr - last4) lt setup
  let setup = tr - last4
end
if (first5 - tr) lt hold
  let hold = first5 - tr
end
meas tran tr when v(rck)=$&half rise=7
if (first6 - last5) lt window
  let window = first6 - last5
end
if (tr - last5) lt setup
  let setup = tr - last5
end
if (first6 - tr) lt hold
  let hold = first6 - tr
end
meas tran tr when v(rck)=$&half rise=8
if (first7 - last6) lt window
  let window = first7 - last6
end
if (tr - last6) lt setup
  let setup = tr - last6
end
if (first7 - tr) lt hold
  let hold = first7 - tr
end
meas tran tr when v(rck)=$&half rise=9
if (first8 - last7) lt window
  let window = first8 - last7
end
if (tr - last7) lt setup
  let setup = tr - last7
end
if (first8 - tr) lt hold
  let hold = first8 - tr
end
meas tran tr when v(rck)=$&half rise=10
if (first9 - last8) lt window
  let window = first9 - last8
end
if (tr - last8) lt setup
  let setup = tr - last8
end
if (first9 - tr) lt hold
  let hold = first9 - tr
end
meas tran tr when v(rck)=$&half rise=11
if (first10 - last9) lt window
  let window = first10 - last9
end
if (tr - last9) lt setup
  let setup = tr - last9
end
if (first10 - tr) lt hold
  let hold = first10 - tr
end
meas tran tr when v(rck)=$&half rise=12
if (first11 - last10) lt window
  let window = first11 - last10
end
if (tr - last10) lt setup
  let setup = tr - last10
end
if (first11 - tr) lt hold
  let hold = first11 - tr
end
meas tran idd avg i(vdd) from=2.1429e-09 to=7.8571e-09
let deser_window_ps = window*1e12
let deser_setup_ps = setup*1e12
let deser_hold_ps = hold*1e12
let deser_power_uw = -idd*vsup*1e6
echo deser_errors = $&nerr
echo deser_bits = 96
echo deser_window_ps = $&deser_window_ps
echo deser_setup_ps = $&deser_setup_ps
echo deser_hold_ps = $&deser_hold_ps
echo deser_power_uw = $&deser_power_uw
.endc

.end
