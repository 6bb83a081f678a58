resolute-spine lane: PRBS7 through serialiser, flying-capacitor driver, package, samplers and deserialiser
.include cells/top/tx_lane.sp
.include cells/top/tx_clock.sp
.include cells/top/rx_bit.sp
.include cells/top/clock_front.sp
.include cells/top/bit_clkbuf_front.sp
.include cells/top/bit_load.sp
.include lane_words.sp

* CODES
.param qsel=0
.param cd=0
.param code16=0
.param code8=0
.param trim_even=32
.param trim_odd=32

* TIMING
* The defaults are those of 1.6 Gb/s. The bench sets unit, tgrid and tsettle at its rate
* (lane_words.py).
.param unit=625p

* tx_ser captures a word on the falling edge of c8 (6.68 ns at typical at 1.6 Gb/s, 6.05 ns at
* 2.0 Gb/s), with more than 1.7 ns to spare either side at typical at both rates.
.param tword=3.81n
.param tden=2n

* The neighbour patterns change halfway through the other phase's drive window. The windows sit
* 250 ps later at slow and 160 ps earlier at fast than at typical, so tgrid splits the difference.
* At 2.0 Gb/s ci starts one ck cycle later after rstb, and tgrid is 1.03 ns.
.param tgrid=0.39n

