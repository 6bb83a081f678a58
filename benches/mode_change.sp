mode_change: forwarded clock across changes of qsel and cd, from tx_clkgen to rx_clkdiv at tap 8
.include cells/top/tx_clock.sp
.include cells/top/clock_front.sp
.include cells/top/bit_clkbuf_front.sp
.include cells/top/bit_clock_pins.sp

.param code=16

* CHANGES
* The clock starts at Q and steps to I, which the retiming can only take by skipping a cycle. It
* then steps from I and tap 0 to Q and tap 3, qsel and both cd bits at once, which parks the lanes
* longest (a cycle, a quarter cycle and three taps). A step back parks them for less and would
* lengthen the run. Each change falls halfway between two edges of ck, at a different phase of Q.
.param tfirst=6.3125n
.param tsecond=11n

.func bit(value, index) {floor(value/2**index) - 2*floor(value/2**(index+1))}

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
Xclkgen ck ckb rstb qsel cd0 cd1 ci cib cf cfb c4 c4b c8 vdd_tx 0 tx_clkgen

* SIDEBAND SELECTS
Vqsel qsel_src 0 PWL(0 {vdd} {tfirst} {vdd} {tfirst+50p} 0 {tsecond} 0 {tsecond+50p} {vdd})
Rqsel qsel_src qsel 300
Vcd0 cd0_src 0 PWL(0 0 {tsecond} 0 {tsecond+50p} {vdd})
Rcd0 cd0_src cd0 300
Vcd1 cd1_src 0 PWL(0 0 {tsecond} 0 {tsecond+50p} {vdd})
Rcd1 cd1_src cd1 300

* TX CLOCK LOADS
* tx_lane's clock pins and the RTL clock root, as in the tx_clocks bench
Cci ci 0 68f
Ccib cib 0 76f
Cc4 c4 0 10f
Cc4b c4b 0 8f
Cc8 c8 0 59f

* CLOCK LANES
* They leave idle at 2 ns with their flying caps charged, as in the spine bench.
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
Xfront rxclkp rxclkn vbn_rx p1 n1 p2 n2 p3 n3 p4 n4 p5 n5 p6 n6 p7 n7 p8 n8
+ p9 n9 p10 n10 p11 n11 p12 n12 p13 n13 p14 n14 p15 n15 p16 n16 vdd_clock 0 clock_front

* TAP 8
Vk0 k0 0 {vdd*bit(code, 0)}
Vk1 k1 0 {vdd*bit(code, 1)}
Vk2 k2 0 {vdd*bit(code, 2)}
Vk3 k3 0 {vdd*bit(code, 3)}
Vk4 k4 0 {vdd*bit(code, 4)}
Xbuf8 p8 n8 k0 k1 k2 k3 k4 vbn_rx ck8 ckb8 vdd_clock 0 bit_clkbuf
Xbit8 pad8 ck8 ckb8 vdd_bits 0 0 0 0 vdd_bits vdd_bits 0 0 0 0 vdd_bits vdd_bits 0 bit_clock_pins
Vrstb_rx rstb_rx_src 0 PWL(0 0 1n 0 1.05n {vdd})
Rrstb_rx rstb_rx_src rstb_rx 200
Xdivider ck8 ckb8 rstb_rx q4 vdd_clock 0 rx_clkdiv
XCq4 q4 0 cap_cmim w=10u l=10u $ about 150 fF, the word clock route and its rx_deser inputs

* OTHER TAPS
Xfront1 p1 n1 vbn_rx vdd_clock 0 bit_clkbuf_front
Xfront2 p2 n2 vbn_rx vdd_clock 0 bit_clkbuf_front
Xfront3 p3 n3 vbn_rx vdd_clock 0 bit_clkbuf_front
Xfront4 p4 n4 vbn_rx vdd_clock 0 bit_clkbuf_front
Xfront5 p5 n5 vbn_rx vdd_clock 0 bit_clkbuf_front
Xfront6 p6 n6 vbn_rx vdd_clock 0 bit_clkbuf_front
Xfront7 p7 n7 vbn_rx vdd_clock 0 bit_clkbuf_front
Xfront9 p9 n9 vbn_rx vdd_clock 0 bit_clkbuf_front
Xfront10 p10 n10 vbn_rx vdd_clock 0 bit_clkbuf_front
Xfront11 p11 n11 vbn_rx vdd_clock 0 bit_clkbuf_front
Xfront12 p12 n12 vbn_rx vdd_clock 0 bit_clkbuf_front
Xfront13 p13 n13 vbn_rx vdd_clock 0 bit_clkbuf_front
Xfront14 p14 n14 vbn_rx vdd_clock 0 bit_clkbuf_front
Xfront15 p15 n15 vbn_rx vdd_clock 0 bit_clkbuf_front
Xfront16 p16 n16 vbn_rx vdd_clock 0 bit_clkbuf_front

