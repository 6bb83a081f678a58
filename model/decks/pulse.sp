pulse: isolated bits of the transistor driver at the victim's sampler input, and each neighbour's coupling
.include stimulus.sp

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Iref vdd iref 50u
Xbias iref vbn vbp vdd 0 bias

.param unit=625p

* CLOCK AT HALF THE DATA RATE
* Slot k starts at the 50 % crossing tslot + k*unit; even slots on the rising edge of ck.
Vck ck_src 0 PULSE(0 {vdd} {tslot-18.75p} 37.5p 37.5p {unit-37.5p} {2*unit})
Vckb ckb_src 0 PULSE({vdd} 0 {tslot-18.75p} 37.5p 37.5p {unit-37.5p} {2*unit})
Rck ck_src ck 50
Rckb ckb_src ckb 50

* DATA
Rde de_src de 50
Rdo do_src do 50
Cde de 0 4f $ 40 um from serialiser to driver
Cdo do 0 4f

* VICTIM DRIVER
* The driver leaves idle at tden, before the first clock edge, with its regulator up throughout.
Vden den_src 0 PWL(0 0 {tden} 0 {tden+50p} {vdd})
Rden den_src den 200
Xvreg vbn vdd vs vdd 0 tx_vreg
Xdrv de do ck ckb den vs txpad vdd 0 tx_drv
Cvs vs 0 10f $ regulator output strap
Xpad_tx txpad vdd 0 io_pad

* NEIGHBOUR SOURCES
* Each stands for a driver charged to vs behind 50 ohm. They are quiet in the transient, and the
* ac runs take their coupling into the victim one at a time; the model scales it to +-vs.
Vaggressor1 aggressor1_src 0 dc 0 ac 1
Vaggressor3 aggressor3_src 0 dc 0 ac 0
Raggressor1 aggressor1_src aggressor1_pad 50
Raggressor3 aggressor3_src aggressor3_pad 50
Xpad_aggressor1_tx aggressor1_pad vdd 0 io_pad
Xpad_aggressor3_tx aggressor3_pad vdd 0 io_pad

* PACKAGE
Xpkg aggressor1_pad txpad aggressor3_pad aggressor1_rx rxpad aggressor3_rx 0 pkg_trace
Xpad_aggressor1_rx aggressor1_rx vdd 0 io_pad
Xterm_aggressor1 aggressor1_rx 0 rx_term
Xpad_aggressor3_rx aggressor3_rx vdd 0 io_pad
Xterm_aggressor3 aggressor3_rx 0 rx_term

* RECEIVER INPUT
* Both samplers rest in reset (ck low), where the input pair conducts and loads the pad as it
* does outside the short decision window.
Xpad_rx rxpad vdd 0 io_pad
Xterm rxpad 0 rx_term
Cpad rxpad 0 5f $ 50 um from pad to the two samplers
Xeven rxpad 0 0 0 0 0 0 0 vdd qe qeb vdd 0 rx_sampler
Xodd rxpad 0 0 0 0 0 0 0 vdd qo qob vdd 0 rx_sampler
Cqe qe 0 3f
Cqo qo 0 3f

* A 20 ps step limit, near the lane's 25 ps: against 10 ps it shifts the pulses by about 2 ps
* (up to 5 mV on their edges) at five sixths of the CPU time.
.tran 20p {tstop}
.option klu
.control
set wr_singlescale
set wr_vecnames
run
wrdata pulse_wave.txt v(rxpad) v(txpad) v(vs)

* COUPLING FROM EACH NEIGHBOUR
* The grid starts at its step so that an inverse transform recovers the time response.
ac lin 2000 20meg 40g
let coupling_re = real(v(rxpad))
let coupling_im = imag(v(rxpad))
let launch_re = real(v(aggressor1_pad))
let launch_im = imag(v(aggressor1_pad))
wrdata coupling_first.txt coupling_re coupling_im launch_re launch_im
alter @vaggressor1[acmag] = 0
alter @vaggressor3[acmag] = 1
ac lin 2000 20meg 40g
let coupling_re = real(v(rxpad))
let coupling_im = imag(v(rxpad))
let launch_re = real(v(aggressor3_pad))
let launch_im = imag(v(aggressor3_pad))
wrdata coupling_third.txt coupling_re coupling_im launch_re launch_im
.endc
.end
