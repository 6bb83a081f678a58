* Stands for bit_clkbuf at a spine tap: its local bias and input stage, with the stage's real
* output load at code 0 as a capacitor on each output. The spine sees the input pair's gates and
* their Miller capacitance at the real gain, and the tap's bias draw.
.subckt bit_clkbuf_front ip an vbn vdd vss

* BIAS
XMbn pb vbn vss vss sg13_lv_nmos w=8u l=1u ng=2 $ 100 uA, twice the reference
XMbp pb pb vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 $ local diode, same finger as the tails
XCpb pb vdd cap_cmim w=8u l=8u $ about 100 fF, holds the tail gates against kickback

* INPUT STAGE
Xin ip an ap am pb vdd vss bit_clkbuf_stage

* OUTPUT LOAD
* Stage A's deskew loads at code 0 (off, junction and overlap) and stage B's pair with its own
* loads take 24.8 to 23.1 fF per output, driven differentially at 1 GHz between 0.2 and 0.4 V
* (typical, ngspice ac at the operating point). A MIM cap of 23.5 fF stands for them, so the copy
* costs five transistors instead of eighteen.
XCap ap vss cap_cmim w=3.9u l=3.9u $ 23.5 fF at typical
XCam am vss cap_cmim w=3.9u l=3.9u $ 23.5 fF at typical
.ends bit_clkbuf_front
