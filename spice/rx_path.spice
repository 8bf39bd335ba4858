* pilmux receive path: Vref, CTLE, half-rate direct DFE on StrongARM slicers, strobe path, deserialisers

.subckt rx_path dq dqsp dqsn vr0 vr1 vr2 vr3 vr4 vr5 boost0 boost1 cal_en tap0 tap1 tap2 tap3 tap4
+ thr_de0 thr_de1 thr_de2 thr_de3 thr_de4 thr_de5 thr_do0 thr_do1 thr_do2 thr_do3 thr_do4 thr_do5
+ thr_ee0 thr_ee1 thr_ee2 thr_ee3 thr_ee4 thr_ee5 thr_eo0 thr_eo1 thr_eo2 thr_eo3 thr_eo4 thr_eo5
+ dly0 dly1 dly2 dly3 dly4 dly5 dly6 swap trim0 trim1 trim2 rx_rst
+ rxe0 rxe1 rxe2 rxe3 rxo0 rxo1 rxo2 rxo3 erre erro rck nb vdd vddq vss
xvref vr0 vr1 vr2 vr3 vr4 vr5 vref vddq vss vref_dac
xctle dq vref cp cn boost0 boost1 cal_en nb vdd vddq vss ctle

* each phase's tap is steered by the other phase's data decision, the bit before
xsume cp cn do dob sep sen tap0 tap1 tap2 tap3 tap4 nb vdd vss dfe_sum
xsumo cp cn de deb sop son tap0 tap1 tap2 tap3 tap4 nb vdd vss dfe_sum
xsde sep sen clk_e de deb thr_de0 thr_de1 thr_de2 thr_de3 thr_de4 thr_de5 vdd vss sa_slicer
xsee sep sen clk_e ee eeb thr_ee0 thr_ee1 thr_ee2 thr_ee3 thr_ee4 thr_ee5 vdd vss sa_slicer
xsdo sop son clk_o do dob thr_do0 thr_do1 thr_do2 thr_do3 thr_do4 thr_do5 vdd vss sa_slicer
xseo sop son clk_o eo eob thr_eo0 thr_eo1 thr_eo2 thr_eo3 thr_eo4 thr_eo5 vdd vss sa_slicer

xstrobe dqsp dqsn strobe nb vdd vss strobe_rx
xdly strobe dstrobe dly0 dly1 dly2 dly3 dly4 dly5 dly6 vdd vss dly_line
xsplit dstrobe clk_e clk_o swap trim0 trim1 trim2 vdd vss ck_split

* both deserialisers load their words on the even clock's divided load pulse
xdiv clk_e rx_rst ck2 ck4 ld rck vdd vss rx_div
xdese de ee clk_e clk_e ld rxe0 rxe1 rxe2 rxe3 erre vdd vss deser4
xdeso do eo clk_o clk_e ld rxo0 rxo1 rxo2 rxo3 erro vdd vss deser4

* wire loads of the nets between blocks
cw_vref vref vss {cw*cs}
cw_cp cp vss {cw*cs}
cw_cn cn vss {cw*cs}
cw_sep sep vss {cw*cs}
cw_sen sen vss {cw*cs}
cw_sop sop vss {cw*cs}
cw_son son vss {cw*cs}
cw_de de vss {cw*cs}
cw_deb deb vss {cw*cs}
cw_do do vss {cw*cs}
cw_dob dob vss {cw*cs}
cw_ee ee vss {cw*cs}
cw_eo eo vss {cw*cs}
cw_strobe strobe vss {cw*cs}
cw_dstrobe dstrobe vss {cw*cs}
cw_clk_e clk_e vss {cw*cs}
cw_clk_o clk_o vss {cw*cs}
cw_ck2 ck2 vss {cw*cs}
cw_ck4 ck4 vss {cw*cs}
cw_ld ld vss {cw*cs}
.ends rx_path
