clk_rx: forwarded clock pair from the RX pads through the receiver, spine driver and spine at code 0
.include cells/top/clock_path.sp
.include cells/top/bit_load.sp

* SUPPLIES AND BIAS
Vclock vdd_clock 0 {vdd}
Iref vdd_clock iref 50u
Xbias iref vbn vbp vdd_clock 0 bias

* CLOCK PAIR, 800 MHZ
* 0.4 V pp behind 50 ohm gives +-100 mV across each pad's 50 ohm termination.
Vclkp srcp 0 PULSE(-0.2 0.2 0.2n 60p 60p 565p 1250p)
Vclkn srcn 0 PULSE(0.2 -0.2 0.2n 60p 60p 565p 1250p)
Rsrcp srcp padp 50
Rsrcn srcn padn 50

* CLOCK PATH
Xclock padp padn vbn 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 ck1 ckb1
+ ck2 ckb2 ck3 ckb3 ck4 ckb4 ck5 ckb5 ck6 ckb6 ck7 ckb7 ck8 ckb8 ck9 ckb9 ck10 ckb10 ck11 ckb11
+ ck12 ckb12 ck13 ckb13 ck14 ckb14 ck15 ckb15 ck16 ckb16 vdd_clock vdd_clock 0 clock_path

* BIT LOADS
* This bench looks at the front end, so every tap carries bit_load in place of a whole bit.
Xbit1 ck1 ckb1 0 bit_load
Xbit2 ck2 ckb2 0 bit_load
Xbit3 ck3 ckb3 0 bit_load
Xbit4 ck4 ckb4 0 bit_load
Xbit5 ck5 ckb5 0 bit_load
Xbit6 ck6 ckb6 0 bit_load
Xbit7 ck7 ckb7 0 bit_load
Xbit8 ck8 ckb8 0 bit_load
Xbit9 ck9 ckb9 0 bit_load
Xbit10 ck10 ckb10 0 bit_load
Xbit11 ck11 ckb11 0 bit_load
Xbit12 ck12 ckb12 0 bit_load
Xbit13 ck13 ckb13 0 bit_load
Xbit14 ck14 ckb14 0 bit_load
Xbit15 ck15 ckb15 0 bit_load
Xbit16 ck16 ckb16 0 bit_load

.option method=gear klu

.control
* clk_rx and spine_drv share one supply, so each block's draw is read from its two vdd-side PMOS.
save all @n.xclock.xfront.xrx.xmp1.nsg13_lv_pmos[ids] @n.xclock.xfront.xrx.xmp2.nsg13_lv_pmos[ids]
+ @n.xclock.xfront.xdrv.xmp1.nsg13_lv_pmos[ids] @n.xclock.xfront.xdrv.xmp2.nsg13_lv_pmos[ids]
* The spine settles by its second cycle, so readings start at 1.5 ns. A 2 ps step limit resolves
* the short peak ahead of each far-tap edge less finely, and the swings read up to 0.32 mV below
* those of a 1 ps limit from 5.5 ns. At 5 ps they read 1.7 mV low.
tran 2p 4n

* SWING ALONG THE SPINE
meas tran p1_max max v(xclock.p1) from=1.5n to=4n
meas tran p1_min min v(xclock.p1) from=1.5n to=4n
meas tran p8_max max v(xclock.p8) from=1.5n to=4n
meas tran p8_min min v(xclock.p8) from=1.5n to=4n
meas tran p16_max max v(xclock.p16) from=1.5n to=4n
meas tran p16_min min v(xclock.p16) from=1.5n to=4n
let swing_tap1_mv = 1000*(p1_max - p1_min)
let swing_tap8_mv = 1000*(p8_max - p8_min)
let swing_far_mv = 1000*(p16_max - p16_min)
let far_low_mv = 1000*p16_min
let far_high_mv = 1000*p16_max

* DELAYS FROM THE PAD CROSSING
meas tran t_pad when v(padp)=v(padn) rise=3
meas tran t_out when v(xclock.xfront.op)=v(xclock.xfront.on) rise=3
meas tran t_sp when v(xclock.xfront.sp)=v(xclock.xfront.sn) rise=3
meas tran t_far when v(xclock.p16)=v(xclock.n16) rise=3
let clk_rx_ps = 1e12*(t_out - t_pad)
let pad_to_sp_ps = 1e12*(t_sp - t_pad)
let spine_ps = 1e12*(t_far - t_sp)

* POWER
let i_clk_rx = @n.xclock.xfront.xrx.xmp1.nsg13_lv_pmos[ids] + @n.xclock.xfront.xrx.xmp2.nsg13_lv_pmos[ids]
let i_spine_drv = @n.xclock.xfront.xdrv.xmp1.nsg13_lv_pmos[ids] + @n.xclock.xfront.xdrv.xmp2.nsg13_lv_pmos[ids]
meas tran i_rx_avg avg i_clk_rx from=1.5n to=4n
meas tran i_drv_avg avg i_spine_drv from=1.5n to=4n
meas tran vdd_now find v(vdd_clock) at=3n
let clk_rx_mw = 1000*vdd_now*i_rx_avg
let spine_drv_mw = 1000*vdd_now*i_drv_avg

echo "swing_tap1_mv = $&swing_tap1_mv"
echo "swing_tap8_mv = $&swing_tap8_mv"
echo "swing_far_mv = $&swing_far_mv"
echo "far_low_mv = $&far_low_mv"
echo "far_high_mv = $&far_high_mv"
echo "clk_rx_ps = $&clk_rx_ps"
echo "pad_to_sp_ps = $&pad_to_sp_ps"
echo "spine_ps = $&spine_ps"
echo "clk_rx_mw = $&clk_rx_mw"
echo "spine_drv_mw = $&spine_drv_mw"
.endc
.end
