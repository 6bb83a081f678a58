tx_clkgen clocks: duty, I/Q spacing, c8 start after reset and ci-to-cf skew
.include cells/top/tx_lane.sp
.include cells/top/tx_clock.sp

.param period=625p edge=37.5p start=0.2n

Vdd vdd 0 {vdd}

* BIAS
Iref vdd iref 50u
Xbias iref vbn vbp vdd 0 bias

* 1.6 GHZ CLOCK, ONE PAIR PER INSTANCE
Vck0 ck0_src 0 PULSE(0 {vdd} {start} {edge} {edge} {period/2-edge} {period})
Vckb0 ckb0_src 0 PULSE({vdd} 0 {start} {edge} {edge} {period/2-edge} {period})
Rck0 ck0_src ck0 50
Rckb0 ckb0_src ckb0 50
Vck1 ck1_src 0 PULSE(0 {vdd} {start} {edge} {edge} {period/2-edge} {period})
Vckb1 ckb1_src 0 PULSE({vdd} 0 {start} {edge} {edge} {period/2-edge} {period})
Rck1 ck1_src ck1 50
Rckb1 ckb1_src ckb1 50

* RESET AND SELECT
Vrstb rstb_src 0 PWL(0 0 1n 0 1.05n {vdd})
Rrstb rstb_src rstb 200
Vqsel0 qsel0 0 0
Vqsel1 qsel1 0 {vdd}

* QSEL = 0
Xgen0 ck0 ckb0 rstb qsel0 ci0 cib0 cf0 cfb0 c40 c4b0 c80 vdd 0 tx_clkgen
Xlane0 0 0 0 0 0 0 0 0 ci0 cib0 c40 c4b0 c80 vdd vbn pad0 vdd 0 tx_lane
Xclock0 cf0 cfb0 vdd vbn padp0 padn0 vdd 0 tx_clock
Xterm0 pad0 0 rx_term
Xtermp0 padp0 0 rx_term
Xtermn0 padn0 0 rx_term
Cci0 ci0 0 10f $ 100 um route to the serialiser and driver
Ccib0 cib0 0 10f
Ccf0 cf0 0 20f $ 200 um route to the two clock lanes
Ccfb0 cfb0 0 20f
Cc80 c80 0 30f $ RTL clock root

* QSEL = 1
Xgen1 ck1 ckb1 rstb qsel1 ci1 cib1 cf1 cfb1 c41 c4b1 c81 vdd 0 tx_clkgen
Xlane1 0 0 0 0 0 0 0 0 ci1 cib1 c41 c4b1 c81 vdd vbn pad1 vdd 0 tx_lane
Xclock1 cf1 cfb1 vdd vbn padp1 padn1 vdd 0 tx_clock
Xterm1 pad1 0 rx_term
Xtermp1 padp1 0 rx_term
Xtermn1 padn1 0 rx_term
Cci1 ci1 0 10f
Ccib1 cib1 0 10f
Ccf1 cf1 0 20f
Ccfb1 cfb1 0 20f
Cc81 c81 0 30f

.tran 1p 20n

* MEASUREMENTS
.meas tran ci_high trig v(ci0) val={vdd/2} rise=8 targ v(ci0) val={vdd/2} fall=8
.meas tran ci_period trig v(ci0) val={vdd/2} rise=8 targ v(ci0) val={vdd/2} rise=9
.meas tran ci_duty_pct param='100*ci_high/ci_period'
.meas tran cf_high trig v(cf0) val={vdd/2} rise=8 targ v(cf0) val={vdd/2} fall=8
.meas tran cf_duty_pct param='100*cf_high/ci_period'
.meas tran ci_cross_v find v(ci0) when v(ci0)=v(cib0) rise=8
.meas tran ci_cross_pct param='100*ci_cross_v/vdd'
.meas tran iq trig v(cf0) val={vdd/2} rise=8 targ v(cf1) val={vdd/2} rise=8
.meas tran cf_iq_ps param='iq*1e12'
.meas tran skew trig v(ci0) val={vdd/2} rise=8 targ v(cf0) val={vdd/2} rise=8
.meas tran ci_cf_skew_ps param='skew*1e12'
.meas tran c8_first_rise when v(c80)={vdd/2} rise=1
.meas tran c8_first_rise_ns param='c8_first_rise*1e9'
.meas tran c8_lag trig v(ci0) val={vdd/2} rise=6 targ v(c80) val={vdd/2} rise=2
.meas tran c8_lag_ps param='c8_lag*1e12'
.end