* The first PRBS bit reaches the TX pad at about 9.4 ns at typical, and the first word clock edge
* after tsettle (15.8 ns at typical, 17.4 at slow) loads a word of PRBS bits only. At 2.0 Gb/s they
* come at 8.3 and 13.5 ns at typical, so tsettle is 2.5 ns plus 16 unit intervals at any rate.
* Eight words follow by the default tstop, read half a word clock period after their edges. The
* bench runs the deck three times side by side, on three parts of the PRBS7 period (lane_words.sp,
* written into each run's folder), with tstop cut to the 6, 5 and 5 words that each part
* compares. The word clock moves with cf and with tap 8's deskew code, so the bench adds both
* delays and 1 ns to tsettle.
.param tstop=56n
.param tsettle=12.5n

.func bit(value, index) {floor(value/2**index) - 2*floor(value/2**(index+1))}

* SUPPLIES
Vtx_lane vdd_tx_lane 0 {vdd}
Vtx_clock vdd_tx_clock 0 {vdd}
Vrx_lane vdd_rx_lane 0 {vdd}
Vrx_clock vdd_rx_clock 0 {vdd}
Vrx_buffers vdd_rx_buffers 0 {vdd}
Vrx_fronts vdd_rx_fronts 0 {vdd}
Vrx_others vdd_rx_others 0 {vdd}

* TX DIE
Iref_tx vdd_tx_clock iref_tx 50u
Xbias_tx iref_tx vbn_tx vbp_tx vdd_tx_clock 0 bias
Vck ck_src 0 PULSE(0 {vdd} 0.2n 37.5p 37.5p {unit/2-37.5p} {unit})
Vckb ckb_src 0 PULSE({vdd} 0 0.2n 37.5p 37.5p {unit/2-37.5p} {unit})
Rck ck_src ck 50
Rckb ckb_src ckb 50
Vrstb_tx rstb_tx_src 0 PWL(0 0 1n 0 1.05n {vdd})
Rrstb_tx rstb_tx_src rstb_tx 200
Vqsel qsel_tx 0 {vdd*qsel}
Vcd0 cd0_tx 0 {vdd*bit(cd, 0)}
Vcd1 cd1_tx 0 {vdd*bit(cd, 1)}
Xclkgen ck ckb rstb_tx qsel_tx cd0_tx cd1_tx ci cib cf cfb c4 c4b c8 vdd_tx_clock 0 tx_clkgen

* ENABLES
* The clock lanes leave idle first and the data driver once the clocks run, as after offset
* calibration. All regulators are up from the start, and idle holds the flying caps charged, so
* each driver starts at its running level.
Vren ren 0 {vdd}
Vden_clock den_clock_src 0 PWL(0 0 1.5n 0 1.55n {vdd})
Rden_clock den_clock_src den_clock 200
Vden den_src 0 PWL(0 0 {tden} 0 {tden+50p} {vdd})
Rden den_src den 200
Xtx d0 d1 d2 d3 d4 d5 d6 d7 ci cib c4 c4b c8 den ren vbn_tx txpad vdd_tx_lane 0 tx_lane
Xtxclock cf cfb den_clock ren vbn_tx txclkp txclkn vdd_tx_clock 0 tx_clock

* NEIGHBOURS
* Each neighbour stands for a tx_drv charged to the victim's vs, so it is +-vs behind 50 ohm and
* launches +-vs/2. It switches on the victim's drive switch gates, so it keeps the victim's UI
* grid and notch, and each drive phase sends the bit that its own pattern holds.
Baggressor1 aggressor1_src 0 V = v(xtx.vs)*(v(aggressor1_even)*max(v(xtx.xdrv.xeven.g_aout), v(xtx.xdrv.xeven.g_bout))
+ + v(aggressor1_odd)*max(v(xtx.xdrv.xodd.g_aout), v(xtx.xdrv.xodd.g_bout)))/{vdd}
Raggressor1 aggressor1_src aggressor1_tx 50
Xaggressor1_pad aggressor1_tx vdd_tx_lane 0 io_pad
Baggressor3 aggressor3_src 0 V = v(xtx.vs)*(v(aggressor3_even)*max(v(xtx.xdrv.xeven.g_aout), v(xtx.xdrv.xeven.g_bout))
+ + v(aggressor3_odd)*max(v(xtx.xdrv.xodd.g_aout), v(xtx.xdrv.xodd.g_bout)))/{vdd}
Raggressor3 aggressor3_src aggressor3_tx 50
Xaggressor3_pad aggressor3_tx vdd_tx_lane 0 io_pad

* PACKAGE
Xpkg_data aggressor1_tx txpad aggressor3_tx aggressor1_rx rxpad aggressor3_rx 0 pkg_trace
Xpkg_clock txclkp txclkn spare_tx rxclkp rxclkn spare_rx 0 pkg_trace
Rspare_tx spare_tx 0 50
Rspare_rx spare_rx 0 50
Xpad_aggressor1 aggressor1_rx vdd_rx_others 0 io_pad
Xterm_aggressor1 aggressor1_rx 0 rx_term
Xpad_aggressor3 aggressor3_rx vdd_rx_others 0 io_pad
Xterm_aggressor3 aggressor3_rx 0 rx_term

* RX DIE
Iref_rx vdd_rx_clock iref_rx 50u
Xbias_rx iref_rx vbn_rx vbp_rx vdd_rx_clock 0 bias
Vk16_0 k16_0 0 {vdd*bit(code16, 0)}
Vk16_1 k16_1 0 {vdd*bit(code16, 1)}
Vk16_2 k16_2 0 {vdd*bit(code16, 2)}
Vk16_3 k16_3 0 {vdd*bit(code16, 3)}
Vk16_4 k16_4 0 {vdd*bit(code16, 4)}
Vk8_0 k8_0 0 {vdd*bit(code8, 0)}
Vk8_1 k8_1 0 {vdd*bit(code8, 1)}
Vk8_2 k8_2 0 {vdd*bit(code8, 2)}
Vk8_3 k8_3 0 {vdd*bit(code8, 3)}
Vk8_4 k8_4 0 {vdd*bit(code8, 4)}
Vte0 te0 0 {vdd*bit(trim_even, 0)}
Vte1 te1 0 {vdd*bit(trim_even, 1)}
Vte2 te2 0 {vdd*bit(trim_even, 2)}
Vte3 te3 0 {vdd*bit(trim_even, 3)}
Vte4 te4 0 {vdd*bit(trim_even, 4)}
Vte5 te5 0 {vdd*bit(trim_even, 5)}
Vto0 to0 0 {vdd*bit(trim_odd, 0)}
Vto1 to1 0 {vdd*bit(trim_odd, 1)}
Vto2 to2 0 {vdd*bit(trim_odd, 2)}
Vto3 to3 0 {vdd*bit(trim_odd, 3)}
Vto4 to4 0 {vdd*bit(trim_odd, 4)}
Vto5 to5 0 {vdd*bit(trim_odd, 5)}
Vrstb_rx rstb_rx_src 0 PWL(0 0 1n 0 1.05n {vdd})
Rrstb_rx rstb_rx_src rstb_rx 200

* CLOCK PATH
Xclock rxclkp rxclkn vbn_rx p1 n1 p2 n2 p3 n3 p4 n4 p5 n5 p6 n6 p7 n7 p8 n8
+ p9 n9 p10 n10 p11 n11 p12 n12 p13 n13 p14 n14 p15 n15 p16 n16 vdd_rx_clock 0 clock_front
Xbuf16 p16 n16 k16_0 k16_1 k16_2 k16_3 k16_4 vbn_rx ck16 ckb16 vdd_rx_buffers 0 bit_clkbuf
Xbuf8 p8 n8 k8_0 k8_1 k8_2 k8_3 k8_4 vbn_rx ck8 ckb8 vdd_rx_buffers 0 bit_clkbuf
Xdivider ck8 ckb8 rstb_rx q4 vdd_rx_clock 0 rx_clkdiv

* VICTIM
Xbit rxpad ck16 ckb16 q4 te0 te1 te2 te3 te4 te5 to0 to1 to2 to3 to4 to5 r0 r1 r2 r3 r4 r5 r6 r7 vdd_rx_lane 0 rx_bit

* OTHER BITS
* The other fourteen taps carry bit_clkbuf's input stage with its real load, which sets the spine's
* loading and the tap's bias draw as a whole buffer does. Tap 8 carries the clock pins of its own bit.
Xfront1 p1 n1 vbn_rx vdd_rx_fronts 0 bit_clkbuf_front
Xfront2 p2 n2 vbn_rx vdd_rx_fronts 0 bit_clkbuf_front
Xfront3 p3 n3 vbn_rx vdd_rx_fronts 0 bit_clkbuf_front
Xfront4 p4 n4 vbn_rx vdd_rx_fronts 0 bit_clkbuf_front
Xfront5 p5 n5 vbn_rx vdd_rx_fronts 0 bit_clkbuf_front
Xfront6 p6 n6 vbn_rx vdd_rx_fronts 0 bit_clkbuf_front
Xfront7 p7 n7 vbn_rx vdd_rx_fronts 0 bit_clkbuf_front
Xfront9 p9 n9 vbn_rx vdd_rx_fronts 0 bit_clkbuf_front
Xfront10 p10 n10 vbn_rx vdd_rx_fronts 0 bit_clkbuf_front
Xfront11 p11 n11 vbn_rx vdd_rx_fronts 0 bit_clkbuf_front
Xfront12 p12 n12 vbn_rx vdd_rx_fronts 0 bit_clkbuf_front
Xfront13 p13 n13 vbn_rx vdd_rx_fronts 0 bit_clkbuf_front
Xfront14 p14 n14 vbn_rx vdd_rx_fronts 0 bit_clkbuf_front
Xfront15 p15 n15 vbn_rx vdd_rx_fronts 0 bit_clkbuf_front
Xload8 ck8 ckb8 0 bit_load

* RTL INPUT LOADS
Cr0 r0 0 3f
Cr1 r1 0 3f
Cr2 r2 0 3f
Cr3 r3 0 3f
Cr4 r4 0 3f
Cr5 r5 0 3f
Cr6 r6 0 3f
Cr7 r7 0 3f

.meas tran i_tx_lane avg i(vtx_lane) from={tsettle} to={tstop}
.meas tran i_rx_lane avg i(vrx_lane) from={tsettle} to={tstop}
.meas tran i_tx_clock avg i(vtx_clock) from={tsettle} to={tstop}
.meas tran i_rx_clock avg i(vrx_clock) from={tsettle} to={tstop}
.meas tran i_rx_buffers avg i(vrx_buffers) from={tsettle} to={tstop}

* KLU solves the lane's large matrix about a fifth faster than the default solver. The time step
* follows truncation error (about 9 ps on average), and trtol = 10 against the default 7 takes
* 11 % fewer iterations, with the RX pad within 2.5 mV and ck16 within 0.5 ps.
.option klu trtol=10

* With the retimed tx_clkgen, runs that started from some bits of the sequence found no operating
* point at slow by Newton, gmin or source stepping, and ngspice's own last resort, a transient of
* 10 us at 100 ns steps, failed too. A 3 ns transient at 50 ps steps with the supplies ramped
* found it. The word lines now start low in every run, and this stays as the last resort.
.option optran=1 1 1 50p 3n 1

* With the extracted samplers, one part at typical found no operating point by any of these
* (lane bench at typical, codes trained at Q off and tap 3): the forwarded clock stands still at
* t = 0, so one sampler sits in its evaluation phase with no input, and its latch is bistable. A
* nodeset on both samplers' latch and SR-latch outputs starts Newton on one side of it, and the
* same run then converged at gmin stepping (scratch run of that part on the extracted cells).
* ngspice solves with these nodes held first and then lets them go, so the operating point is
* the circuit's own.
.nodeset v(xbit.xeven.oa)={vdd} v(xbit.xeven.ob)=0 v(xbit.xodd.oa)={vdd} v(xbit.xodd.ob)=0
.nodeset v(xbit.qe)={vdd} v(xbit.qeb)=0 v(xbit.qo)={vdd} v(xbit.qob)=0

.csparam qsel={qsel}
.csparam cd={cd}
.csparam tstop={tstop}

.control
echo "qsel = $&qsel"
echo "cd = $&cd"
set wr_singlescale
set wr_vecnames
* Only what the post-processing and the measures read is kept, which saves about 3 % of the run
* and half its memory.
save v(rxpad) v(txpad) v(aggressor1_tx) v(aggressor3_tx) v(q4) v(vdd_tx_lane) v(r0) v(r1) v(r2) v(r3) v(r4) v(r5) v(r6) v(r7)
+ v(ck16) v(ckb16) v(rxclkp) i(vtx_lane) i(vrx_lane) i(vtx_clock) i(vrx_clock) i(vrx_buffers)
* A 25 ps print step lets the time step grow between edges. Against a 10 ps step the pad
* waveforms move by under 3 mV and the clock edges by about 2 ps.
tran 25p $&tstop
wrdata lane_wave.txt v(rxpad) v(txpad) v(aggressor1_tx) v(aggressor3_tx) v(q4) v(vdd_tx_lane) v(r0) v(r1) v(r2) v(r3) v(r4) v(r5) v(r6) v(r7) v(ck16) v(ckb16) v(rxclkp)
.endc
.end
