spine_front: the spine bench with bit_clkbuf_front at the fourteen taps other than 8 and 16
.include cells/top/tx_clock.sp
.include cells/top/rx_bit.sp
.include cells/top/bit_load.sp
.include cells/top/bit_clkbuf_front.sp

* SUPPLIES
Vtx vdd_tx 0 {vdd}
Vclock vdd_clock 0 {vdd}
Vbits vdd_bits 0 {vdd}

* TX DIE
Iref_tx vdd_tx iref_tx 50u
Xbias_tx iref_tx vbn_tx vbp_tx vdd_tx 0 bias
Vck ck_src 0 PULSE(0 {vdd} 0.2n 37.5p 37.5p 275p 625p)
Vckb ckb_src 0 PULSE({vdd} 0 0.2n 37.5p 37.5p 275p 625p)
Rck ck_src ck 50
Rckb ckb_src ckb 50
Vrstb rstb_src 0 PWL(0 0 1n 0 1.05n {vdd})
Rrstb rstb_src rstb 200
Xclkgen ck ckb rstb 0 0 0 ci cib cf cfb c4 c4b c8 vdd_tx 0 tx_clkgen
* The clock lanes leave idle at 2 ns, as in the spine bench.
Vden den_src 0 PWL(0 0 2n 0 2.05n {vdd})
Rden den_src den 200
Xtxclock cf cfb den vdd_tx vbn_tx txclkp txclkn vdd_tx 0 tx_clock

* PACKAGE
Xpkg txclkp txclkn spare_tx rxclkp rxclkn spare_rx 0 pkg_trace
Xterm_spare_tx spare_tx 0 rx_term
Xterm_spare_rx spare_rx 0 rx_term

* RX CLOCK FRONT
Iref_rx vdd_clock iref_rx 50u
Xbias_rx iref_rx vbn_rx vbp_rx vdd_clock 0 bias
Xpadp rxclkp vdd_clock 0 io_pad
Xpadn rxclkn vdd_clock 0 io_pad
Xtermp rxclkp 0 rx_term
Xtermn rxclkn 0 rx_term
Xrx rxclkp rxclkn vbn_rx op on vdd_clock 0 clk_rx
Xdrv op on vbn_rx sp sn vdd_clock 0 spine_drv
Xspine sp sn p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 p16
+ n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 n16 0 spine

* BIT CLOCK BUFFERS AT CODE 0
* Whole buffers stand at the measured taps 8 and 16. The other taps carry bit_clkbuf_front,
* which loads the spine as the whole buffer does.
Xbuf1 p1 n1 vbn_rx vdd_clock 0 bit_clkbuf_front
Xbuf2 p2 n2 vbn_rx vdd_clock 0 bit_clkbuf_front
Xbuf3 p3 n3 vbn_rx vdd_clock 0 bit_clkbuf_front
Xbuf4 p4 n4 vbn_rx vdd_clock 0 bit_clkbuf_front
Xbuf5 p5 n5 vbn_rx vdd_clock 0 bit_clkbuf_front
Xbuf6 p6 n6 vbn_rx vdd_clock 0 bit_clkbuf_front
Xbuf7 p7 n7 vbn_rx vdd_clock 0 bit_clkbuf_front
Xbuf8 p8 n8 0 0 0 0 0 vbn_rx ck8 ckb8 vdd_clock 0 bit_clkbuf
Xbuf9 p9 n9 vbn_rx vdd_clock 0 bit_clkbuf_front
Xbuf10 p10 n10 vbn_rx vdd_clock 0 bit_clkbuf_front
Xbuf11 p11 n11 vbn_rx vdd_clock 0 bit_clkbuf_front
Xbuf12 p12 n12 vbn_rx vdd_clock 0 bit_clkbuf_front
Xbuf13 p13 n13 vbn_rx vdd_clock 0 bit_clkbuf_front
Xbuf14 p14 n14 vbn_rx vdd_clock 0 bit_clkbuf_front
Xbuf15 p15 n15 vbn_rx vdd_clock 0 bit_clkbuf_front
Xbuf16 p16 n16 0 0 0 0 0 vbn_rx ck16 ckb16 vdd_clock 0 bit_clkbuf

