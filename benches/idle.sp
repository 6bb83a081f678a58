idle: data driver idle with its regulator up, then 1010 from the first resumed bit
.include cells/top/tx_lane.sp

.param tresume=7.925n

* SUPPLIES
Vtx vdd_tx 0 {vdd}
Vrx vdd_rx 0 {vdd}

* TX DIE
Iref vdd_tx iref 50u
Xbias iref vbn vbp vdd_tx 0 bias
Vck ck_src 0 PULSE(0 {vdd} 0 37.5p 37.5p 275p 625p)
Vckb ckb_src 0 PULSE({vdd} 0 0 37.5p 37.5p 275p 625p)
Rck ck_src ck 50
Rckb ckb_src ckb 50
Vrstb rstb_src 0 PWL(0 0 0.175n 0 0.225n {vdd})
Rrstb rstb_src rstb 200
Xclkgen ck ckb rstb 0 0 0 ci cib cf cfb c4 c4b c8 vdd_tx 0 tx_clkgen

* ENABLES
* The regulator is up from the start. The driver is released at tresume, which falls in the
* middle of a drive phase, as the sideband's enable would at any moment. Reset is released in
* ck's first high phase and the driver 7.75 ns later. The regulator holds its loaded level from
* the operating point on, so the wait is set by the serializer, whose first word reaches de
* 0.5 ns before tresume and 1.1 ns before the first drive phase (typical). An earlier resume
* would launch what its flops held at power-up.
Vren ren 0 {vdd}
Vden den_src 0 PWL(0 0 {tresume} 0 {tresume+50p} {vdd})
Rden den_src den 200

* DATA, 1010 AS IN DESKEW TRAINING
Vone one 0 {vdd}
Xtx one 0 one 0 one 0 one 0 ci cib c4 c4b c8 den ren vbn txpad vdd_tx 0 tx_lane

* PACKAGE AND RECEIVER
Xpkg quiet1_tx txpad quiet3_tx quiet1_rx rxpad quiet3_rx 0 pkg_trace
Xterm_quiet1_tx quiet1_tx 0 rx_term
Xterm_quiet3_tx quiet3_tx 0 rx_term
Xterm_quiet1_rx quiet1_rx 0 rx_term
Xterm_quiet3_rx quiet3_rx 0 rx_term
Xpad rxpad vdd_rx 0 io_pad
Xterm rxpad 0 rx_term

* RTL CLOCK LOAD
Cc8 c8 0 30f

* The time step is left to truncation error (trtol = 10) under a 40 ps limit. Against the
* default trtol and a 10 ps limit each launch level moves by less than 0.3 % and each drive
* edge by less than 17 ps, for about half the steps.
.option klu trtol=10

.control
* The run ends 0.35 ns after the last drive edge read (slow).
tran 10p 24.75n 0 40p
meas tran vdd_tx find v(vdd_tx) at=1n
let half = vdd_tx/2
meas tran tresume when v(den)=$&half rise=1

* IDLE LINE
* The last 4.5 ns of the idle spell, with the serializer running
meas tran vs_idle avg v(xtx.vs) from=3.425n to=$&tresume
meas tran pad_idle_max max v(txpad) from=3.425n to=$&tresume
meas tran pad_idle_min min v(txpad) from=3.425n to=$&tresume
meas tran vs_min min v(xtx.vs) from=$&tresume to=24.75n
meas tran vs_max max v(xtx.vs) from=$&tresume to=24.75n
let idle_pad_mv = 1000*max(abs(pad_idle_max), abs(pad_idle_min))
let vs_idle_mv = 1000*vs_idle
let vs_step_mv = 1000*max(vs_idle - vs_min, vs_max - vs_idle)

* DRIVE WINDOWS AFTER RESUME
* The even phase drives the ones and the odd phase the zeros. A window runs from one drive
* switch gate rising through mid-rail to the next, and the pad is read halfway.
meas tran t_one when v(xtx.xdrv.xeven.g_aout)=$&half rise=1
meas tran t_zero when v(xtx.xdrv.xodd.g_bout)=$&half rise=1
let one_first = 0
if t_one < t_zero
  let one_first = 1
end
let edge = vector(26)
let n = 1
repeat 13
  meas tran t_one when v(xtx.xdrv.xeven.g_aout)=$&half rise=$&n
  meas tran t_zero when v(xtx.xdrv.xodd.g_bout)=$&half rise=$&n
  let edge[2*n-2] = one_first*t_one + (1 - one_first)*t_zero
  let edge[2*n-1] = one_first*t_zero + (1 - one_first)*t_one
  let n = n + 1
end

* LAUNCHED LEVEL OF EACH BIT
let level = vector(25)
let k = 0
repeat 25
  let at = (edge[k] + edge[k+1])/2
  meas tran v_bit find v(txpad) at=$&at
  let level[k] = abs(v_bit)
  let k = k + 1
end
let settled = mean(level[15,24])
let resume_swing_pct = 100*level[0]/settled
let resume_min_pct = 100*vecmin(level[0,7])/settled
let settled_swing_mv = 1000*settled
let first_bit_ns = (edge[0] - tresume)*1e9

echo "idle_pad_mv = $&idle_pad_mv"
echo "vs_idle_mv = $&vs_idle_mv"
echo "vs_step_mv = $&vs_step_mv"
echo "settled_swing_mv = $&settled_swing_mv"
echo "resume_swing_pct = $&resume_swing_pct"
echo "resume_min_pct = $&resume_min_pct"
echo "first_bit_ns = $&first_bit_ns"
.endc
.end
