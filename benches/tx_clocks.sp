tx_clkgen: reset at eight phases of ck, the eight (qsel, cd) settings, select changes at eight phases, coarse tap supply sensitivity

.param period=625p edge=37.5p start=0 release=0.05n

* SUPPLY
* Vstep is 0 V except in the settings run, which moves the supply by 30 mV each way at the end.
Vdd vsupply 0 {vdd}
Vstep vdd vsupply PWL(0 0 1 0)

* 1.6 GHZ CLOCK
Vck ck_src 0 PULSE(0 {vdd} {start} {edge} {edge} {period/2-edge} {period})
Vckb ckb_src 0 PULSE({vdd} 0 {start} {edge} {edge} {period/2-edge} {period})
Rck ck_src ck 50
Rckb ckb_src ckb 50

* RESET AND SELECTS
Vrstb rstb_src 0 PWL(0 0 {release} 0 {release+50p} {vdd})
Rrstb rstb_src rstb 200
Vqsel qsel_src 0 PWL(0 0 1 0)
Vcd0 cd0_src 0 PWL(0 0 1 0)
Vcd1 cd1_src 0 PWL(0 0 1 0)
Rqsel qsel_src qsel 200
Rcd0 cd0_src cd0 200
Rcd1 cd1_src cd1 200

Xgen ck ckb rstb qsel cd0 cd1 ci cib cf cfb c4 c4b c8 vdd 0 tx_clkgen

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
* trtol = 10 against the default 7 takes 12 % fewer iterations. Every figure stays within 0.3 ps
* and 0.01 points at typical except the shortest phase across changes, 3 ps shorter.
.option noopiter trtol=10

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

* SETTINGS RUN
* qsel and cd start at I and tap 0 and step through the other seven settings, one every 5 ns.
* Each change lands mid-cycle, so it is taken on the next fall of Q, cf parks one cycle and
* resumes 3.125 ns after the change. At slow the parking clamps still pull on cfm when the first
* I edge arrives, which makes it 7 ps late, so each setting is read one cycle later, on cf's
* second rise after the park and the period that follows it. The first edge's lateness is
* printed too.
* The run ends with 3 ns at vdd - 30 mV and 3 ns at vdd + 30 mV for the tap sensitivity.
* This run and the reset runs take a 15 ps step limit. Against 5.5 ps it moved the edges of a
* 50 ns run by under 0.1 ps on the cell before the coarse taps, and the I-to-Q error at typical
* by 0.6 ps (1.85 against 2.44 ps) on this one, for 45 % less CPU time.
alter @vcd0[pwl] = [ 0 0 5.625n 0 5.675n $&vsup 10.625n $&vsup 10.675n 0 15.625n 0 15.675n $&vsup 20.625n $&vsup 20.675n 0 25.625n 0 25.675n $&vsup 30.625n $&vsup 30.675n 0 35.625n 0 35.675n $&vsup ]
alter @vcd1[pwl] = [ 0 0 10.625n 0 10.675n $&vsup 20.625n $&vsup 20.675n 0 30.625n 0 30.675n $&vsup ]
alter @vqsel[pwl] = [ 0 0 20.625n 0 20.675n $&vsup ]
alter @vstep[pwl] = [ 0 0 43n 0 43.05n -30m 46n -30m 46.05n 30m ]
tran 1p 49n 0 15p

* (qsel, cd) = (I, 0) from reset, with the skew and duty of the original bench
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

