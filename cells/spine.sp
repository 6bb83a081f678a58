.subckt spine sp sn p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 p16 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 n16 vss

* Distributed capacitive loading (Veenstra, Circuit and Interconnect Design for High Bit-rate
* Applications, section 4.2.2): the bit buffers' input capacitance is spread along the line, so the
* loaded line stays a transmission line of lower impedance and longer delay.
* TopMetal2 pair, 4 um lines with a 30 um gap, 10 um above a Metal1 ground plane. A 2D field
* solve of that cross-section (oxide below the passivation, air above) gives per line and mm:
* L = 0.469 nH, mutual 0.029 nH (K = 0.062), C to ground 77.2 fF, C between lines 3.4 fF,
* R = 2.75 ohm (0.011 ohm/sq). Unloaded the odd mode is 72 ohm and 6.1 ps/mm.
* Each bit_clkbuf input shows about 13 fF per line at 1 GHz and its stub adds 2 fF, so Cl is
* 15 fF a tap or 240 fF/mm. Loaded the line is sqrt(L/(C+Cl)) = 37 ohm odd (40 ohm even) and
* sqrt(L(C+Cl)) = 11.9 ps/mm.

* LINE
Xseg1 sp sn p1 n1 vss spine_segment
Xseg2 p1 n1 p2 n2 vss spine_segment
Xseg3 p2 n2 p3 n3 vss spine_segment
Xseg4 p3 n3 p4 n4 vss spine_segment
Xseg5 p4 n4 p5 n5 vss spine_segment
Xseg6 p5 n5 p6 n6 vss spine_segment
Xseg7 p6 n6 p7 n7 vss spine_segment
Xseg8 p7 n7 p8 n8 vss spine_segment
Xseg9 p8 n8 p9 n9 vss spine_segment
Xseg10 p9 n9 p10 n10 vss spine_segment
Xseg11 p10 n10 p11 n11 vss spine_segment
Xseg12 p11 n11 p12 n12 vss spine_segment
Xseg13 p12 n12 p13 n13 vss spine_segment
Xseg14 p13 n13 p14 n14 vss spine_segment
Xseg15 p14 n14 p15 n15 vss spine_segment
Xseg16 p15 n15 p16 n16 vss spine_segment

* FAR-END TERMINATION
XRp p16 vss vss rppd w=20u l=2.6u b=0 $ 37 ohm, the loaded odd-mode impedance
XRn n16 vss vss rppd w=20u l=2.6u b=0 $ matched to XRp
.ends spine

* 15.625 UM SECTION
.subckt spine_section ap an bp bn vss
Rp ap xp 0.043
Lp xp bp 7.33p
Rn an xn 0.043
Ln xn bn 7.33p
Kpn Lp Ln 0.062
Cp bp vss 1.206f
Cn bn vss 1.206f
Cm bp bn 0.053f
.ends spine_section

* 62.5 UM SEGMENT
.subckt spine_segment ap an bp bn vss
X1 ap an p1 n1 vss spine_section
X2 p1 n1 p2 n2 vss spine_section
X3 p2 n2 p3 n3 vss spine_section
X4 p3 n3 bp bn vss spine_section
.ends spine_segment
