rx_deser load window against the rx_clkdiv word clock at the extreme bit clock offsets

.param skew=-100p
.param period=1250p edge=37.5p start=1n amp=0.2

Vdd vdd 0 {vdd}

* TAP-8 CLOCK INTO RX_CLKDIV
Vtap tap_ck_src 0 PULSE(0 {vdd} {start-edge/2} {edge} {edge} {period/2-edge} {period})
Vtapb tap_ckb_src 0 PULSE(0 {vdd} {start+period/2-edge/2} {edge} {edge} {period/2-edge} {period})
Rtap tap_ck_src tap_ck 50
Rtapb tap_ckb_src tap_ckb 50

* BIT CLOCK, OFFSET BY SKEW
Vbit bit_ck_src 0 PULSE(0 {vdd} {start+skew-edge/2} {edge} {edge} {period/2-edge} {period})
Vbitb bit_ckb_src 0 PULSE(0 {vdd} {start+skew+period/2-edge/2} {edge} {edge} {period/2-edge} {period})
Rbit bit_ck_src bit_ck 50
Rbitb bit_ckb_src bit_ckb 50

* RESET, RELEASED BETWEEN DIVIDER EDGES
Vrst rstb 0 PWL(0 0 3.3n 0 3.35n {vdd})

* RECEIVED DATA
* PRBS7 from the all-ones seed at the pad, +-100 mV after the termination, each bit centred on
* the sampling edge that takes it (even bits on the bit clock, odd bits on its complement).
Vdata data_src 0 PWL(
+ 0n {amp} 4.375n {amp} 4.435n {-amp} 8.125n {-amp} 8.185n {amp} 8.75n {amp}
+ 8.81n {-amp} 11.875n {-amp} 11.935n {amp} 13.125n {amp} 13.185n {-amp} 15.625n {-amp}
+ 15.685n {amp} 16.25n {amp} 16.31n {-amp} 16.875n {-amp} 16.935n {amp} 17.5n {amp}
+ 17.56n {-amp} 19.375n {-amp} 19.435n {amp} 21.875n {amp} 21.935n {-amp} 23.125n {-amp}
+ 23.185n {amp} 23.75n {amp} 23.81n {-amp} 25.625n {-amp} 25.685n {amp} 26.25n {amp}
+ 26.31n {-amp} 26.875n {-amp} 26.935n {amp} 28.125n {amp} 28.185n {-amp} 29.375n {-amp}
+ 29.435n {amp} 31.25n {amp} 31.31n {-amp} 31.875n {-amp} 31.935n {amp} 32.5n {amp}
+ 32.56n {-amp} 33.125n {-amp} 33.185n {amp} 33.75n {amp} 33.81n {-amp} 35n {-amp}
+ 35.06n {amp} 38.125n {amp} 38.185n {-amp} 38.75n {-amp} 38.81n {amp} 39.375n {amp}
+ 39.435n {-amp} 41.875n {-amp} 41.935n {amp} 43.75n {amp} 43.81n {-amp} 45.625n {-amp}
+ 45.685n {amp} 46.25n {amp} 46.31n {-amp} 47.5n {-amp} 47.56n {amp} 48.125n {amp}
+ 48.185n {-amp} 49.375n {-amp} 49.435n {amp} 50.625n {amp} 50.685n {-amp} 51.25n {-amp}
+ 51.31n {amp} 52.5n {amp} 52.56n {-amp} 53.125n {-amp} 53.185n {amp} 53.75n {amp}
+ 53.81n {-amp} 54.375n {-amp} 54.435n {amp} 55.625n {amp} 55.685n {-amp} 56.25n {-amp}
+ 56.31n {amp} 58.75n {amp} 58.81n {-amp} 59.375n {-amp} 59.435n {amp} 60.625n {amp}
+ 60.685n {-amp} 62.5n {-amp} 62.56n {amp} 63.75n {amp} 63.81n {-amp} 64.375n {-amp}
+ 64.435n {amp} 65n {amp} 65.06n {-amp} 66.25n {-amp} 66.31n {amp} 66.875n {amp}
+ 66.935n {-amp} 67.5n {-amp} 67.56n {amp} 69.375n {amp} 69.435n {-amp} 70n {-amp}
+ 70.06n {amp} 71.875n {amp} 71.935n {-amp} 73.125n {-amp} 73.185n {amp} 74.375n {amp}
+ 74.435n {-amp} 75.625n {-amp} 75.685n {amp} 76.25n {amp} 76.31n {-amp} 76.875n {-amp}
+ 76.935n {amp} 77.5n {amp} 77.56n {-amp} 78.125n {-amp} 78.185n {amp} 78.75n {amp}
+ 78.81n {-amp} 79.375n {-amp} 79.435n {amp}
+ ) td={start+skew-period/4-30p}
Rdata data_src pad 50
Xterm pad 0 rx_term
Xeven pad 0 bit_ck 0 0 0 0 0 vdd qe even_qb vdd 0 rx_sampler
Xodd pad 0 bit_ckb 0 0 0 0 0 vdd qo odd_qb vdd 0 rx_sampler

