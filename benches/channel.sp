Channel testbench: pkg_trace alone and with io_pad and rx_term, ac and single-UI pulse

Vdd vdd 0 {vdd}

* BARE TRACE BETWEEN 50 OHM PORTS
Vbare srcb 0 dc 0 ac 1
Rbare srcb a2b 50
Rbare1 a1b 0 50
Rbare3 a3b 0 50
Xbare a1b a2b a3b b1b b2b b3b 0 pkg_trace
Rbare4 b1b 0 50
Rbare5 b2b 0 50
Rbare6 b3b 0 50

* PADDED LINK
* A lone 1 between 0s, 625 ps wide at 50 % with 30 ps 10-90 % edges
Vlink src 0 dc -0.1 ac 1 pulse(-0.1 0.1 200p 37.5p 37.5p 587.5p 100n)
Rlink src a2 50
Xpadtx a2 vdd 0 io_pad
Rlink1 a1 0 50
Rlink3 a3 0 50
Xlink a1 a2 a3 b1 b2 b3 0 pkg_trace
Rlink4 b1 0 50
Rlink6 b3 0 50
Xpadrx b2 vdd 0 io_pad
Xterm b2 0 rx_term

* PAD AND TERMINATION ALONE
Vpadac padac 0 dc 0 ac 1
Xpadac padac vdd 0 io_pad
Vpadlow padlow 0 dc -0.12
Xpadlow padlow vdd 0 io_pad
Vterm term 0 dc 0.1
Xtermdc term 0 rx_term

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* DC LEAKAGE AND TERMINATION
op
let esd_leak_pa = abs(i(vpadlow))*1e12
let term_ohm = 0.1/abs(i(vterm))
echo "esd_leak_pa = $&esd_leak_pa"
echo "term_ohm = $&term_ohm"

* SMALL SIGNAL
* The 5 MHz grid to 20 GHz is kept fine and wide because the plot script
* inverts it against the pulse below.
ac lin 4000 5meg 20g
let s21 = 2*v(b2b)
let s21_pads = 2*v(b2)/v(src)
let next = 2*v(a1b)
let fext = 2*v(b1b)
let group_ps = -deriv(cph(s21))/(2*pi)*1e12
let cpad_ff = -imag(i(vpadac))/(2*pi*frequency)*1e15
meas ac loss_db_0g8 find vdb(s21) at=0.8g
meas ac loss_db_0g8_pads find vdb(s21_pads) at=0.8g
meas ac delay_ps find group_ps at=0.8g
meas ac next_db_0g8 find vdb(next) at=0.8g
meas ac fext_db_0g8 find vdb(fext) at=0.8g
meas ac pad_cap_ff find cpad_ff at=0.8g
let s21_re = real(s21)
let s21_im = imag(s21)
let pads_re = real(s21_pads)
let pads_im = imag(s21_pads)
wrdata channel_ac.txt s21_re s21_im pads_re pads_im

* SINGLE-UI PULSE
tran 1p 4n 0 1p
let rx_mv = v(b2)*1000
let src_mv = v(src)*1000
let fext_mv = v(b1)*1000
meas tran pulse_peak_mv max rx_mv
meas tran peak_time_s max_at rx_mv
meas tran fext_pulse_mv min fext_mv
* from the 50 % point of the source edge at 218.75 ps
let pulse_peak_ps = (peak_time_s - 218.75e-12)*1e12
echo "pulse_peak_ps = $&pulse_peak_ps"
wrdata channel_pulse.txt src_mv rx_mv
.endc

.end
