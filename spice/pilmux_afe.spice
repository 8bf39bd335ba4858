* pilmux analog front end: one DQ with its strobe, both directions on one pad

.subckt pilmux_afe txd0 txd1 txd2 txd3 txd4 txd5 txd6 txd7 ck14p ck14n ck7p ck7n ck3p5p ck3p5n ser_rst tck
+ ffe0 ffe1 oe odt_en dq dqsp dqsn vr0 vr1 vr2 vr3 vr4 vr5 boost0 boost1 cal_en tap0 tap1 tap2 tap3 tap4
+ thr_de0 thr_de1 thr_de2 thr_de3 thr_de4 thr_de5 thr_do0 thr_do1 thr_do2 thr_do3 thr_do4 thr_do5
+ thr_ee0 thr_ee1 thr_ee2 thr_ee3 thr_ee4 thr_ee5 thr_eo0 thr_eo1 thr_eo2 thr_eo3 thr_eo4 thr_eo5
+ dly0 dly1 dly2 dly3 dly4 dly5 dly6 swap trim0 trim1 trim2 rx_rst
+ rxe0 rxe1 rxe2 rxe3 rxo0 rxo1 rxo2 rxo3 erre erro rck iref tx_en rx_en vdd_tx vdd_rx vddq vss
xbias iref tx_en rx_en nb_tx nb_rx vdd_tx vdd_rx vss bias
xpad dq vss pad
* the strobe pins carry the same pad cell as dq
xpadqp dqsp vss pad
xpadqn dqsn vss pad
xtx txd0 txd1 txd2 txd3 txd4 txd5 txd6 txd7 ck14p ck14n ck7p ck7n ck3p5p ck3p5n ser_rst tck
+ ffe0 ffe1 oe odt_en dq nb_tx vdd_tx vddq vss tx_path
xrx dq dqsp dqsn vr0 vr1 vr2 vr3 vr4 vr5 boost0 boost1 cal_en tap0 tap1 tap2 tap3 tap4
+ thr_de0 thr_de1 thr_de2 thr_de3 thr_de4 thr_de5 thr_do0 thr_do1 thr_do2 thr_do3 thr_do4 thr_do5
+ thr_ee0 thr_ee1 thr_ee2 thr_ee3 thr_ee4 thr_ee5 thr_eo0 thr_eo1 thr_eo2 thr_eo3 thr_eo4 thr_eo5
+ dly0 dly1 dly2 dly3 dly4 dly5 dly6 swap trim0 trim1 trim2 rx_rst
+ rxe0 rxe1 rxe2 rxe3 rxo0 rxo1 rxo2 rxo3 erre erro rck nb_rx vdd_rx vddq vss rx_path
cw_nb_tx nb_tx vss {cw*cs}
cw_nb_rx nb_rx vss {cw*cs}
cw_dq dq vss {cw*cs}
cw_dqsp dqsp vss {cw*cs}
cw_dqsn dqsn vss {cw*cs}
.ends pilmux_afe