* DEVICES UNDER TEST
Xdivider tap_ck tap_ckb rstb q4 vdd 0 rx_clkdiv
Xdeser qe qo bit_ck bit_ckb q4 r0 r1 r2 r3 r4 r5 r6 r7 vdd 0 rx_deser

* LOADS
* q4 also reaches fifteen other rx_deser inputs (about 3 fF each), 1 mm of route and the
* RTL clock root.
Cq4 q4 0 150f
Cr0 r0 0 5f
Cr1 r1 0 5f
Cr2 r2 0 5f
Cr3 r3 0 5f
Cr4 r4 0 5f
Cr5 r5 0 5f
Cr6 r6 0 5f
Cr7 r7 0 5f

.control
compose sent values 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1
+ 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0
+ 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1
+ 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1
let errors = 0

* CODE 0 AT TAP 1 (BIT CLOCK 100 PS EARLY), CODE 31 AT TAP 16 (130 PS LATE)
foreach code 0 31
  if $code = 0
    alterparam skew=-100p
  else
    alterparam skew=130p
  end
  reset
  tran 10p 82n

  meas tran supply find v(vdd) at=1n
  let half = supply/2
  let period = 1.25e-9

  * SLACK AT THE WORD REGISTER
  let setup = 1
  let hold = 1
  let received = vector(104)
  let word = 0
  repeat 13
    let edge = word + 2
    meas tran tload when v(xdeser.load)=$&half rise=$&edge
    let before = tload - period
    let after = tload + period
    * Each window holds one shift edge, so a register output changed in it exactly when its
    * level differs at the two ends. Only then is the crossing measured.
    foreach node even1 even2 even3 even4 odd1 odd2 odd3 odd4
      meas tran first find v(xdeser.$node) at=$&before
      meas tran middle find v(xdeser.$node) at=$&tload
      meas tran last find v(xdeser.$node) at=$&after
      let moved = abs(middle - first)
      if moved > half
        meas tran change when v(xdeser.$node)=$&half cross=last from=$&before to=$&tload
        if tload - change < setup
          let setup = tload - change
        end
      end
      let moved = abs(last - middle)
      if moved > half
        meas tran change when v(xdeser.$node)=$&half cross=1 from=$&tload to=$&after
        if change - tload < hold
          let hold = change - tload
        end
      end
    end

    * WORD AFTER THE LOAD
    let sample = tload + 0.8e-9
    let bit = 0
    foreach out r0 r1 r2 r3 r4 r5 r6 r7
      meas tran level find v($out) at=$&sample
      let received[8*word+bit] = 0
      if level > half
        let received[8*word+bit] = 1
      end
      let bit = bit + 1
    end
    let word = word + 1
  end

  * WORDS WRONG AT THE BEST ROTATION
  let best = 13
  let offset = 0
  repeat 25
    let wrong = 0
    let word = 0
    repeat 13
      let bad = 0
      let bit = 0
      repeat 8
        let index = 8*word + bit
        if received[index] ne sent[offset+index]
          let bad = 1
        end
        let bit = bit + 1
      end
      let wrong = wrong + bad
      let word = word + 1
    end
    if wrong < best
      let best = wrong
    end
    let offset = offset + 1
  end
  let errors = errors + best

  let setup_ps = setup*1e12
  let hold_ps = hold*1e12
  echo "setup{$code}_ps = $&setup_ps"
  echo "hold{$code}_ps = $&hold_ps"
end

echo "errors = $&errors"
.endc
.end