* WIRE LOADS
Cpadp rxclkp 0 6f $ 60 um from pad to receiver
Cpadn rxclkn 0 6f
Cop op 0 4f $ 40 um from receiver to driver
Con on 0 4f
Cvbn vbn_rx 0 100f $ 1 mm along the spine
Cp1 p1 0 2f $ 20 um from tap to buffer
Cp2 p2 0 2f
Cp3 p3 0 2f
Cp4 p4 0 2f
Cp5 p5 0 2f
Cp6 p6 0 2f
Cp7 p7 0 2f
Cp8 p8 0 2f
Cp9 p9 0 2f
Cp10 p10 0 2f
Cp11 p11 0 2f
Cp12 p12 0 2f
Cp13 p13 0 2f
Cp14 p14 0 2f
Cp15 p15 0 2f
Cp16 p16 0 2f
Cn1 n1 0 2f
Cn2 n2 0 2f
Cn3 n3 0 2f
Cn4 n4 0 2f
Cn5 n5 0 2f
Cn6 n6 0 2f
Cn7 n7 0 2f
Cn8 n8 0 2f
Cn9 n9 0 2f
Cn10 n10 0 2f
Cn11 n11 0 2f
Cn12 n12 0 2f
Cn13 n13 0 2f
Cn14 n14 0 2f
Cn15 n15 0 2f
Cn16 n16 0 2f

* BIT LOADS
* Taps 8 and 16 carry a whole bit on a quiet pad, with trim code 33 (one LSB off centre) so
* both samplers stay out of metastability.
Xbit8 pad8 ck8 ckb8 0 vdd_bits 0 0 0 0 vdd_bits vdd_bits 0 0 0 0 vdd_bits
+ r8_0 r8_1 r8_2 r8_3 r8_4 r8_5 r8_6 r8_7 vdd_bits 0 rx_bit
Xbit16 pad16 ck16 ckb16 0 vdd_bits 0 0 0 0 vdd_bits vdd_bits 0 0 0 0 vdd_bits
+ r16_0 r16_1 r16_2 r16_3 r16_4 r16_5 r16_6 r16_7 vdd_bits 0 rx_bit

* No node shunt, as in the spine bench: with the clock lanes starting idle, the old 1 Tohm shunt
* made every stepping method fail at fast, and without it dynamic gmin stepping converges.
.option method=gear klu

.control
* Only the measured nodes are saved.
save v(vdd_clock) v(rxclkp) v(rxclkn) v(ckb16)
+ v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(p8) v(p9) v(p10) v(p11) v(p12) v(p13) v(p14) v(p15) v(p16)
+ v(n1) v(n2) v(n3) v(n4) v(n5) v(n6) v(n7) v(n8) v(n9) v(n10) v(n11) v(n12) v(n13) v(n14) v(n15) v(n16)
+ v(ck8) v(ck16)
tran 10p 19.4n 0 40p
meas tran vdd_rx find v(vdd_clock) at=1n
let vhalf = 0.5*vdd_rx

* SETTLING
* Readings start at the first pad edge after 6.9 ns, as in the spine bench.
meas tran tpad when v(rxclkp)=v(rxclkn) rise=1 td=6.9n

* ARRIVAL AT EACH TAP
* tap_<i>_ps runs from the pad crossing to the tap's differential crossing, and dclk_tap<i>_ps
* to ck's mid-supply crossing at code 0. D_clk(0) proper ends at the sampler aperture, which
* is dclk plus the deskew bench's aperture offset at code 0 (aperture_offset_0_ps).
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  meas tran ttap$k when v(p$k)=v(n$k) rise=1 td=$&tpad
end
foreach k 8 16
  meas tran tck$k when v(ck$k)=$&vhalf rise=1 td=$&tpad
end
let dclk_tap8_ps = 1e12*(tck8 - tpad)
let dclk_tap16_ps = 1e12*(tck16 - tpad)

* DUTY AT THE FAR TAP
* Eight whole cycles of ck16 and of ckb16 from the first edge after the pad crossing. The
* figure is the one of the two that lies farther from 50 %.
foreach k 1 2 3 4 5 6 7 8 9
  meas tran ckrise$k when v(ck16)=$&vhalf rise=$k td=$&tpad
  meas tran ckbrise$k when v(ckb16)=$&vhalf rise=$k td=$&tpad
