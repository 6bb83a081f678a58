resolute-spine lane: PRBS7 through serialiser, flying-capacitor driver, package, samplers and deserialiser
.include cells/top/tx_lane.sp
.include cells/top/tx_clock.sp
.include cells/top/rx_bit.sp
.include cells/top/clock_path.sp
.include cells/top/bit_load.sp
.include tests/cases/lane_words.sp

* CODES AND TIMING
.param code=0
.param trim_even=32 trim_odd=32
* Words launch about 1 ns after c8 rises (2.8 ns typical, 3.1 slow, 2.6 fast after this rstb),
* so tx_ser captures them on the falling edge of c8 with more than 1 ns to spare either side
.param tword=3.81n
.param tbit=3.25n
.param tstop=115n tsettle=28n

.func bit(value, index) {floor(value/2**index) - 2*floor(value/2**(index+1))}

* SUPPLIES
Vtx_lane vdd_tx_lane 0 {vdd}
Vtx_clock vdd_tx_clock 0 {vdd}
Vrx_lane vdd_rx_lane 0 {vdd}
Vrx_clock vdd_rx_clock 0 {vdd}
Vrx_buffers vdd_rx_buffers 0 {vdd}
Vrx_others vdd_rx_others 0 {vdd}

* TX DIE
Iref_tx vdd_tx_clock iref_tx 50u
Xbias_tx iref_tx vbn_tx vbp_tx vdd_tx_clock 0 bias
Vck ck_src 0 PULSE(0 {vdd} 0.2n 37.5p 37.5p 275p 625p)
Vckb ckb_src 0 PULSE({vdd} 0 0.2n 37.5p 37.5p 275p 625p)
Rck ck_src ck 50
Rckb ckb_src ckb 50
Vrstb_tx rstb_tx_src 0 PWL(0 0 1n 0 1.05n {vdd})
Rrstb_tx rstb_tx_src rstb_tx 200
Vqsel qsel 0 0
Ven_tx en_tx 0 {vdd}
Xclkgen ck ckb rstb_tx qsel ci cib cf cfb c4 c4b c8 vdd_tx_clock 0 tx_clkgen
Xtx d0 d1 d2 d3 d4 d5 d6 d7 ci cib c4 c4b c8 en_tx vbn_tx txpad vdd_tx_lane 0 tx_lane
Xtxclock cf cfb en_tx vbn_tx txclkp txclkn vdd_tx_clock 0 tx_clock

* PACKAGE
Xpkg_data aggressor1_pad txpad aggressor3_pad aggressor1_rx rxpad aggressor3_rx 0 pkg_trace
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
Vk0 k0 0 {vdd*bit(code, 0)}
Vk1 k1 0 {vdd*bit(code, 1)}
Vk2 k2 0 {vdd*bit(code, 2)}
Vk3 k3 0 {vdd*bit(code, 3)}
Vk4 k4 0 {vdd*bit(code, 4)}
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

Xclock rxclkp rxclkn vbn_rx k0 k1 k2 k3 k4
+ ck1 ckb1 ck2 ckb2 ck3 ckb3 ck4 ckb4 ck5 ckb5 ck6 ckb6 ck7 ckb7 ck8 ckb8
+ ck9 ckb9 ck10 ckb10 ck11 ckb11 ck12 ckb12 ck13 ckb13 ck14 ckb14 ck15 ckb15 ck16 ckb16
+ vdd_rx_clock vdd_rx_buffers 0 clock_path
Xdivider ck8 ckb8 rstb_rx q4 vdd_rx_clock 0 rx_clkdiv
Xbit rxpad ck16 ckb16 q4 te0 te1 te2 te3 te4 te5 to0 to1 to2 to3 to4 to5 r0 r1 r2 r3 r4 r5 r6 r7 vdd_rx_lane 0 rx_bit

* OTHER BITS
Xload1 ck1 ckb1 0 bit_load
Xload2 ck2 ckb2 0 bit_load
Xload3 ck3 ckb3 0 bit_load
Xload4 ck4 ckb4 0 bit_load
Xload5 ck5 ckb5 0 bit_load
Xload6 ck6 ckb6 0 bit_load
Xload7 ck7 ckb7 0 bit_load
Xload8 ck8 ckb8 0 bit_load
Xload9 ck9 ckb9 0 bit_load
Xload10 ck10 ckb10 0 bit_load
Xload11 ck11 ckb11 0 bit_load
Xload12 ck12 ckb12 0 bit_load
Xload13 ck13 ckb13 0 bit_load
Xload14 ck14 ckb14 0 bit_load
Xload15 ck15 ckb15 0 bit_load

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

.control
set wr_singlescale
set wr_vecnames
tran 10p 115n
wrdata lane_wave.txt v(rxpad) v(q4) v(vdd_tx_lane) v(r0) v(r1) v(r2) v(r3) v(r4) v(r5) v(r6) v(r7) v(ck16) v(rxclkp) v(rxclkn)
.endc
.end
