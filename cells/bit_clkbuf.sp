.subckt bit_clkbuf_stage inp inn outp outn pb vdd vss
XMt tail pb vdd vdd sg13_lv_pmos w=32u l=0.5u ng=8 $ 400 uA, four times the local diode
XMa outn inp tail vdd sg13_lv_pmos w=8u l=0.13u ng=4 $ about 12 fF of gate, steers the tail on 0.3 V
XMb outp inn tail vdd sg13_lv_pmos w=8u l=0.13u ng=4 $ about 12 fF of gate, steers the tail on 0.3 V
XRp outp vss vss rppd w=1u l=3.6u b=0 $ 1 kohm, 0.4 V swing at 400 uA
XRn outn vss vss rppd w=1u l=3.6u b=0 $ 1 kohm, 0.4 V swing at 400 uA
Cwt tail vss 2f
Cwp outp vss 2f
Cwn outn vss 2f
.ends bit_clkbuf_stage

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
XMbn pb vbn vss vss sg13_lv_nmos w=8u l=1u ng=2 $ 100 uA, twice the reference
XMbp pb pb vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 $ local diode, same finger as the tails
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
Xsa ap am bp bm pb vdd vss bit_clkbuf_stage
XMa0p bp s0 bp vss sg13_lv_nmos w=0.28u l=2u $ 1 LSB, about 7 ps with 1 kohm
XMa0m bm s0 bm vss sg13_lv_nmos w=0.28u l=2u $ 1 LSB, about 7 ps with 1 kohm
XMa1p bp s1 bp vss sg13_lv_nmos w=0.55u l=2u $ 2 LSB
XMa1m bm s1 bm vss sg13_lv_nmos w=0.55u l=2u $ 2 LSB
XMa2p bp s2 bp vss sg13_lv_nmos w=1.1u l=2u $ 4 LSB
XMa2m bm s2 bm vss sg13_lv_nmos w=1.1u l=2u $ 4 LSB
XMa3p bp t1 bp vss sg13_lv_nmos w=2.2u l=2u ng=2 $ 8 LSB, thermometer segment 1
XMa3m bm t1 bm vss sg13_lv_nmos w=2.2u l=2u ng=2 $ 8 LSB, thermometer segment 1

* DESKEW STAGE B
* Segments 2 and 3 are 5 % and 12 % wider than segment 1 to make up for the slower edge
* they see from stage A and for the onset of saturation near the top codes.
Xsb bp bm cp cm pb vdd vss bit_clkbuf_stage
XMb1p cp t2 cp vss sg13_lv_nmos w=2.31u l=2u ng=2 $ 8 LSB, thermometer segment 2
XMb1m cm t2 cm vss sg13_lv_nmos w=2.31u l=2u ng=2 $ 8 LSB, thermometer segment 2
XMb2p cp t3 cp vss sg13_lv_nmos w=2.47u l=2u ng=2 $ 8 LSB, thermometer segment 3
XMb2m cm t3 cm vss sg13_lv_nmos w=2.47u l=2u ng=2 $ 8 LSB, thermometer segment 3

* CMOS CONVERSION
* The ground-referenced swing is AC coupled onto inverters biased at their trip point by a
* replica, so the duty cycle does not depend on the CML common mode.
XCcp cp xp cap_cmim w=8u l=8u $ about 100 fF, five times the inverter input
XCcm cm xm cap_cmim w=8u l=8u $ about 100 fF, five times the inverter input
* The replica PMOS is narrower than in the signal inverters. That bias offset makes up for the
* CML edges, whose rise is slower than their fall at the trip point, and centres the duty cycle at
* the far tap of the whole clock path.
Xrep vm vm vdd vss bit_clkbuf_inv wn=3u wp=5.2u $ same NMOS as the signal inverters
XCvm vm vss cap_cmim w=6u l=6u $ about 55 fF, quiet trip-point reference
XRbp vm xp vss rppd w=0.5u l=20u b=0 $ 10 kohm, 1 ns with the coupling cap
XRbm vm xm vss rppd w=0.5u l=20u b=0 $ 10 kohm, 1 ns with the coupling cap
Xsp xp yp vdd vss bit_clkbuf_inv wn=3u wp=6u $ input about a fifth of the coupling cap
Xsm xm ym vdd vss bit_clkbuf_inv wn=3u wp=6u
Xlp yp ym vdd vss bit_clkbuf_inv wn=0.3u wp=0.6u $ weak, holds yp and ym complementary
Xlm ym yp vdd vss bit_clkbuf_inv wn=0.3u wp=0.6u
Xop yp ck vdd vss bit_clkbuf_inv wn=2u wp=4u $ about 40 fF of sampler and deser clock pins
Xom ym ckb vdd vss bit_clkbuf_inv wn=2u wp=4u

* WIRE LOADS
Cwx1 xp vss 1f
Cwx2 xm vss 1f
Cwy1 yp vss 1f
Cwy2 ym vss 1f
Cwck ck vss 5f
Cwckb ckb vss 5f
.ends bit_clkbuf
