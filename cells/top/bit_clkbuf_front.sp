* Stands for bit_clkbuf at a spine tap: its local bias and input stage, with the drawn cell's
* wiring and output load folded into a few capacitors. The devices are those of bit_clkbuf_stage,
* written out here because the extracted bit_clkbuf is flat and no longer carries that subcircuit.
* They take pre_layout=0, as the extracted devices do. The kit's default adds its own estimate of
* the layout's parasitics, about 5 fF at each input of this stage, which the extraction already
* carries as drawn (10.8 fF against 16.2 fF for the same five transistors and bias, unloaded).
.subckt bit_clkbuf_front ip an vbn vdd vss

* BIAS
XMbn pb vbn vss vss sg13_lv_nmos w=8u l=1u pre_layout=0 $ 100 uA, twice the reference
XMbp pb pb vdd vdd sg13_lv_pmos w=8u l=0.5u pre_layout=0 $ local diode, one finger of the tails
XCpb pb vdd cap_cmim w=8u l=8u $ about 100 fF, holds the tail gates against kickback

* INPUT STAGE
XMt tail pb vdd vdd sg13_lv_pmos w=32u l=0.5u ng=4 pre_layout=0 $ 400 uA
XMa am ip tail vdd sg13_lv_pmos w=8u l=0.13u ng=2 pre_layout=0
XMb ap an tail vdd sg13_lv_pmos w=8u l=0.13u ng=2 pre_layout=0
XRp ap vss vss rppd w=1u l=3.6u b=0 $ 1 kohm
XRn am vss vss rppd w=1u l=3.6u b=0 $ 1 kohm

* LOADS FROM THE EXTRACTION
* Fitted by ngspice ac at the operating point against the extracted bit_clkbuf
* (build/extracted/bit_clkbuf.spice), typical, 1.2 V, 27 C, code 0, each cell on its own bias
* block with 50 uA, ip and an at 0.155 V and driven differentially. Admittance per line, taken as
* (i(ip) - i(an))/(v(ip) - v(an)):
*
*   frequency   extracted cell       this cell
*   0.8 GHz     11.64 fF, 4.26 uS    11.60 fF, 4.14 uS
*   1.6 GHz     11.15 fF, 14.16 uS   11.15 fF, 14.61 uS
*
* The drawn cell keeps its inputs short, so the extraction puts only about 1 fF of wire on ip
* and on an. The fit keeps a coupling capacitor from each input to the opposite output, which
* carries the input conductance that no capacitor to ground can give, and a small one to ground.
* Stage A's loads, stage B and about 11 fF of output wiring become one MIM cap on each output.
Cxip ip am 0.63f $ input to opposite output
Cxan an ap 0.63f
Cwip ip vss 0.86f
Cwan an vss 0.86f
XCap ap vss cap_cmim w=5.3u l=5.3u $ 43 fF at typical
XCam am vss cap_cmim w=5.3u l=5.3u $ 43 fF at typical
.ends bit_clkbuf_front