let delays = vector(8)
let duties = vector(8)
let delays[0] = 1e12*skew
let duties[0] = cf_duty_pct
let late_worst = 0
let j = 1
while j < 8
  let tresume = 5.625n + (j - 1)*5n + 3.125n
  meas tran t_first_ci when v(ci)=$&vhalf rise=1 td=$&tresume
  meas tran t_first_rise when v(cf)=$&vhalf rise=1 td=$&t_first_ci

  let tread = tresume + 2*tper
  meas tran t_set_ci when v(ci)=$&vhalf rise=1 td=$&tread
  meas tran t_set_rise when v(cf)=$&vhalf rise=1 td=$&t_set_ci
  meas tran t_set_fall when v(cf)=$&vhalf fall=1 td=$&t_set_rise
  meas tran t_set_next when v(cf)=$&vhalf rise=1 td=$&t_set_fall
  let delays[j] = 1e12*(t_set_rise - t_set_ci)
  let duties[j] = 100*(t_set_fall - t_set_rise)/(t_set_next - t_set_rise)

  let late = 1e12*(t_first_rise - t_first_ci) - delays[j]
  let farther = abs(late) gt abs(late_worst)
  let late_worst = late_worst + farther*(late - late_worst)
  let j = j + 1
end
let cf_delay_q0_c0_ps = delays[0]
let cf_delay_q0_c1_ps = delays[1]
let cf_delay_q0_c2_ps = delays[2]
let cf_delay_q0_c3_ps = delays[3]
let cf_delay_q1_c0_ps = delays[4]
let cf_delay_q1_c1_ps = delays[5]
let cf_delay_q1_c2_ps = delays[6]
let cf_delay_q1_c3_ps = delays[7]
let cf_duty_q0_c0_pct = duties[0]
let cf_duty_q0_c1_pct = duties[1]
let cf_duty_q0_c2_pct = duties[2]
let cf_duty_q0_c3_pct = duties[3]
let cf_duty_q1_c0_pct = duties[4]
let cf_duty_q1_c1_pct = duties[5]
let cf_duty_q1_c2_pct = duties[6]
let cf_duty_q1_c3_pct = duties[7]
let coarse_step_ps = (delays[3] - delays[0])/3
let iq_step_tap0_ps = delays[4] - delays[0]
let iq_step_tap1_ps = delays[5] - delays[1]
let iq_step_tap2_ps = delays[6] - delays[2]
let iq_step_tap3_ps = delays[7] - delays[3]
let park_first_edge_late_ps = late_worst
let cf_duty_worst_pct = duties[0]
let j = 1
while j < 8
  let here = duties[j]
  let farther = abs(here - 50) gt abs(cf_duty_worst_pct - 50)
  let cf_duty_worst_pct = cf_duty_worst_pct + farther*(here - cf_duty_worst_pct)
  let j = j + 1
end
echo "cf_delay_q0_c0_ps = $&cf_delay_q0_c0_ps"
echo "cf_delay_q0_c1_ps = $&cf_delay_q0_c1_ps"
echo "cf_delay_q0_c2_ps = $&cf_delay_q0_c2_ps"
echo "cf_delay_q0_c3_ps = $&cf_delay_q0_c3_ps"
echo "cf_delay_q1_c0_ps = $&cf_delay_q1_c0_ps"
echo "cf_delay_q1_c1_ps = $&cf_delay_q1_c1_ps"
echo "cf_delay_q1_c2_ps = $&cf_delay_q1_c2_ps"
echo "cf_delay_q1_c3_ps = $&cf_delay_q1_c3_ps"
echo "coarse_step_ps = $&coarse_step_ps"
echo "iq_step_tap0_ps = $&iq_step_tap0_ps"
echo "iq_step_tap1_ps = $&iq_step_tap1_ps"
echo "iq_step_tap2_ps = $&iq_step_tap2_ps"
echo "iq_step_tap3_ps = $&iq_step_tap3_ps"
echo "park_first_edge_late_ps = $&park_first_edge_late_ps"
echo "cf_duty_q0_c0_pct = $&cf_duty_q0_c0_pct"
echo "cf_duty_q0_c1_pct = $&cf_duty_q0_c1_pct"
echo "cf_duty_q0_c2_pct = $&cf_duty_q0_c2_pct"
echo "cf_duty_q0_c3_pct = $&cf_duty_q0_c3_pct"
echo "cf_duty_q1_c0_pct = $&cf_duty_q1_c0_pct"
echo "cf_duty_q1_c1_pct = $&cf_duty_q1_c1_pct"
echo "cf_duty_q1_c2_pct = $&cf_duty_q1_c2_pct"
echo "cf_duty_q1_c3_pct = $&cf_duty_q1_c3_pct"
echo "cf_duty_worst_pct = $&cf_duty_worst_pct"

