.subckt rx_sampler inp inn ck t0 t1 t2 t3 t4 t5 q qb vdd vss

* CLOCK
XMckp ckb ck vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ drives tail and reset gates, about 20 fF
XMckn ckb ck vss vss sg13_lv_nmos w=2u l=0.13u ng=2 $ fall of ckb starts the decision, kept fast

* STRONGARM
XMtail tail ckb vdd vdd sg13_lv_pmos w=12u l=0.13u ng=6 $ about 1.5 mA peak into pair and trim
XMia xa inp tail vdd sg13_lv_pmos w=8u l=0.13u ng=4 $ input pair, 3 mV sigma of dVt
XMib xb inn tail vdd sg13_lv_pmos w=8u l=0.13u ng=4 $ input pair, 3 mV sigma of dVt
XMla oa ob xa vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ regeneration, half the pair width
XMlb ob oa xb vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ regeneration, half the pair width
XMna oa ob vss vss sg13_lv_nmos w=2u l=0.13u ng=2 $ pulls the losing side back to vss
XMnb ob oa vss vss sg13_lv_nmos w=2u l=0.13u ng=2 $ pulls the losing side back to vss

* RESET TO VSS
XMrxa xa ckb vss vss sg13_lv_nmos w=1u l=0.13u $ clears xa within 100 ps of reset
XMrxb xb ckb vss vss sg13_lv_nmos w=1u l=0.13u $ clears xb within 100 ps of reset
XMroa oa ckb vss vss sg13_lv_nmos w=1u l=0.13u $ clears oa within 100 ps of reset
XMrob ob ckb vss vss sg13_lv_nmos w=1u l=0.13u $ clears ob within 100 ps of reset

* TRIM
* The injection devices are always on, so xa and xb carry the same load at every code. The legs
* behind them are shared between the sides by the trim bits, so the total trim current is fixed.
XMpa0 sela0 t0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ holds the leg gates against kick
XMna0 sela0 t0 vss vss sg13_lv_nmos w=0.3u l=0.13u $ holds the leg gates against kick
XMpb0 selb0 sela0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ same drive as sela, so kick is symmetric
XMnb0 selb0 sela0 vss vss sg13_lv_nmos w=0.3u l=0.13u $ same drive as sela, so kick is symmetric
XMpa1 sela1 t1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ holds the leg gates against kick
XMna1 sela1 t1 vss vss sg13_lv_nmos w=0.3u l=0.13u $ holds the leg gates against kick
XMpb1 selb1 sela1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ same drive as sela, so kick is symmetric
XMnb1 selb1 sela1 vss vss sg13_lv_nmos w=0.3u l=0.13u $ same drive as sela, so kick is symmetric
XMpa2 sela2 t2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ holds the leg gates against kick
XMna2 sela2 t2 vss vss sg13_lv_nmos w=0.3u l=0.13u $ holds the leg gates against kick
XMpb2 selb2 sela2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ same drive as sela, so kick is symmetric
XMnb2 selb2 sela2 vss vss sg13_lv_nmos w=0.3u l=0.13u $ same drive as sela, so kick is symmetric
XMpa3 sela3 t3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ holds the leg gates against kick
XMna3 sela3 t3 vss vss sg13_lv_nmos w=0.3u l=0.13u $ holds the leg gates against kick
XMpb3 selb3 sela3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ same drive as sela, so kick is symmetric
XMnb3 selb3 sela3 vss vss sg13_lv_nmos w=0.3u l=0.13u $ same drive as sela, so kick is symmetric
XMpa4 sela4 t4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ holds the leg gates against kick
XMna4 sela4 t4 vss vss sg13_lv_nmos w=0.3u l=0.13u $ holds the leg gates against kick
XMpb4 selb4 sela4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ same drive as sela, so kick is symmetric
XMnb4 selb4 sela4 vss vss sg13_lv_nmos w=0.3u l=0.13u $ same drive as sela, so kick is symmetric
XMpa5 sela5 t5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ holds the leg gates against kick
XMna5 sela5 t5 vss vss sg13_lv_nmos w=0.3u l=0.13u $ holds the leg gates against kick
XMpb5 selb5 sela5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ same drive as sela, so kick is symmetric
XMnb5 selb5 sela5 vss vss sg13_lv_nmos w=0.3u l=0.13u $ same drive as sela, so kick is symmetric
XMja xa vss ja vdd sg13_lv_pmos w=1u l=0.13u $ shields xa from the leg capacitance
XMjb xb vss jb vdd sg13_lv_pmos w=1u l=0.13u $ shields xb from the leg capacitance
XMga0 ja sela0 tail vdd sg13_lv_pmos w=0.15u l=0.13u m=1 $ 1 leg to xa when t0 is set
XMgb0 jb selb0 tail vdd sg13_lv_pmos w=0.15u l=0.13u m=1 $ 1 leg to xb when t0 is clear
XMga1 ja sela1 tail vdd sg13_lv_pmos w=0.15u l=0.13u m=2 $ 2 legs to xa when t1 is set
XMgb1 jb selb1 tail vdd sg13_lv_pmos w=0.15u l=0.13u m=2 $ 2 legs to xb when t1 is clear
XMga2 ja sela2 tail vdd sg13_lv_pmos w=0.15u l=0.13u m=4 $ 4 legs to xa when t2 is set
XMgb2 jb selb2 tail vdd sg13_lv_pmos w=0.15u l=0.13u m=4 $ 4 legs to xb when t2 is clear
XMga3 ja sela3 tail vdd sg13_lv_pmos w=0.15u l=0.13u m=8 $ 8 legs to xa when t3 is set
XMgb3 jb selb3 tail vdd sg13_lv_pmos w=0.15u l=0.13u m=8 $ 8 legs to xb when t3 is clear
XMga4 ja sela4 tail vdd sg13_lv_pmos w=0.15u l=0.13u m=16 $ 16 legs to xa when t4 is set
XMgb4 jb selb4 tail vdd sg13_lv_pmos w=0.15u l=0.13u m=16 $ 16 legs to xb when t4 is clear
XMga5 ja sela5 tail vdd sg13_lv_pmos w=0.15u l=0.13u m=32 $ 32 legs to xa when t5 is set
XMgb5 jb selb5 tail vdd sg13_lv_pmos w=0.15u l=0.13u m=32 $ 32 legs to xb when t5 is clear
XMgbf jb vss tail vdd sg13_lv_pmos w=0.15u l=0.13u m=1 $ fixed leg, centres code 32
XMgad ja vdd tail vdd sg13_lv_pmos w=0.15u l=0.13u m=1 $ off dummy, balances the fixed leg
XCda3 sela3 vss cap_cmim w=2.5u l=2.5u $ keeps tail kick off the leg gates
XCdb3 selb3 vss cap_cmim w=2.5u l=2.5u $ keeps tail kick off the leg gates
XCda4 sela4 vss cap_cmim w=3.6u l=3.6u $ keeps tail kick off the leg gates
XCdb4 selb4 vss cap_cmim w=3.6u l=3.6u $ keeps tail kick off the leg gates
XCda5 sela5 vss cap_cmim w=5u l=5u $ keeps tail kick off the leg gates
XCdb5 selb5 vss cap_cmim w=5u l=5u $ keeps tail kick off the leg gates

