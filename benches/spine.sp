spine: forwarded clock from the TX clock lanes through the package, receiver, spine and sixteen bit clock buffers
.include cells/top/tx_clock.sp
.include cells/top/bit_clock_pins.sp
.include cells/top/bit_load.sp

* COARSE PHASE
.param qsel=0
.param cd=0
.csparam qsel={qsel}
.csparam cd={cd}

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
Vqsel qsel_tx 0 {vdd*qsel}
Vcd0 cd0_tx 0 {vdd*(cd - 2*floor(cd/2))}
Vcd1 cd1_tx 0 {vdd*floor(cd/2)}
Xclkgen ck ckb rstb qsel_tx cd0_tx cd1_tx ci cib cf cfb c4 c4b c8 vdd_tx 0 tx_clkgen
* The clock lanes leave idle at 2 ns, as after offset calibration. Idle holds their flying caps
* charged and their regulators at the loaded level, so the clock at the taps is settled within
* 0.4 ps and its duty within 0.1 % by 6 ns; a start with the drivers running took over 20 ns.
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
Xbuf1 p1 n1 0 0 0 0 0 vbn_rx ck1 ckb1 vdd_clock 0 bit_clkbuf
Xbuf2 p2 n2 0 0 0 0 0 vbn_rx ck2 ckb2 vdd_clock 0 bit_clkbuf
Xbuf3 p3 n3 0 0 0 0 0 vbn_rx ck3 ckb3 vdd_clock 0 bit_clkbuf
Xbuf4 p4 n4 0 0 0 0 0 vbn_rx ck4 ckb4 vdd_clock 0 bit_clkbuf
Xbuf5 p5 n5 0 0 0 0 0 vbn_rx ck5 ckb5 vdd_clock 0 bit_clkbuf
Xbuf6 p6 n6 0 0 0 0 0 vbn_rx ck6 ckb6 vdd_clock 0 bit_clkbuf
Xbuf7 p7 n7 0 0 0 0 0 vbn_rx ck7 ckb7 vdd_clock 0 bit_clkbuf
Xbuf8 p8 n8 0 0 0 0 0 vbn_rx ck8 ckb8 vdd_clock 0 bit_clkbuf
Xbuf9 p9 n9 0 0 0 0 0 vbn_rx ck9 ckb9 vdd_clock 0 bit_clkbuf
Xbuf10 p10 n10 0 0 0 0 0 vbn_rx ck10 ckb10 vdd_clock 0 bit_clkbuf
Xbuf11 p11 n11 0 0 0 0 0 vbn_rx ck11 ckb11 vdd_clock 0 bit_clkbuf
Xbuf12 p12 n12 0 0 0 0 0 vbn_rx ck12 ckb12 vdd_clock 0 bit_clkbuf
Xbuf13 p13 n13 0 0 0 0 0 vbn_rx ck13 ckb13 vdd_clock 0 bit_clkbuf
Xbuf14 p14 n14 0 0 0 0 0 vbn_rx ck14 ckb14 vdd_clock 0 bit_clkbuf
Xbuf15 p15 n15 0 0 0 0 0 vbn_rx ck15 ckb15 vdd_clock 0 bit_clkbuf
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
* Taps 1, 8 and 16 carry the clock pins of a bit on a quiet pad, with trim code 33 (one LSB off
* centre) so both samplers stay out of metastability. The other taps carry bit_load, which in
* their place reads dclk 1.4 ps early and the duty 0.2 points low at typical.
Xbit1 pad1 ck1 ckb1 vdd_bits 0 0 0 0 vdd_bits vdd_bits 0 0 0 0 vdd_bits vdd_bits 0 bit_clock_pins
Xbit2 ck2 ckb2 0 bit_load
Xbit3 ck3 ckb3 0 bit_load
Xbit4 ck4 ckb4 0 bit_load
Xbit5 ck5 ckb5 0 bit_load
Xbit6 ck6 ckb6 0 bit_load
Xbit7 ck7 ckb7 0 bit_load
Xbit8 pad8 ck8 ckb8 vdd_bits 0 0 0 0 vdd_bits vdd_bits 0 0 0 0 vdd_bits vdd_bits 0 bit_clock_pins
Xbit9 ck9 ckb9 0 bit_load
Xbit10 ck10 ckb10 0 bit_load
Xbit11 ck11 ckb11 0 bit_load
Xbit12 ck12 ckb12 0 bit_load
Xbit13 ck13 ckb13 0 bit_load
Xbit14 ck14 ckb14 0 bit_load
Xbit15 ck15 ckb15 0 bit_load
Xbit16 pad16 ck16 ckb16 vdd_bits 0 0 0 0 vdd_bits vdd_bits 0 0 0 0 vdd_bits vdd_bits 0 bit_clock_pins