* TAP SUPPLY SENSITIVITY
* Each tap is read against tap 0 at the crossings of its own true and complement nodes.
meas tran t_low0 when v(xgen.cfg)=v(xgen.cfgn) rise=1 td=44.5n
meas tran t_low1 when v(xgen.cft1)=v(xgen.cft1n) rise=1 td=$&t_low0
meas tran t_low2 when v(xgen.cft2)=v(xgen.cft2n) rise=1 td=$&t_low0
meas tran t_low3 when v(xgen.cft3)=v(xgen.cft3n) rise=1 td=$&t_low0
meas tran t_high0 when v(xgen.cfg)=v(xgen.cfgn) rise=1 td=47.5n
meas tran t_high1 when v(xgen.cft1)=v(xgen.cft1n) rise=1 td=$&t_high0
meas tran t_high2 when v(xgen.cft2)=v(xgen.cft2n) rise=1 td=$&t_high0
meas tran t_high3 when v(xgen.cft3)=v(xgen.cft3n) rise=1 td=$&t_high0
let tap1_supply_ps = 1e12*((t_low1 - t_low0) - (t_high1 - t_high0))
let tap2_supply_ps = 1e12*((t_low2 - t_low0) - (t_high2 - t_high0))
let tap3_supply_ps = 1e12*((t_low3 - t_low0) - (t_high3 - t_high0))
echo "tap1_supply_ps = $&tap1_supply_ps"
echo "tap2_supply_ps = $&tap2_supply_ps"
echo "tap3_supply_ps = $&tap3_supply_ps"
destroy all

* RELEASE PHASES
* rstb is released at 0.05 ns plus k/8 of a period, all within ck's first period. ck crosses
* vdd/2 rising at 0.019 ns plus whole periods, and the printed phase is that of rstb's own
* crossing. Each run ends 5.4 ns after its release, because cf's third rise comes up to 5.15 ns
* after a release that just misses a falling edge of ck (slow). The release moves by altering
* rstb's source, not its parameter, because a parameter needs a reset, and every reset parses
* the deck again (about 2 CPU-seconds). qsel is held at Q from the start, as in the mission.
alter @vstep[pwl] = [ 0 0 1 0 ]
alter @vcd0[pwl] = [ 0 0 1 0 ]
alter @vcd1[pwl] = [ 0 0 1 0 ]
alter @vqsel[pwl] = [ 0 $&vsup 1 $&vsup ]
let k = 0
while k < releases
  let trel = 0.05n + k*tper/8
  let tstop = trel + 5.4n
  let trel_end = trel + 50p
  alter @vrstb[pwl] = [ 0 0 $&trel 0 $&trel_end $&vsup ]
  tran 1p $&tstop 0 15p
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
  let p5 = floor(1e12*(t_cf1 - t_rel) + 0.5)
  echo "release $&k at $&p1 deg of ck: ci first high $&p2 ps, first I to Q $&p3 ps, settled I to Q $&p4 ps, cf first rise $&p5 ps after release, c4 on ci rise $&c4_edge, c8 on ci rise $&c8_edge"
  destroy all
  let k = k + 1
end

