.subckt rx_clkdiv_flop d q clk clkb rstb vdd vss

* MASTER, OPEN WHILE CLK IS LOW
XMn1 d clkb master vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ passes 1.2 V data within 40 ps into the master node
XMp1 d clk master vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ completes the gate so the level is passed without a Vt loss
XMn2 masterb master mid vss sg13_lv_nmos w=1u l=0.13u ng=1 $ two in series, doubled to match a 0.5u inverter
XMn3 mid rstb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ two in series, doubled to match a 0.5u inverter
XMp2 masterb master vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 $ 1.6x a 0.5u NMOS for even edges
XMp3 masterb rstb vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 $ forces masterb high while rstb is low
XMn4 masterk masterb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ weak keeper, overridden by the input gate
XMp4 masterk masterb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ weak keeper, overridden by the input gate
XMn5 masterk clk master vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ keeper gate, only closes the loop while the master holds
XMp5 masterk clkb master vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ keeper gate, only closes the loop while the master holds

* SLAVE, OPEN WHILE CLK IS HIGH
XMn6 masterb clk slave vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ same gate as the master input
XMp6 masterb clkb slave vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ same gate as the master input
XMn7 q slave vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ drives the next flop and the output buffer, about 5 fF
XMp7 q slave vdd vdd sg13_lv_pmos w=1.3u l=0.13u ng=1 $ 1.6x the NMOS for even edges
XMn8 slavek q smid vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ keeper NAND, two in series at twice the keeper width
XMn9 smid rstb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ keeper NAND, two in series at twice the keeper width
XMp8 slavek q vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ weak keeper, overridden by the slave gate
XMp9 slavek rstb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ holds slave high, so q low, while rstb is low
XMn10 slavek clkb slave vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ keeper gate, closes the loop while the slave holds
XMp10 slavek clk slave vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ keeper gate, closes the loop while the slave holds
.ends rx_clkdiv_flop

.subckt rx_clkdiv_inv a y vdd vss wn=0.5u wp=1u
XMn1 y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 $ width set per instance by its fan-out
XMp1 y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 $ twice the NMOS for even edges
.ends rx_clkdiv_inv

.subckt rx_clkdiv ck ckb rstb q4 vdd vss

* DIVIDER CLOCKS
* The divider runs on the falling edge of ck, so the load edge in rx_deser falls half a period
* after its shift edge. rx_deser delays its shift clock to match the rest of the q4 path.
Xclock ck clock vdd vss rx_clkdiv_inv wn=1u wp=2u $ eight clock gates of four flops plus route, about 10 fF
Xclockb ckb clockb vdd vss rx_clkdiv_inv wn=1u wp=2u $ matched to the ck path
Cclock clock vss 3f
Cclockb clockb vss 3f

* RESET SYNCHRONIZER
* rstb clears every flop at once but is released through two flops, so the divider leaves
* reset on a known clock edge (the third falling ck edge after rstb rises gives the first
* q4 rising edge).
Xsync1 vdd sync1 clock clockb rstb vdd vss rx_clkdiv_flop
Xsync2 sync1 run clock clockb rstb vdd vss rx_clkdiv_flop

* JOHNSON COUNTER
Xphase0 phase1b phase0 clock clockb run vdd vss rx_clkdiv_flop
Xphase1 phase0 phase1 clock clockb run vdd vss rx_clkdiv_flop
Xphase1b phase1 phase1b vdd vss rx_clkdiv_inv wn=0.5u wp=1u $ one flop input, minimum useful drive
Cphase0 phase0 vss 2f
Cphase1 phase1 vss 2f

* OUTPUT DRIVER
Xout1 phase0 out_pre vdd vss rx_clkdiv_inv wn=1.5u wp=3u $ fan-out of four into the last stage
Xout2 out_pre q4 vdd vss rx_clkdiv_inv wn=6u wp=12u $ 1 mm of route and sixteen rx_deser inputs, about 150 fF
Cout out_pre vss 1f
.ends rx_clkdiv