end
let ckhigh = 0
let ckbhigh = 0
foreach k 1 2 3 4 5 6 7 8
  meas tran ckfall$k when v(ck16)=$&vhalf fall=$k td=$&ckrise1
  meas tran ckbfall$k when v(ckb16)=$&vhalf fall=$k td=$&ckbrise1
  let ckhigh = ckhigh + ckfall$k - ckrise$k
  let ckbhigh = ckbhigh + ckbfall$k - ckbrise$k
end
let duty_ck_pct = 100*ckhigh/(ckrise9 - ckrise1)
let duty_ckb_pct = 100*ckbhigh/(ckbrise9 - ckbrise1)

* Change from the first four cycles to the last four, as a check that the read is settled
let ckearly = 100*(ckfall1 - ckrise1 + ckfall2 - ckrise2 + ckfall3 - ckrise3 + ckfall4 - ckrise4)/(ckrise5 - ckrise1)
let cklate = 100*(ckfall5 - ckrise5 + ckfall6 - ckrise6 + ckfall7 - ckrise7 + ckfall8 - ckrise8)/(ckrise9 - ckrise5)
let ckbearly = 100*(ckbfall1 - ckbrise1 + ckbfall2 - ckbrise2 + ckbfall3 - ckbrise3 + ckbfall4 - ckbrise4)/(ckbrise5 - ckbrise1)
let ckblate = 100*(ckbfall5 - ckbrise5 + ckbfall6 - ckbrise6 + ckbfall7 - ckbrise7 + ckbfall8 - ckbrise8)/(ckbrise9 - ckbrise5)
let duty_settle_pct = abs(cklate - ckearly)
if abs(ckblate - ckbearly) > duty_settle_pct
  let duty_settle_pct = abs(ckblate - ckbearly)
end

let duty_pct = duty_ck_pct
if abs(duty_ckb_pct - 50) > abs(duty_ck_pct - 50)
  let duty_pct = duty_ckb_pct
end

echo "duty_pct = $&duty_pct"
echo "duty_ck_pct = $&duty_ck_pct"
echo "duty_ckb_pct = $&duty_ckb_pct"
echo "duty_settle_pct = $&duty_settle_pct"
echo "dclk_tap8_ps = $&dclk_tap8_ps"
echo "dclk_tap16_ps = $&dclk_tap16_ps"
let tap_1_ps = 1e12*(ttap1 - tpad)
let tap_2_ps = 1e12*(ttap2 - tpad)
let tap_3_ps = 1e12*(ttap3 - tpad)
let tap_4_ps = 1e12*(ttap4 - tpad)
let tap_5_ps = 1e12*(ttap5 - tpad)
let tap_6_ps = 1e12*(ttap6 - tpad)
let tap_7_ps = 1e12*(ttap7 - tpad)
let tap_8_ps = 1e12*(ttap8 - tpad)
let tap_9_ps = 1e12*(ttap9 - tpad)
let tap_10_ps = 1e12*(ttap10 - tpad)
let tap_11_ps = 1e12*(ttap11 - tpad)
let tap_12_ps = 1e12*(ttap12 - tpad)
let tap_13_ps = 1e12*(ttap13 - tpad)
let tap_14_ps = 1e12*(ttap14 - tpad)
let tap_15_ps = 1e12*(ttap15 - tpad)
let tap_16_ps = 1e12*(ttap16 - tpad)
echo "tap_1_ps = $&tap_1_ps"
echo "tap_2_ps = $&tap_2_ps"
echo "tap_3_ps = $&tap_3_ps"
echo "tap_4_ps = $&tap_4_ps"
echo "tap_5_ps = $&tap_5_ps"
echo "tap_6_ps = $&tap_6_ps"
echo "tap_7_ps = $&tap_7_ps"
echo "tap_8_ps = $&tap_8_ps"
echo "tap_9_ps = $&tap_9_ps"
echo "tap_10_ps = $&tap_10_ps"
echo "tap_11_ps = $&tap_11_ps"
echo "tap_12_ps = $&tap_12_ps"
echo "tap_13_ps = $&tap_13_ps"
echo "tap_14_ps = $&tap_14_ps"
echo "tap_15_ps = $&tap_15_ps"
echo "tap_16_ps = $&tap_16_ps"
.endc
.end
