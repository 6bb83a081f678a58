tx_clkgen I/Q spacing against the duty cycle of the 1.6 GHz input clock
.include cells/top/tx_lane.sp
.include cells/top/tx_clock.sp

.param period=625p edge=37.5p start=0.2n
.param duty_lo=0.492 duty_nom=0.5 duty_hi=0.508

* ONE TX_CLKGEN WITH ITS LOADS
.subckt clkgen_loaded ck ckb rstb qsel vbn cf vdd vss
Xgen ck ckb rstb qsel 0 0 ci cib cf cfb c4 c4b c8 vdd vss tx_clkgen
Xlane vss vss vss vss vss vss vss vss ci cib c4 c4b c8 vdd vdd vbn pad vdd vss tx_lane
Xclock cf cfb vdd vdd vbn padp padn vdd vss tx_clock
Xterm pad vss rx_term
Xtermp padp vss rx_term
Xtermn padn vss rx_term
Cci ci vss 10f
Ccib cib vss 10f
Ccf cf vss 20f
Ccfb cfb vss 20f
Cc8 c8 vss 30f
.ends clkgen_loaded

Vdd vdd 0 {vdd}

* BIAS
Iref vdd iref 50u
Xbias iref vbn vbp vdd 0 bias

* RESET AND SELECT
Vrstb rstb_src 0 PWL(0 0 1n 0 1.05n {vdd})
Rrstb rstb_src rstb 200
Vqsel1 qsel1 0 {vdd}
* DUTY 49.2 %, I AND Q
Vck_lo_i ck_lo_i_src 0 PULSE(0 {vdd} {start} {edge} {edge} {duty_lo*period-edge} {period})
Vckb_lo_i ckb_lo_i_src 0 PULSE({vdd} 0 {start} {edge} {edge} {duty_lo*period-edge} {period})
Rck_lo_i ck_lo_i_src ck_lo_i 50
Rckb_lo_i ckb_lo_i_src ckb_lo_i 50
Vck_lo_q ck_lo_q_src 0 PULSE(0 {vdd} {start} {edge} {edge} {duty_lo*period-edge} {period})
Vckb_lo_q ckb_lo_q_src 0 PULSE({vdd} 0 {start} {edge} {edge} {duty_lo*period-edge} {period})
Rck_lo_q ck_lo_q_src ck_lo_q 50
Rckb_lo_q ckb_lo_q_src ckb_lo_q 50
Xlo_i ck_lo_i ckb_lo_i rstb 0 vbn cf_lo_i vdd 0 clkgen_loaded
Xlo_q ck_lo_q ckb_lo_q rstb qsel1 vbn cf_lo_q vdd 0 clkgen_loaded
* DUTY 50.0 %, I AND Q
Vck_nom_i ck_nom_i_src 0 PULSE(0 {vdd} {start} {edge} {edge} {duty_nom*period-edge} {period})
Vckb_nom_i ckb_nom_i_src 0 PULSE({vdd} 0 {start} {edge} {edge} {duty_nom*period-edge} {period})
Rck_nom_i ck_nom_i_src ck_nom_i 50
Rckb_nom_i ckb_nom_i_src ckb_nom_i 50
Vck_nom_q ck_nom_q_src 0 PULSE(0 {vdd} {start} {edge} {edge} {duty_nom*period-edge} {period})
Vckb_nom_q ckb_nom_q_src 0 PULSE({vdd} 0 {start} {edge} {edge} {duty_nom*period-edge} {period})
Rck_nom_q ck_nom_q_src ck_nom_q 50
Rckb_nom_q ckb_nom_q_src ckb_nom_q 50
Xnom_i ck_nom_i ckb_nom_i rstb 0 vbn cf_nom_i vdd 0 clkgen_loaded
Xnom_q ck_nom_q ckb_nom_q rstb qsel1 vbn cf_nom_q vdd 0 clkgen_loaded
* DUTY 50.8 %, I AND Q
Vck_hi_i ck_hi_i_src 0 PULSE(0 {vdd} {start} {edge} {edge} {duty_hi*period-edge} {period})
Vckb_hi_i ckb_hi_i_src 0 PULSE({vdd} 0 {start} {edge} {edge} {duty_hi*period-edge} {period})
Rck_hi_i ck_hi_i_src ck_hi_i 50
Rckb_hi_i ckb_hi_i_src ckb_hi_i 50
Vck_hi_q ck_hi_q_src 0 PULSE(0 {vdd} {start} {edge} {edge} {duty_hi*period-edge} {period})
Vckb_hi_q ckb_hi_q_src 0 PULSE({vdd} 0 {start} {edge} {edge} {duty_hi*period-edge} {period})
Rck_hi_q ck_hi_q_src ck_hi_q 50
Rckb_hi_q ckb_hi_q_src ckb_hi_q 50
Xhi_i ck_hi_i ckb_hi_i rstb 0 vbn cf_hi_i vdd 0 clkgen_loaded
Xhi_q ck_hi_q ckb_hi_q rstb qsel1 vbn cf_hi_q vdd 0 clkgen_loaded
.tran 2p 11n

* MEASUREMENTS
.meas tran iq_lo trig v(cf_lo_i) val={vdd/2} rise=6 targ v(cf_lo_q) val={vdd/2} rise=6
.meas tran iq_ps_lo param='iq_lo*1e12'
.meas tran iq_nom trig v(cf_nom_i) val={vdd/2} rise=6 targ v(cf_nom_q) val={vdd/2} rise=6
.meas tran iq_ps_nom param='iq_nom*1e12'
.meas tran iq_hi trig v(cf_hi_i) val={vdd/2} rise=6 targ v(cf_hi_q) val={vdd/2} rise=6
.meas tran iq_ps_hi param='iq_hi*1e12'
.end