* Trapezoidal integration takes 14 to 30 % less CPU time than gear here. It moves the shortest
* phase by up to 3.1 ps and the parks by up to 4.1 ps, and qsel and cd0 ring by about 1 mV for
* 80 ps after their ramps, far from any trip point.
.option klu

.control
set num_threads=1
save v(vdd_clock) v(qsel) v(cd0) v(rxclkp) v(rxclkn) v(ck8) v(ckb8) v(q4) v(xbuf8.xm) v(xbuf8.vm)
* Tap 8 resumes from the second park at about 17.4 ns at slow, so the run ends two of its cycles
* later, after the short phases that follow a park.
tran 10p 20n 0 40p
meas tran vdd_rx find v(vdd_clock) at=1n
let vhalf = 0.5*vdd_rx

* CHANGE TIMES
meas tran tfirst when v(qsel)=$&vhalf fall=1
meas tran tsecond when v(qsel)=$&vhalf rise=1
let points = length(time)
let tend = time[points - 1]
let change = vector(3)
let change[0] = tfirst
let change[1] = tsecond
let change[2] = tend

* CROSSINGS
* Every crossing after the first change, mid-supply on ck8, ckb8 and q4 and at zero differential
* on the pad, interpolated between saved points as meas does. A change takes about 3 ns to reach
* tap 8, so the phase under way at the first change is normal and is left out.
let wave_pad = v(rxclkp) - v(rxclkn)
let wave_ck8 = v(ck8) - vhalf
let wave_ckb8 = v(ckb8) - vhalf
let wave_q4 = v(q4) - vhalf
let slots = 1000
foreach signal pad ck8 ckb8 q4
  let wave = wave_$signal
  let above = wave gt 0
  let cross = 0*vector(slots)
  let rising = 0*vector(slots)
  let count = 0
  let i = 1
  while i lt points
    if time[i] ge tfirst
      if above[i] ne above[i-1]
        if count lt slots
          let cross[count] = time[i-1] + (time[i] - time[i-1])*wave[i-1]/(wave[i-1] - wave[i])
          let rising[count] = above[i]
        end
        let count = count + 1
      end
    end
    let i = i + 1
  end
  let cross_$signal = cross
  let rising_$signal = rising
  let count_$signal = count
end

* PARKS
* Each change parks the clock lanes, and the park is the longest gap between pad crossings that
* starts after the change.
let park = 0*vector(2)
let park_start = 0*vector(2)
let park_end = 0*vector(2)
let k = 0
while k lt 2
  let j = 0
  while j lt count_pad - 1
    if cross_pad[j] ge change[k]
      if cross_pad[j] lt change[k+1]
        if cross_pad[j+1] - cross_pad[j] gt park[k]
          let park[k] = cross_pad[j+1] - cross_pad[j]
          let park_start[k] = cross_pad[j]
          let park_end[k] = cross_pad[j+1]
        end
      end
    end
    let j = j + 1
  end
  let k = k + 1
end

* What tap 8 does from the end of one park to the end of the next is put down to the first.
let window = vector(3)
let window[0] = park_end[0]
let window[1] = park_end[1]
let window[2] = tend

* SHORTEST PHASE AT TAP 8
let phase_min = 1
let window_min = 0*vector(2) + 1
foreach signal ck8 ckb8
  let cross = cross_$signal
  let j = 0
  while j lt count_$signal - 1
    let phase = cross[j+1] - cross[j]
    let phase_min = phase_min + (phase lt phase_min)*(phase - phase_min)
    let k = 0
    while k lt 2
      if cross[j] ge window[k]
        if cross[j] lt window[k+1]
          let window_min[k] = window_min[k] + (phase lt window_min[k])*(phase - window_min[k])
        end
      end
      let k = k + 1
    end
    let j = j + 1
  end
