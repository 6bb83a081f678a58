.subckt pkg_trace_section a1 a2 a3 b1 b2 b3 vss

* SERIES BRANCHES
* Skin effect is a ladder of Rp||Lp branches behind Rdc and the external L, as in
* Veenstra, Circuit and Interconnect Design for High Bit-rate Applications,
* sections 2.4.3 and 2.8, fitted to Rdc*sqrt(1 + f/109 MHz) within 6 % to 12 GHz.
* Its size is set by -4.0 dB at 0.8 GHz between 50 ohm ends, so the internal
* inductance lifts |Zc| to about 77 ohm at 0.8 GHz and the delay above sqrt(LC).
Rdc1 a1 x1 0.4                      $ 0.8 ohm/mm
Lext1 x1 y1 0.17n                   $ 50 ohm, 6.8 ps/mm lossless
Rskin1a y1 z1 0.290                 $ 0.1 GHz branch
Lskin1a y1 z1 0.461n
Rskin1b z1 u1 0.877                 $ 0.8 GHz branch
Lskin1b z1 u1 0.175n
Rskin1c u1 b1 3.20                  $ 6.4 GHz branch
Lskin1c u1 b1 0.0794n

Rdc2 a2 x2 0.4
Lext2 x2 y2 0.17n
Rskin2a y2 z2 0.290
Lskin2a y2 z2 0.461n
Rskin2b z2 u2 0.877
Lskin2b z2 u2 0.175n
Rskin2c u2 b2 3.20
Lskin2c u2 b2 0.0794n

Rdc3 a3 x3 0.4
Lext3 x3 y3 0.17n
Rskin3a y3 z3 0.290
Lskin3a y3 z3 0.461n
Rskin3b z3 u3 0.877
Lskin3b z3 u3 0.175n
Rskin3c u3 b3 3.20
Lskin3c u3 b3 0.0794n

* INDUCTIVE COUPLING
K12 Lext1 Lext2 0.12                $ K_L between adjacent lines
K23 Lext2 Lext3 0.12
K13 Lext1 Lext3 0.04                $ next-nearest, a third of K_L

* HALF SHUNT AT A
Cg1a a1 vss 31.96f                  $ 0.94 C / 2, one neighbour
Cg2a a2 vss 29.92f                  $ 0.88 C / 2, two neighbours, C = 68 fF
Cg3a a3 vss 31.96f
Cm12a a1 a2 2.04f                   $ 0.06 C / 2
Cm23a a2 a3 2.04f
Cdiel1a a1 d1a 1.36f                $ 0.04 C / 2, tan delta 0.02 at 2 GHz
Rdiel1a d1a vss 58.5k
Cdiel2a a2 d2a 1.36f
Rdiel2a d2a vss 58.5k
Cdiel3a a3 d3a 1.36f
Rdiel3a d3a vss 58.5k

* HALF SHUNT AT B
Cg1b b1 vss 31.96f
Cg2b b2 vss 29.92f
Cg3b b3 vss 31.96f
Cm12b b1 b2 2.04f
Cm23b b2 b3 2.04f
Cdiel1b b1 d1b 1.36f
Rdiel1b d1b vss 58.5k
Cdiel2b b2 d2b 1.36f
Rdiel2b d2b vss 58.5k
Cdiel3b b3 d3b 1.36f
Rdiel3b d3b vss 58.5k

.ends pkg_trace_section

.subckt pkg_trace_span a1 a2 a3 b1 b2 b3 vss
Xsection1 a1 a2 a3 n1_1 n2_1 n3_1 vss pkg_trace_section
Xsection2 n1_1 n2_1 n3_1 n1_2 n2_2 n3_2 vss pkg_trace_section
Xsection3 n1_2 n2_2 n3_2 n1_3 n2_3 n3_3 vss pkg_trace_section
Xsection4 n1_3 n2_3 n3_3 n1_4 n2_4 n3_4 vss pkg_trace_section
Xsection5 n1_4 n2_4 n3_4 n1_5 n2_5 n3_5 vss pkg_trace_section
Xsection6 n1_5 n2_5 n3_5 n1_6 n2_6 n3_6 vss pkg_trace_section
Xsection7 n1_6 n2_6 n3_6 n1_7 n2_7 n3_7 vss pkg_trace_section
Xsection8 n1_7 n2_7 n3_7 n1_8 n2_8 n3_8 vss pkg_trace_section
Xsection9 n1_8 n2_8 n3_8 n1_9 n2_9 n3_9 vss pkg_trace_section
Xsection10 n1_9 n2_9 n3_9 b1 b2 b3 vss pkg_trace_section
.ends pkg_trace_span

.subckt pkg_trace a1 a2 a3 b1 b2 b3 vss
Xspan1 a1 a2 a3 m1_1 m2_1 m3_1 vss pkg_trace_span  $ 5 mm each
Xspan2 m1_1 m2_1 m3_1 m1_2 m2_2 m3_2 vss pkg_trace_span
Xspan3 m1_2 m2_2 m3_2 m1_3 m2_3 m3_3 vss pkg_trace_span
Xspan4 m1_3 m2_3 m3_3 m1_4 m2_4 m3_4 vss pkg_trace_span
Xspan5 m1_4 m2_4 m3_4 b1 b2 b3 vss pkg_trace_span
.ends pkg_trace