* OUTPUT BUFFERS
XMbpa sa oa vdd vdd sg13_lv_pmos w=1u l=0.13u $ light, equal load on oa and ob
XMbna sa oa vss vss sg13_lv_nmos w=1u l=0.13u $ switches at about 0.5 V on the rising side
XMbpb sb ob vdd vdd sg13_lv_pmos w=1u l=0.13u $ light, equal load on oa and ob
XMbnb sb ob vss vss sg13_lv_nmos w=1u l=0.13u $ switches at about 0.5 V on the rising side

* SR LATCH
XMq1 q sb vdd vdd sg13_lv_pmos w=2u l=0.13u $ sets q fast when ob wins
XMq2 q qb vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ hold only
XMq3 q sb nq vss sg13_lv_nmos w=1u l=0.13u $ stack, weaker than the setting pull-up
XMq4 nq qb vss vss sg13_lv_nmos w=1u l=0.13u $ stack, weaker than the setting pull-up
XMqb1 qb sa vdd vdd sg13_lv_pmos w=2u l=0.13u $ sets qb fast when oa wins
XMqb2 qb q vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ hold only
XMqb3 qb sa nqb vss sg13_lv_nmos w=1u l=0.13u $ stack, weaker than the setting pull-up
XMqb4 nqb q vss vss sg13_lv_nmos w=1u l=0.13u $ stack, weaker than the setting pull-up

* WIRE LOADS
Cwtail tail vss 2f
Cwxa xa vss 1f
Cwxb xb vss 1f
Cwoa oa vss 1.5f
Cwob ob vss 1.5f
Cwckb ckb vss 3f
Cwq q vss 2f
Cwqb qb vss 2f
.ends rx_sampler