end

* A clock that stopped would leave only the phases it made, so the figure reads zero unless ck
* and ckb both still cross in the last 1.25 ns, and unless every crossing found a slot.
let running = (count_ck8 gt 0)*(count_ckb8 gt 0)
if running
  let running = (cross_ck8[count_ck8 - 1] gt tend - 1.25n)*(cross_ckb8[count_ckb8 - 1] gt tend - 1.25n)
end
let overflow = (count_pad gt slots) + (count_ck8 gt slots) + (count_ckb8 gt slots) + (count_q4 gt slots)
let ck_phase_min_ps = 1e12*phase_min*running*(overflow eq 0)

* WORD CLOCK ORDER
* The divider steps on the falling edge of ck, so two falls of ck8 lie between one q4 edge and
* the next. Three falls after the last q4 edge mean that an edge never came.
let falls = 0*vector(slots) - 1
let fall_count = 0
let j = 0
while j lt count_ck8
  if rising_ck8[j] eq 0
    let falls[fall_count] = cross_ck8[j]
    let fall_count = fall_count + 1
  end
  let j = j + 1
end
let q4_order_errors = 0
let j = 1
while j lt count_q4
  let between = (falls gt cross_q4[j-1])*(falls le cross_q4[j])
  let q4_order_errors = q4_order_errors + (length(between)*mean(between) ne 2)
  let j = j + 1
end
let last_q4 = tfirst
if count_q4 gt 0
  let last_q4 = cross_q4[count_q4 - 1]
end
let q4_order_errors = q4_order_errors + (length(falls)*mean(falls gt last_q4) ge 3)

* FIRST CYCLE AFTER EACH PARK
* The first whole cycle of ck8 that starts with a rise after the park has ended at the pad
let first_duty = 0*vector(2)
let k = 0
while k lt 2
  let after = 0
  while after lt count_ck8
    if cross_ck8[after] gt park_end[k]
      if rising_ck8[after]
        break
      end
    end
    let after = after + 1
  end
  if after + 2 lt count_ck8
    let first_duty[k] = (cross_ck8[after+1] - cross_ck8[after])/(cross_ck8[after+2] - cross_ck8[after])
  end
  let k = k + 1
end

* COUPLED NODE OF CK AT TAP 8
* xm sits on the replica's trip point vm plus the coupled swing, and drifts back towards vm
* through its 10 kohm while the clock is parked. Each level is read at a pad crossing, before
* that edge reaches the buffer: settled at the start of the first park, drifted at each park's end.
let at = park_start[0]
meas tran xm_settled find v(xbuf8.xm) at=$&at
meas tran vm_settled find v(xbuf8.vm) at=$&at
let coupled_settled_mv = 1000*abs(xm_settled - vm_settled)
let coupled = 0*vector(2)
foreach k 0 1
  let at = park_end[$k]
  meas tran xm_park$k find v(xbuf8.xm) at=$&at
  meas tran vm_park$k find v(xbuf8.vm) at=$&at
  let coupled[$k] = abs(xm_park$k - vm_park$k)
end

* RESULTS
let pad_park_i_ps = 1e12*park[0]
let pad_park_q3_ps = 1e12*park[1]
let first_duty_i_pct = 100*first_duty[0]
let first_duty_q3_pct = 100*first_duty[1]
let phase_min_i_ps = 1e12*window_min[0]
let phase_min_q3_ps = 1e12*window_min[1]
let coupled_park_i_mv = 1000*coupled[0]
let coupled_park_q3_mv = 1000*coupled[1]
echo "ck_phase_min_ps = $&ck_phase_min_ps"
echo "q4_order_errors = $&q4_order_errors"
echo "phase_min_i_ps = $&phase_min_i_ps"
echo "phase_min_q3_ps = $&phase_min_q3_ps"
echo "pad_park_i_ps = $&pad_park_i_ps"
echo "pad_park_q3_ps = $&pad_park_q3_ps"
echo "first_duty_i_pct = $&first_duty_i_pct"
echo "first_duty_q3_pct = $&first_duty_q3_pct"
echo "coupled_settled_mv = $&coupled_settled_mv"
echo "coupled_park_i_mv = $&coupled_park_i_mv"
echo "coupled_park_q3_mv = $&coupled_park_q3_mv"
.endc
.end
