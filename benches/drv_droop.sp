drv_droop: flying-cap droop over long runs of ones and zeros

Vdd vdd 0 {vdd}
Vss vss 0 0
Iref vdd iref 50u

* CLOCK, 800 MHZ
Vck ck_src 0 PULSE(0 {vdd} 0 37.5p 37.5p 587.5p 1250p)
Vckb ckb_src 0 PULSE({vdd} 0 0 37.5p 37.5p 587.5p 1250p)
Rck ck_src ck 50
Rckb ckb_src ckb 50

* DATA, TWELVE ONES, TWELVE ZEROS, ONES
Vde de_src 0 PWL(0p {vdd} 14672.5p {vdd} 14702.5p 0 29672.5p 0 29702.5p {vdd})
Vdo do_src 0 PWL(0p {vdd} 15297.5p {vdd} 15327.5p 0 30297.5p 0 30327.5p {vdd})
Rde de_src de 50
Rdo do_src do 50
Ven en 0 {vdd}

* DUT
Xbias iref vbn vbp vdd vss bias
Xvreg vbn en vs vdd vss tx_vreg
Xdrv de do ck ckb en vs pad vdd vss tx_drv

* LOAD
Cpad pad vss 150f $ pad metal and ESD
XRload pad vss vss rppd w=40u l=7.5u b=0 $ 50 ohm termination

.control
set num_threads=1
tran 2p 34n

* droop of the even cap while it drives a 1 (period 10) and a 0 (period 18)
let vcap = v(xdrv.xeven.a) - v(xdrv.xeven.b)
meas tran t1_on when v(xdrv.xeven.g_aout)=0.6 rise=10
meas tran t1_off when v(xdrv.xeven.g_aout)=0.6 fall=10
meas tran t0_on when v(xdrv.xeven.g_bout)=0.6 rise=7
meas tran t0_off when v(xdrv.xeven.g_bout)=0.6 fall=7
meas tran v1_start find vcap at=$&t1_on
meas tran v1_end find vcap at=$&t1_off
meas tran v0_start find vcap at=$&t0_on
meas tran v0_end find vcap at=$&t0_off
let droop1 = 100*(v1_start - v1_end)/v1_start
let droop0 = 100*(v0_start - v0_end)/v0_start
let droop_pct = droop1
if droop0 > droop1
  let droop_pct = droop0
end

* pad levels at mid-UI
let t1_mid = (t1_on + t1_off)/2
let t0_mid = (t0_on + t0_off)/2
meas tran vhigh find v(pad) at=$&t1_mid
meas tran vlow find v(pad) at=$&t0_mid
let pad_high_mv = vhigh*1000
let pad_low_mv = vlow*1000

* 20-80 % rise from the zeros into the ones
let v20 = vlow + 0.2*(vhigh - vlow)
let v80 = vlow + 0.8*(vhigh - vlow)
meas tran t_edge when v(xdrv.xeven.g_aout)=0.6 rise=13
let t_from = t_edge - 50p
meas tran t20 when v(pad)=$&v20 rise=1 from=$&t_from
meas tran t80 when v(pad)=$&v80 rise=1 from=$&t_from
let rise_ps = (t80 - t20)*1e12

echo "droop_pct = $&droop_pct"
echo "pad_high_mv = $&pad_high_mv"
echo "pad_low_mv = $&pad_low_mv"
echo "rise_ps = $&rise_ps"
.endc
.end
