# Spine termination against the real tap load

The spine was first sized for 25 fF a tap, which gives a loaded odd-mode impedance of 30 Ω, and was terminated in 31 Ω. An AC run on the bit_clkbuf that landed shows about 13 fF per line at its inputs (11 to 14 fF over the input swing), and the tap stub adds 2 fF. With 15 fF a tap the loaded line is 37 Ω odd and 40 Ω even, so the 31 Ω end reflected about 10 % of each edge back along the taps, and spine_drv spent 11 mA to reach 0.33 V.

We moved the termination to 37 Ω (rppd 20 µm by 2.6 µm) and lowered the spine_drv tail to about 9 mA. The far tap keeps 333 mV of swing at typical, the loaded delay drops from 14.6 ps to 11.9 ps per mm, and the driver saves about 2.4 mW.

Note that the termination now depends on the bit_clkbuf input. If its input pair grows, the termination must follow the loaded impedance, sqrt(L/(C+Cl)), with the line values given in cells/spine.sp.
