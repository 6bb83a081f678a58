spine taps: forwarded clock from the TX clock lanes to every tap, and through whole bit_clkbuf at the last four taps
.include cells/top/tx_clock.sp
.include cells/top/clock_front.sp
.include cells/top/bit_clkbuf_front.sp
.include cells/top/bit_clock_pins.sp

.param tslot=2n tstop=16.5n unit=625p

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Iref_tx vdd iref_tx 50u
Xbias_tx iref_tx vbn_tx vbp_tx vdd 0 bias
Iref_rx vdd iref_rx 50u
Xbias_rx iref_rx vbn_rx vbp_rx vdd 0 bias

* CLOCK LANES
* cf and cfb stand for tx_clkgen's mux output, on the same edges as the data driver's ck in the
* pulse deck, so arrivals share its time axis.
Vcf cf_src 0 PULSE(0 {vdd} {tslot-18.75p} 37.5p 37.5p {unit-37.5p} {2*unit})
Vcfb cfb_src 0 PULSE({vdd} 0 {tslot-18.75p} 37.5p 37.5p {unit-37.5p} {2*unit})
Rcf cf_src cf 50
Rcfb cfb_src cfb 50
* The lanes leave idle at 1.5 ns, before the first cf edge, with their regulators up throughout.
Vden den_src 0 PWL(0 0 1.5n 0 1.55n {vdd})
Rden den_src den 200
Xtxclock cf cfb den vdd vbn_tx txclkp txclkn vdd 0 tx_clock

* PACKAGE
Xpkg txclkp txclkn spare_tx rxclkp rxclkn spare_rx 0 pkg_trace
Xterm_spare_tx spare_tx 0 rx_term
Xterm_spare_rx spare_rx 0 rx_term

* CLOCK FRONT
Xfront rxclkp rxclkn vbn_rx p1 n1 p2 n2 p3 n3 p4 n4 p5 n5 p6 n6 p7 n7 p8 n8
+ p9 n9 p10 n10 p11 n11 p12 n12 p13 n13 p14 n14 p15 n15 p16 n16 vdd 0 clock_front

* TAP LOADS
* Twelve taps carry the buffer's input stage with its real load. The last four carry whole buffers
* at codes 31, 20, 10 and 0, each with a bit's clock pins, so the model has the tap-to-ck delay in
* place at those codes. The deskew bench's square drive makes low codes up to 12 ps faster than a
* spine tap's slower edge does at slow, and a plain capacitor on ck reads up to 8 ps late there.
Xfront1 p1 n1 vbn_rx vdd 0 bit_clkbuf_front
Xfront2 p2 n2 vbn_rx vdd 0 bit_clkbuf_front
Xfront3 p3 n3 vbn_rx vdd 0 bit_clkbuf_front
Xfront4 p4 n4 vbn_rx vdd 0 bit_clkbuf_front
Xfront5 p5 n5 vbn_rx vdd 0 bit_clkbuf_front
Xfront6 p6 n6 vbn_rx vdd 0 bit_clkbuf_front
Xfront7 p7 n7 vbn_rx vdd 0 bit_clkbuf_front
Xfront8 p8 n8 vbn_rx vdd 0 bit_clkbuf_front
Xfront9 p9 n9 vbn_rx vdd 0 bit_clkbuf_front
Xfront10 p10 n10 vbn_rx vdd 0 bit_clkbuf_front
Xfront11 p11 n11 vbn_rx vdd 0 bit_clkbuf_front
Xfront12 p12 n12 vbn_rx vdd 0 bit_clkbuf_front
Xbuf13 p13 n13 vdd vdd vdd vdd vdd vbn_rx ck13 ckb13 vdd 0 bit_clkbuf
Xbuf14 p14 n14 0 0 vdd 0 vdd vbn_rx ck14 ckb14 vdd 0 bit_clkbuf
Xbuf15 p15 n15 0 vdd 0 vdd 0 vbn_rx ck15 ckb15 vdd 0 bit_clkbuf
Xbuf16 p16 n16 0 0 0 0 0 vbn_rx ck16 ckb16 vdd 0 bit_clkbuf
Xpins13 pad13 ck13 ckb13 vdd 0 0 0 0 vdd vdd 0 0 0 0 vdd vdd 0 bit_clock_pins
Xpins14 pad14 ck14 ckb14 vdd 0 0 0 0 vdd vdd 0 0 0 0 vdd vdd 0 bit_clock_pins
Xpins15 pad15 ck15 ckb15 vdd 0 0 0 0 vdd vdd 0 0 0 0 vdd vdd 0 bit_clock_pins
Xpins16 pad16 ck16 ckb16 vdd 0 0 0 0 vdd vdd 0 0 0 0 vdd vdd 0 bit_clock_pins

* trtol = 10 against the default 7 moves every tap and the far buffer by under 0.11 ps. The 10 ps
* step limit sets most steps, so it saves only 1 to 7 % (125 against 135 CPU-seconds at typical,
* 158 against 159 at slow and 203 against 214 at fast, run side by side).
.tran 10p {tstop}
.option klu trtol=10
.control
set wr_singlescale
set wr_vecnames
save v(rxclkp) v(rxclkn) v(ck13) v(ck14) v(ck15) v(ck16) v(ckb16)
+ v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(p8) v(p9) v(p10) v(p11) v(p12) v(p13) v(p14) v(p15) v(p16)
+ v(n1) v(n2) v(n3) v(n4) v(n5) v(n6) v(n7) v(n8) v(n9) v(n10) v(n11) v(n12) v(n13) v(n14) v(n15) v(n16)
run
wrdata spine_wave.txt v(rxclkp) v(rxclkn) v(ck13) v(ck14) v(ck15) v(ck16) v(ckb16)
+ v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(p8) v(p9) v(p10) v(p11) v(p12) v(p13) v(p14) v(p15) v(p16)
+ v(n1) v(n2) v(n3) v(n4) v(n5) v(n6) v(n7) v(n8) v(n9) v(n10) v(n11) v(n12) v(n13) v(n14) v(n15) v(n16)
.endc
.end