* SELECT CHANGES
* A round is ten changes, one every two cycles of ci: cd 0-1, 1-2, 2-3, 3-2, 2-1, 1-0, 0-3 and
* 3-0 with qsel at I, then qsel I to Q and Q to I with cd at 0. Each round is 78.125 ps (an
* eighth of ck's period) later against ck than the one before, so the eight rounds put every
* change at eight phases of ck. The phases lie 352 to 898 ps after a fall of Q, inside I's high
* phase, so each change is taken on a known edge and parks cf for exactly one cycle.
compose q_after values 0 0 0 0 0 0 0 0 1 0
compose cd0_after values 1 0 1 0 1 0 1 0 0 0
compose cd1_after values 0 1 1 1 0 0 1 0 0 0
let changes = 80
let slot = 2.5n
let tround = 10*slot + tper/8
let points = 2 + 4*changes
let pwl_q = vector(points)
let pwl_cd0 = vector(points)
let pwl_cd1 = vector(points)
let pwl_q[0] = 0
let pwl_q[1] = 0
let pwl_cd0[0] = 0
let pwl_cd0[1] = 0
let pwl_cd1[0] = 0
let pwl_cd1[1] = 0
let q_before = 0
let cd0_before = 0
let cd1_before = 0
let m = 0
while m < changes
  let round = floor(m/10)
  let step = m - 10*round
  let tchange = 5n + 351.5625p + round*tround + step*slot
  let tdone = tchange + 50p
  let q_new = q_after[step]
  let cd0_new = cd0_after[step]
  let cd1_new = cd1_after[step]
  let i0 = 2 + 4*m
  let i1 = i0 + 1
  let i2 = i0 + 2
  let i3 = i0 + 3
  let pwl_q[i0] = tchange
  let pwl_q[i1] = q_before*vsup
  let pwl_q[i2] = tdone
  let pwl_q[i3] = q_new*vsup
  let pwl_cd0[i0] = tchange
  let pwl_cd0[i1] = cd0_before*vsup
  let pwl_cd0[i2] = tdone
  let pwl_cd0[i3] = cd0_new*vsup
  let pwl_cd1[i0] = tchange
  let pwl_cd1[i1] = cd1_before*vsup
  let pwl_cd1[i2] = tdone
  let pwl_cd1[i3] = cd1_new*vsup
  let q_before = q_new
  let cd0_before = cd0_new
  let cd1_before = cd1_new
  let m = m + 1
end
alter @vrstb[pwl] = [ 0 0 0.05n 0 0.1n $&vsup ]
alter @vqsel[pwl] = pwl_q
alter @vcd0[pwl] = pwl_cd0
alter @vcd1[pwl] = pwl_cd1
let tstop = 5n + 8*tround + 3n
tran 1p $&tstop 0 40p

* Every high and low time of cf from 4.5 ns on, between its mid-supply crossings. A low of more
* than 1 ns is a park, and there must be one for each change, or a change was merged into the
* next one and the check fails. This run reads phase widths only, so it takes a 40 ps step limit.
* The last crossing is left out, because the count from the samples can differ from the measure's
* by one at the 4.5 ns boundary.
let tv = time
let n = length(tv)
let nm1 = n - 1
let nm2 = n - 2
let above = v(cf) gt vhalf
let late = tv gt 4.5n
let flips = (above[1,nm1] ne above[0,nm2])*late[1,nm1]
let crossings = floor(mean(flips)*length(flips) + 0.5)
meas tran t_last when v(cf)=$&vhalf cross=1 td=4.5n
meas tran t_rise1 when v(cf)=$&vhalf rise=1 td=4.5n
let rising = abs(t_rise1 - t_last) lt 1p
let phase_min = 1
let parks = 0
let k = 2
while k < crossings
  meas tran t_cross when v(cf)=$&vhalf cross=$&k td=4.5n
  let rising = 1 - rising
  let width = t_cross - t_last
  let phase_min = phase_min + (width lt phase_min)*(width - phase_min)
  let parks = parks + ((width gt 1n) and rising)
  let t_last = t_cross
  let k = k + 1
end
let cf_parks = parks
let cf_change_phase_min_ps = 1e12*phase_min*(parks eq changes)
echo "cf_parks = $&cf_parks"
echo "cf_change_phase_min_ps = $&cf_change_phase_min_ps"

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
