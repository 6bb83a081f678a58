.subckt bit_clkbuf_stage inp inn outp outn pb vdd vss
XMt tail pb vdd vdd sg13_lv_pmos w=32u l=0.5u ng=4 $ 400 uA, four times the local diode, in 8 um fingers (one extracted device each)
XMa outn inp tail vdd sg13_lv_pmos w=8u l=0.13u ng=2 $ about 12 fF of gate, steers the tail on 0.3 V
XMb outp inn tail vdd sg13_lv_pmos w=8u l=0.13u ng=2 $ about 12 fF of gate, steers the tail on 0.3 V
XRp outp vss vss rppd w=1u l=3.6u b=0 $ 1 kohm, 0.4 V swing at 400 uA
XRn outn vss vss rppd w=1u l=3.6u b=0 $ 1 kohm, 0.4 V swing at 400 uA
.ends bit_clkbuf_stage

.subckt bit_clkbuf_last inp inn outp outn pb vdd vss
XMt tail pb vdd vdd sg13_lv_pmos w=64u l=0.5u ng=8 $ 800 uA, twice the input stage, same 8 um fingers
XMa outn inp tail vdd sg13_lv_pmos w=12u l=0.13u ng=2 $ 1.5 times the input pair, steers on the drawn cp load
XMb outp inn tail vdd sg13_lv_pmos w=12u l=0.13u ng=2 $ 1.5 times the input pair, steers on the drawn cp load
XRp outp vss vss rppd w=1u l=3.6u b=0 $ 1 kohm, same R*C per segment as stage A
XRn outn vss vss rppd w=1u l=3.6u b=0 $ 1 kohm, same R*C per segment as stage A
.ends bit_clkbuf_last

.subckt bit_clkbuf_inv a y vdd vss wn=0.5u wp=1u
XMp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u $ twice the NMOS, trip point near vdd/2
XMn y a vss vss sg13_lv_nmos w={wn} l=0.13u $ minimum length for speed
.ends bit_clkbuf_inv

.subckt bit_clkbuf_nand a b y vdd vss
XMpa y a vdd vdd sg13_lv_pmos w=1u l=0.13u $ static decode, size uncritical
XMpb y b vdd vdd sg13_lv_pmos w=1u l=0.13u $ static decode, size uncritical
XMna y a mid vss sg13_lv_nmos w=1u l=0.13u $ stacked pair, doubled width
XMnb mid b vss vss sg13_lv_nmos w=1u l=0.13u $ stacked pair, doubled width
.ends bit_clkbuf_nand

.subckt bit_clkbuf_nor a b y vdd vss
XMpa mid a vdd vdd sg13_lv_pmos w=2u l=0.13u $ stacked pair, doubled width
XMpb y b mid vdd sg13_lv_pmos w=2u l=0.13u $ stacked pair, doubled width
XMna y a vss vss sg13_lv_nmos w=0.5u l=0.13u $ static decode, size uncritical
XMnb y b vss vss sg13_lv_nmos w=0.5u l=0.13u $ static decode, size uncritical
.ends bit_clkbuf_nor

.subckt bit_clkbuf ip an k0 k1 k2 k3 k4 vbn ck ckb vdd vss

* BIAS
XMbn pb vbn vss vss sg13_lv_nmos w=8u l=1u $ 100 uA, twice the reference, one finger beside the loads
XMbp pb pb vdd vdd sg13_lv_pmos w=8u l=0.5u $ local diode, one finger of the tails
XCpb pb vdd cap_cmim w=8u l=8u $ about 100 fF, holds the tail gates against kickback

* CODE DECODE
* k2..k0 switch binary loads in stage A. k4 and k3 become a three-step thermometer code
* (t1 = k3 or k4, t2 = k4, t3 = k3 and k4) so that no major carry swaps more than one segment.
Xi0 k0 k0b vdd vss bit_clkbuf_inv
Xd0 k0b s0 vdd vss bit_clkbuf_inv wn=1u wp=2u $ load gate driver, carries common-mode current only
Xi1 k1 k1b vdd vss bit_clkbuf_inv
Xd1 k1b s1 vdd vss bit_clkbuf_inv wn=1u wp=2u
Xi2 k2 k2b vdd vss bit_clkbuf_inv
Xd2 k2b s2 vdd vss bit_clkbuf_inv wn=1u wp=2u
Xo1 k3 k4 t1b vdd vss bit_clkbuf_nor
Xd3 t1b t1 vdd vss bit_clkbuf_inv wn=1u wp=2u
Xi4 k4 k4b vdd vss bit_clkbuf_inv
Xd4 k4b t2 vdd vss bit_clkbuf_inv wn=1u wp=2u
Xa3 k3 k4 t3b vdd vss bit_clkbuf_nand
Xd5 t3b t3 vdd vss bit_clkbuf_inv wn=1u wp=2u

* INPUT STAGE
Xin ip an ap am pb vdd vss bit_clkbuf_stage

