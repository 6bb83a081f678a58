* Stands for bit_clkbuf at a spine tap: its local bias and input stage, loaded as inside the
* buffer by the stage A deskew loads at code 0 and a copy of stage B.
.subckt bit_clkbuf_front ip an vbn vdd vss

* BIAS
XMbn pb vbn vss vss sg13_lv_nmos w=8u l=1u ng=2 $ 100 uA, twice the reference
XMbp pb pb vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 $ local diode, same finger as the tails
XCpb pb vdd cap_cmim w=8u l=8u $ about 100 fF, holds the tail gates against kickback

* INPUT STAGE
Xin ip an ap am pb vdd vss bit_clkbuf_stage

* STAGE A LOADS AT CODE 0
XMa0p ap vss ap vss sg13_lv_nmos w=0.28u l=2u
XMa0m am vss am vss sg13_lv_nmos w=0.28u l=2u
XMa1p ap vss ap vss sg13_lv_nmos w=0.56u l=2u
XMa1m am vss am vss sg13_lv_nmos w=0.56u l=2u
XMa2p ap vss ap vss sg13_lv_nmos w=1.12u l=2u
XMa2m am vss am vss sg13_lv_nmos w=1.12u l=2u
XMa3p ap vss ap vss sg13_lv_nmos w=2.23u l=2u ng=2
XMa3m am vss am vss sg13_lv_nmos w=2.23u l=2u ng=2

* STAGE B
* The copy keeps its tail and resistors, so the input stage sees the pair's Miller capacitance
* at the real gain and the bias node the same kickback.
Xsb ap am cp cm pb vdd vss bit_clkbuf_last
Ccp cp vss 40f $ coupling caps into the inverters and the off deskew loads
Ccm cm vss 40f
.ends bit_clkbuf_front
