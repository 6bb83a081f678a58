tx_clkgen reset released at eight phases of ck: I/Q order and spacing, c4 and c8 start

.param period=625p edge=37.5p start=0 release=0.05n

Vdd vdd 0 {vdd}

* 1.6 GHZ CLOCK
Vck ck_src 0 PULSE(0 {vdd} {start} {edge} {edge} {period/2-edge} {period})
Vckb ckb_src 0 PULSE({vdd} 0 {start} {edge} {edge} {period/2-edge} {period})
Rck ck_src ck 50
Rckb ckb_src ckb 50

* RESET AND SELECT
Vrstb rstb_src 0 PWL(0 0 {release} 0 {release+50p} {vdd})
Rrstb rstb_src rstb 200
Vqsel qsel 0 {vdd}

Xgen ck ckb rstb qsel 0 0 ci cib cf cfb c4 c4b c8 vdd 0 tx_clkgen

* LOADS
* Each pin carries the charge that tx_lane and tx_clock draw on a rising edge at typical (58 to
* 73 fF on ci, cib, cf and cfb, 29 fF on c8) plus its route. The real blocks cost about five
* times as much over nine runs. iq_spacing keeps them for the spacing.
Cci ci 0 68f
Ccib cib 0 76f
Cc4 c4 0 10f
Cc4b c4b 0 8f
Cc8 c8 0 59f
Ccf cf 0 87f
Ccfb cfb 0 93f

* Plain Newton failed on this deck's operating points at all three corners, so the runs start
* with gmin stepping, where they ended up anyway. The log is the same to the last digit.
.option noopiter

.control
set num_threads=1
let vsup = @vdd[dc]
let vhalf = vsup/2
let tper = 625p
let releases = 8
let iq_low = 1
let iq_high = 0
let first_iq_low = 1
let first_iq_high = 0
let first_high_min = 1
let c4_lag_max = 0
let c8_lag_max = 0
let start_max = 0
let order_errors = 0
let skew = 0

* CI TO CF SKEW AND DUTY WITH CF ON I
* Every run has a 5.5 ps step limit. Against a 4 ps limit it moves each time read by at most
* 0.17 ps, for about a quarter fewer steps. This run ends 0.28 ns after ci's fourth rise (slow).
alter vqsel dc = 0
tran 1p 5.9n 0 5.5p
meas tran t_ci3 when v(ci)=$&vhalf rise=3
meas tran t_ci3f when v(ci)=$&vhalf fall=3
meas tran t_ci4 when v(ci)=$&vhalf rise=4
meas tran t_cf3 when v(cf)=$&vhalf rise=3
meas tran t_cf3f when v(cf)=$&vhalf fall=3
meas tran ci_cross_v find v(ci) when v(ci)=v(cib) rise=3
let skew = t_cf3 - t_ci3
let ci_duty_pct = 100*(t_ci3f - t_ci3)/(t_ci4 - t_ci3)
let cf_duty_pct = 100*(t_cf3f - t_cf3)/(t_ci4 - t_ci3)
let ci_cross_pct = 100*ci_cross_v/vsup
echo "ci_duty_pct = $&ci_duty_pct"
echo "cf_duty_pct = $&cf_duty_pct"
echo "ci_cross_pct = $&ci_cross_pct"
destroy all

