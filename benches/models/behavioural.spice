* bench-only stand-ins for tx_path and rx_path, to test the lane bench itself: ideal samplers,
* switches and delays, never part of the IP
.global lane_serial

.subckt tx_path txd0 txd1 txd2 txd3 txd4 txd5 txd6 txd7 ck14p ck14n ck7p ck7n ck3p5p ck3p5n ser_rst tck
+ ffe0 ffe1 oe odt_en dq nb vdd vddq vss
* the serial bits come from the bench's own global node lane_serial (0 or 1), not from txd
bdrv drive 0 v = v(vddq) * (0.5 + 0.5 * tanh((v(lane_serial) - 0.5) / 0.05))
sdrv drive driven oe vss hold_odt
rout driven dq 39
vtck tck 0 0
.model hold_odt sw(vt=0.35 vh=0.05 ron=1 roff=1e12)
.ends tx_path


.subckt rx_path dq dqsp dqsn vr0 vr1 vr2 vr3 vr4 vr5 boost0 boost1 cal_en tap0 tap1 tap2 tap3 tap4
+ thr_de0 thr_de1 thr_de2 thr_de3 thr_de4 thr_de5 thr_do0 thr_do1 thr_do2 thr_do3 thr_do4 thr_do5
+ thr_ee0 thr_ee1 thr_ee2 thr_ee3 thr_ee4 thr_ee5 thr_eo0 thr_eo1 thr_eo2 thr_eo3 thr_eo4 thr_eo5
+ dly0 dly1 dly2 dly3 dly4 dly5 dly6 swap trim0 trim1 trim2 rx_rst
+ rxe0 rxe1 rxe2 rxe3 rxo0 rxo1 rxo2 rxo3 erre erro rck nb vdd vddq vss
* ideal comparator at the POD mid level, strobe delayed by half a UI
bdata data vss v = v(dq) - 0.7*v(vddq)
* a millivolt of offset keeps a parked strobe (both legs at one level) from chattering
bstrobe strobe vss v = v(dqsp) - v(dqsn) - 1m
aadc [data strobe] [ddata dstrobe] comparator
.model comparator adc_bridge(in_low=0 in_high=0 rise_delay=1e-12 fall_delay=1e-12)
adelay dstrobe sample half_ui
.model half_ui d_buffer(rise_delay=35.7e-12 fall_delay=35.7e-12)
ainv sample sample_b inverter
.model inverter d_inverter(rise_delay=1e-12 fall_delay=1e-12)
aeven ddata sample null null e0 null flop
aodd ddata sample_b null null o0 null flop
.model flop d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
* four-deep shift registers, then a word register on the divided clock
ae1 e0 sample null null e1 null flop
ae2 e1 sample null null e2 null flop
ae3 e2 sample null null e3 null flop
ao1 o0 sample_b null null o1 null flop
ao2 o1 sample_b null null o2 null flop
ao3 o2 sample_b null null o3 null flop
adiv sample_b word_raw divide
.model divide d_fdiv(div_factor=4 high_cycles=2 i_count=0 rise_delay=1e-12 fall_delay=1e-12)
aword word_raw word settle
.model settle d_buffer(rise_delay=20e-12 fall_delay=20e-12)
aq0 e3 word null null q_e0 null flop
aq1 e2 word null null q_e1 null flop
aq2 e1 word null null q_e2 null flop
aq3 e0 word null null q_e3 null flop
aq4 o3 word null null q_o0 null flop
aq5 o2 word null null q_o1 null flop
aq6 o1 word null null q_o2 null flop
aq7 o0 word null null q_o3 null flop
aout [q_e0 q_e1 q_e2 q_e3 q_o0 q_o1 q_o2 q_o3 word] [rxe0 rxe1 rxe2 rxe3 rxo0 rxo1 rxo2 rxo3 rck] levels
.model levels dac_bridge(out_low=0 out_high=0.7 t_rise=5e-12 t_fall=5e-12)
rerre erre vss 1meg
rerro erro vss 1meg
.ends rx_path
