* Stands for bit_clkbuf at a spine tap: its local bias and input stage, with the drawn cell's
* wiring and output load folded into a few capacitors. The devices are those of bit_clkbuf_stage,
* written out here because the extracted bit_clkbuf is flat and no longer carries that subcircuit.
.subckt bit_clkbuf_front ip an vbn vdd vss

* BIAS
XMbn pb vbn vss vss sg13_lv_nmos w=8u l=1u ng=2 $ 100 uA, twice the reference
XMbp pb pb vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 $ local diode, same finger as the tails
XCpb pb vdd cap_cmim w=8u l=8u $ about 100 fF, holds the tail gates against kickback

* INPUT STAGE
XMt tail pb vdd vdd sg13_lv_pmos w=32u l=0.5u ng=8 $ 400 uA
XMa am ip tail vdd sg13_lv_pmos w=8u l=0.13u ng=4
XMb ap an tail vdd sg13_lv_pmos w=8u l=0.13u ng=4
XRp ap vss vss rppd w=1u l=3.6u b=0 $ 1 kohm
XRn am vss vss rppd w=1u l=3.6u b=0 $ 1 kohm

* LOADS FROM THE EXTRACTION
* Fitted by ngspice ac at the operating point against the extracted bit_clkbuf
* (build/extracted/bit_clkbuf.spice), typical, 1.2 V, 27 C, code 0, each cell on its own bias
* block with 50 uA, ip and an at 0.155 V and driven differentially. Admittance per line, taken as
* (i(ip) - i(an))/(v(ip) - v(an)):
*
*   frequency   extracted cell       this cell
*   0.8 GHz     26.33 fF, 13.79 uS   26.39 fF, 13.75 uS
*   1.6 GHz     24.38 fF, 37.38 uS   24.36 fF, 37.23 uS
*
* The extraction puts about 3.5 fF of wire between each input and the opposite output (ip to am,
* an to ap). The stage's gain multiplies it, and it sets most of the input conductance, which no
* capacitor to ground can give, so the front keeps it as a coupling capacitor. The fit gives it
* 2.6 fF, because one lumped cap on each output does not reproduce the phase of the drawn output
* nodes. The rest of the input wiring (to vdd, to the tail and between ip and an) is lumped to
* ground. Stage A's loads, stage B and about 45 fF of output wiring become one MIM cap on each
* output.
Cxip ip am 2.6f $ input to opposite output
Cxan an ap 2.6f
Cwip ip vss 7.8f
Cwan an vss 7.8f
XCap ap vss cap_cmim w=7.6u l=7.6u $ 88 fF at typical
XCam am vss cap_cmim w=7.6u l=7.6u $ 88 fF at typical
.ends bit_clkbuf_front