* RELEASE PHASES
* rstb is released at 0.05 ns plus k/8 of a period, all within ck's first period. ck crosses
* vdd/2 rising at 0.019 ns plus whole periods, and the printed phase is that of rstb's own
* crossing. Each run ends 5.1 ns after its release, because cf's third rise comes up to 4.96 ns
* after a release that just misses a falling edge of ck (slow). The release moves by altering
* rstb's source, not its parameter, because a parameter needs a reset, and every reset parses
* the deck again (about 2 CPU-seconds).
alter vqsel dc = $&vsup
let k = 0
while k < releases
  let trel = 0.05n + k*tper/8
  let tstop = trel + 5.1n
  let trel_end = trel + 50p
  alter @vrstb[pwl] = [ 0 0 $&trel 0 $&trel_end $&vsup ]
  tran 1p $&tstop 0 5.5p
  meas tran t_rel when v(rstb)=$&vhalf rise=1
  meas tran t_ci1 when v(ci)=$&vhalf rise=1
  meas tran t_ci1f when v(ci)=$&vhalf fall=1
  meas tran t_ci3 when v(ci)=$&vhalf rise=3
  meas tran t_cf1 when v(cf)=$&vhalf rise=1
  meas tran t_cf3 when v(cf)=$&vhalf rise=3
  meas tran t_c4 when v(c4)=$&vhalf rise=1
  meas tran t_c8 when v(c8)=$&vhalf rise=1

  * Q follows I by a quarter of ci's period, c4 starts on ci's first rise and c8 on its second.
  let first_high = t_ci1f - t_ci1
  let first_iq = t_cf1 - t_ci1
  let iq = t_cf3 - t_ci3 - skew
  let c4_edge = floor((t_c4 - t_ci1)/(2*tper)) + 1
  let c8_edge = floor((t_c8 - t_ci1)/(2*tper)) + 1
  let c4_lag = t_c4 - t_ci1 - (c4_edge - 1)*2*tper
  let c8_lag = t_c8 - t_ci1 - (c8_edge - 1)*2*tper
  let wrong = (first_iq lt tper/4) + (first_iq gt 3*tper/4) + (c4_edge ne 1) + (c8_edge ne 2)
  let order_errors = order_errors + (wrong gt 0)

  let iq_low = iq_low + (iq lt iq_low)*(iq - iq_low)
  let iq_high = iq_high + (iq gt iq_high)*(iq - iq_high)
  let first_iq_low = first_iq_low + (first_iq lt first_iq_low)*(first_iq - first_iq_low)
  let first_iq_high = first_iq_high + (first_iq gt first_iq_high)*(first_iq - first_iq_high)
  let first_high_min = first_high_min + (first_high lt first_high_min)*(first_high - first_high_min)
  let c4_lag_max = c4_lag_max + (c4_lag gt c4_lag_max)*(c4_lag - c4_lag_max)
  let c8_lag_max = c8_lag_max + (c8_lag gt c8_lag_max)*(c8_lag - c8_lag_max)
  let start = t_c8 - t_rel
  let start_max = start_max + (start gt start_max)*(start - start_max)

  let phase_deg = 360*(t_rel - 0.019n)/tper - 360*floor((t_rel - 0.019n)/tper)
  let p1 = floor(phase_deg + 0.5)
  let p2 = floor(1e12*first_high + 0.5)
  let p3 = floor(1e12*first_iq + 0.5)
  let p4 = floor(1e12*iq + 0.5)
  echo "release $&k at $&p1 deg of ck: ci first high $&p2 ps, first I to Q $&p3 ps, settled I to Q $&p4 ps, c4 on ci rise $&c4_edge, c8 on ci rise $&c8_edge"
  destroy all
  let k = k + 1
end

* RESULTS
let iq_spacing_min_ps = 1e12*iq_low
let iq_spacing_max_ps = 1e12*iq_high
let iq_error_worst_ps = 1e12*abs(iq_low - tper/2)
let iq_error_high_ps = 1e12*abs(iq_high - tper/2)
let iq_error_worst_ps = iq_error_worst_ps + (iq_error_high_ps gt iq_error_worst_ps)*(iq_error_high_ps - iq_error_worst_ps)
let first_iq_min_ps = 1e12*first_iq_low
let first_iq_max_ps = 1e12*first_iq_high
let ci_first_high_min_ps = 1e12*first_high_min
let c4_lag_max_ps = 1e12*c4_lag_max
let c8_lag_max_ps = 1e12*c8_lag_max
let c8_start_max_ns = 1e9*start_max
let ci_cf_skew_ps = 1e12*skew
echo "order_errors = $&order_errors"
echo "ci_cf_skew_ps = $&ci_cf_skew_ps"
echo "iq_spacing_min_ps = $&iq_spacing_min_ps"
echo "iq_spacing_max_ps = $&iq_spacing_max_ps"
echo "iq_error_worst_ps = $&iq_error_worst_ps"
echo "first_iq_min_ps = $&first_iq_min_ps"
echo "first_iq_max_ps = $&first_iq_max_ps"
echo "ci_first_high_min_ps = $&ci_first_high_min_ps"
echo "c4_lag_max_ps = $&c4_lag_max_ps"
echo "c8_lag_max_ps = $&c8_lag_max_ps"
echo "c8_start_max_ns = $&c8_start_max_ns"
.endc
.end