* Trapezoidal integration. Against runs at trtol = 1 it reads the delays within 0.34 ps and the
* duty within 0.05 points, as close as gear does, with a fifth fewer time points.
.option klu

.control
* Only the measured nodes are saved.
save v(vdd_clock) v(rxclkp) v(rxclkn) v(ckb16)
+ v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(p8) v(p9) v(p10) v(p11) v(p12) v(p13) v(p14) v(p15) v(p16)
+ v(n1) v(n2) v(n3) v(n4) v(n5) v(n6) v(n7) v(n8) v(n9) v(n10) v(n11) v(n12) v(n13) v(n14) v(n15) v(n16)
+ v(ck1) v(ck2) v(ck3) v(ck4) v(ck5) v(ck6) v(ck7) v(ck8) v(ck9) v(ck10) v(ck11) v(ck12) v(ck13) v(ck14) v(ck15) v(ck16)
* The last edge read is ckb16's ninth rise, at 19.06 ns at fast with the extracted bit_clkbuf
* (the first pad edge after 6.9 ns falls at 8.10 ns there). Any setting but I and tap 0 can
* move the first edge read by up to a clock period, so the run is then one period longer.
let tstop = 19.5n + 1.25n*((qsel + cd) gt 0)
tran 10p $&tstop 0 40p
meas tran vdd_rx find v(vdd_clock) at=1n
let vhalf = 0.5*vdd_rx

* SETTLING
* Readings start at the first pad edge after 6.9 ns, once bit_clkbuf's AC-coupled conversion
* has settled. It settles slowest at slow, and duty_settle_pct shows what is left.
meas tran tpad when v(rxclkp)=v(rxclkn) rise=1 td=6.9n

* ARRIVAL AT EACH TAP
* tap_<i>_ps runs from the pad crossing to the tap's differential crossing, and dclk_tap<i>_ps
* to ck's mid-supply crossing at code 0. D_clk(0) proper ends at the sampler aperture, which
* is dclk plus the deskew bench's aperture offset at code 0 (aperture_offset_0_ps).
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  meas tran ttap$k when v(p$k)=v(n$k) rise=1 td=$&tpad
end
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  meas tran tck$k when v(ck$k)=$&vhalf rise=1 td=$&tpad
end
let tlate = tck1
let tearly = tck1
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  if tck$k > tlate
    let tlate = tck$k
  end
  if tck$k < tearly
    let tearly = tck$k
  end
end
let spread_ps = 1e12*(tlate - tearly)
let dclk_tap1_ps = 1e12*(tck1 - tpad)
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

echo "qsel = $&qsel"
echo "cd = $&cd"
echo "spread_ps = $&spread_ps"
echo "duty_pct = $&duty_pct"
echo "duty_ck_pct = $&duty_ck_pct"
echo "duty_ckb_pct = $&duty_ckb_pct"
echo "duty_settle_pct = $&duty_settle_pct"
echo "dclk_tap1_ps = $&dclk_tap1_ps"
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