* DESKEW STAGE A
* The loads are NMOS gate capacitors with source and drain on the signal node, switched by
* their gate. Oxide capacitance moves about 4 % over process against 10 % for cap_cmim, which
* keeps the range at fast and the steps at slow inside their limits. The p and m loads share
* one gate driver, whose node is an AC ground for the differential signal. They are drawn at
* l=2u because the off-state junction and overlap capacitance, which sets the fixed delay at
* code 0, is half of what the same gate area costs at l=1u.
* Stage A's loads sit on the input stage's own outputs, so the buffer has two CML stages after
* the spine instead of three. Switching them in moves the input capacitance seen by the spine
* by about 1.5 fF a line at 0.8 GHz (13.9 fF at code 0, 12.4 fF at code 31, typical).
* The LSB is drawn 9 % narrower than half the 2 LSB load. The step out of code 0 sees the
* lightest load and is the largest of the sweep, close to 10 ps with slow devices at -20 C.
XMa0p ap s0 ap vss sg13_lv_nmos w=0.24u l=2u $ 1 LSB
XMa0m am s0 am vss sg13_lv_nmos w=0.24u l=2u $ 1 LSB
XMa1p ap s1 ap vss sg13_lv_nmos w=0.53u l=2u $ 2 LSB
XMa1m am s1 am vss sg13_lv_nmos w=0.53u l=2u $ 2 LSB
XMa2p ap s2 ap vss sg13_lv_nmos w=1.06u l=2u $ 4 LSB
XMa2m am s2 am vss sg13_lv_nmos w=1.06u l=2u $ 4 LSB
XMa3p ap t1 ap vss sg13_lv_nmos w=2.13u l=2u ng=2 $ thermometer segment 1
XMa3m am t1 am vss sg13_lv_nmos w=2.13u l=2u ng=2 $ thermometer segment 1
XMa4p ap t3 ap vss sg13_lv_nmos w=1.54u l=2u ng=2 $ segment 3, stage A part
XMa4m am t3 am vss sg13_lv_nmos w=1.54u l=2u ng=2 $ segment 3, stage A part

* DESKEW STAGE B
* Stage B runs at twice the input stage's current on the same load resistors. Its pair does not
* steer fully on stage A's swing, so cp and cm swing about 0.45 V instead of 0.33 V, which
* brings the coupled inverters through their trip point sooner.
* Only segment 2 sits on cp and cm in full. Load on cp slows the edge into the coupled
* inverters, whose delay grows with that edge far more with slow devices at -20 C than at the
* locked corners. With segments 2 and 3 both here the carry into code 24 read 15.1 ps at slow
* and -20 C against 4.7 ps at fast. Segment 3 is therefore split, about three quarters of its
* worth on ap and am and the rest on cp and cm, which keeps stage A lighter at the top codes.
Xsb ap am cp cm pb vdd vss bit_clkbuf_last
XMb1p cp t2 cp vss sg13_lv_nmos w=2.34u l=2u ng=2 $ thermometer segment 2
XMb1m cm t2 cm vss sg13_lv_nmos w=2.34u l=2u ng=2 $ thermometer segment 2
XMb2p cp t3 cp vss sg13_lv_nmos w=0.64u l=2u $ segment 3, stage B part
XMb2m cm t3 cm vss sg13_lv_nmos w=0.64u l=2u $ segment 3, stage B part

* CMOS CONVERSION
* The ground-referenced swing is AC coupled onto inverters biased at their trip point by a
* replica, so the duty cycle does not depend on the CML common mode. Each coupled inverter
* drives its clock output directly (cm to ck, cp to ckb), because every further inverter
* costs about 50 ps in this kit.
XCcp cp xp cap_cmim w=13u l=13u $ about 250 fF, four times the inverter input and its wiring
XCcm cm xm cap_cmim w=13u l=13u $ about 250 fF, four times the inverter input and its wiring
* The replica PMOS is narrower than in the signal inverters. That bias offset makes up for the
* CML edges, whose rise is slower than their fall at the trip point, and centres the duty cycle
* of ck and ckb between codes 2 and 29 at every corner.
Xrep vm vm vdd vss bit_clkbuf_inv wn=3u wp=5.5u $ sets the bias through its ratio alone
XCvm vm vss cap_cmim w=6u l=6u $ about 55 fF, quiet trip-point reference
XRbp vm xp vss rppd w=0.5u l=20u b=0 $ 10 kohm, 1.5 ns with the coupling cap
XRbm vm xm vss rppd w=0.5u l=20u b=0 $ 10 kohm, 1.5 ns with the coupling cap
Xsp xm ck vdd vss bit_clkbuf_inv wn=9u wp=18u $ about 100 fF of drawn sampler and deser clock pins
Xsm xp ckb vdd vss bit_clkbuf_inv wn=9u wp=18u
Xlp ck ckb vdd vss bit_clkbuf_inv wn=0.3u wp=0.6u $ weak, holds ck and ckb complementary
Xlm ckb ck vdd vss bit_clkbuf_inv wn=0.3u wp=0.6u

* WIRE LOADS
* None here: the block is drawn (layout/bit_clkbuf.py), and its extraction carries its wiring.
.ends bit_clkbuf
