spine: forwarded clock from the TX clock lanes through the package, receiver, spine and sixteen bit clock buffers
.include cells/top/tx_clock.sp
.include cells/top/clock_path.sp
.include cells/top/rx_bit.sp
.include cells/top/bit_load.sp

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
Xclkgen ck ckb rstb 0 ci cib cf cfb c4 c4b c8 vdd_tx 0 tx_clkgen
Xtxclock cf cfb vdd_tx vbn_tx txclkp txclkn vdd_tx 0 tx_clock

* PACKAGE
Xpkg txclkp txclkn spare_tx rxclkp rxclkn spare_rx 0 pkg_trace
Xterm_spare_tx spare_tx 0 rx_term
Xterm_spare_rx spare_rx 0 rx_term

* RX DIE AT CODE 0
Iref_rx vdd_clock iref_rx 50u
Xbias_rx iref_rx vbn_rx vbp_rx vdd_clock 0 bias
Xclock rxclkp rxclkn vbn_rx 0 0 0 0 0
+ ck1 ckb1 ck2 ckb2 ck3 ckb3 ck4 ckb4 ck5 ckb5 ck6 ckb6 ck7 ckb7 ck8 ckb8
+ ck9 ckb9 ck10 ckb10 ck11 ckb11 ck12 ckb12 ck13 ckb13 ck14 ckb14 ck15 ckb15 ck16 ckb16
+ vdd_clock vdd_clock 0 clock_path

* BIT LOADS
* Taps 1, 8 and 16 carry a whole bit on a quiet pad, with trim code 33 (one LSB off centre) so
* both samplers stay out of metastability. The other taps carry bit_load, because sixteen whole
* bits take longer than the bench's time limit.
Xbit1 pad1 ck1 ckb1 0 vdd_bits 0 0 0 0 vdd_bits vdd_bits 0 0 0 0 vdd_bits
+ r1_0 r1_1 r1_2 r1_3 r1_4 r1_5 r1_6 r1_7 vdd_bits 0 rx_bit
Xbit2 ck2 ckb2 0 bit_load
Xbit3 ck3 ckb3 0 bit_load
Xbit4 ck4 ckb4 0 bit_load
Xbit5 ck5 ckb5 0 bit_load
Xbit6 ck6 ckb6 0 bit_load
Xbit7 ck7 ckb7 0 bit_load
Xbit8 pad8 ck8 ckb8 0 vdd_bits 0 0 0 0 vdd_bits vdd_bits 0 0 0 0 vdd_bits
+ r8_0 r8_1 r8_2 r8_3 r8_4 r8_5 r8_6 r8_7 vdd_bits 0 rx_bit
Xbit9 ck9 ckb9 0 bit_load
Xbit10 ck10 ckb10 0 bit_load
Xbit11 ck11 ckb11 0 bit_load
Xbit12 ck12 ckb12 0 bit_load
Xbit13 ck13 ckb13 0 bit_load
Xbit14 ck14 ckb14 0 bit_load
Xbit15 ck15 ckb15 0 bit_load
Xbit16 pad16 ck16 ckb16 0 vdd_bits 0 0 0 0 vdd_bits vdd_bits 0 0 0 0 vdd_bits
+ r16_0 r16_1 r16_2 r16_3 r16_4 r16_5 r16_6 r16_7 vdd_bits 0 rx_bit

* A 1 Tohm shunt on every node lets the operating point converge at fast, where gmin and source
* stepping otherwise fail and ngspice falls back to a transient operating point that stalls.
.option method=gear rshunt=1e12

.control
tran 2p 11.6n
meas tran vdd_rx find v(vdd_clock) at=1n
let vhalf = 0.5*vdd_rx

* The TX regulators and flying caps settle within 8 ns, so edges before that are skipped.
meas tran tpad when v(rxclkp)=v(rxclkn) rise=1 td=8n

* ARRIVAL AT EACH TAP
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
meas tran tfall16 when v(ck16)=$&vhalf fall=1 td=$&tck16
meas tran tnext16 when v(ck16)=$&vhalf rise=1 td=$&tfall16
let duty_pct = 100*(tfall16 - tck16)/(tnext16 - tck16)

echo "spread_ps = $&spread_ps"
echo "duty_pct = $&duty_pct"
echo "dclk_tap1_ps = $&dclk_tap1_ps"
echo "dclk_tap8_ps = $&dclk_tap8_ps"
echo "dclk_tap16_ps = $&dclk_tap16_ps"
.endc
.end
