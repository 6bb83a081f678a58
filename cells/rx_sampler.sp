.subckt rx_sampler inp inn ck t0 t1 t2 t3 t4 t5 q qb vdd vss

* CLOCK
XMckp ckb ck vdd vdd sg13_lv_pmos w=3u l=0.13u $ ckb drives the reset pair, so xa and xb settle by the next edge at slow
XMckn ckb ck vss vss sg13_lv_nmos w=1.5u l=0.13u $ ckb fall releases xa and xb

* PRE-AMP
* The tail is never switched off. During reset its current runs to vss through the reset
* devices, so the tail node is already settled when ckb falls and integration starts at once.
XMtail tail vss vdd vdd sg13_lv_pmos w=3.5u l=0.13u $ about 350 uA, pair near 0.2 V overdrive
XMia xa inp tail vdd sg13_lv_pmos w=10u l=0.13u ng=2 $ input pair, saturated while xa < 0.45 V; drawn A B B A
XMib xb inn tail vdd sg13_lv_pmos w=10u l=0.13u ng=2 $ input pair, saturated while xb < 0.45 V
XMrxa xa ckb vss vss sg13_lv_nmos w=2.4u l=0.13u $ resets xa within the half cycle; at 1.2u the drawn sampler kept its last decision at slow
XMrxb xb ckb vss vss sg13_lv_nmos w=2.4u l=0.13u $ resets xb within the half cycle; at 1.2u the drawn sampler kept its last decision at slow

* LATCH
XMha oa xa vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 $ holds oa high, lets go as xa rises
XMhb ob xb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 $ holds ob high, lets go as xb rises
XMna oa ob lt vss sg13_lv_nmos w=6u l=0.2u ng=2 $ 0.2 um long, cuts its offset at the input; drawn A B B A
XMnb ob oa lt vss sg13_lv_nmos w=6u l=0.2u ng=2 $ 0.2 um long, cuts its offset at the input
XMpa oa ob vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ restores the winner, light on oa
XMpb ob oa vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ restores the winner, light on ob
XMlt lt ck vss vss sg13_lv_nmos w=8u l=0.13u ng=2 $ latch tail on ck, ahead of the pre-amp

* TRIM
* Every leg has the pair's bias, so the trim tracks the pair's current. Legs in saturation add
* the same drain load to xa and xb whether they are on or off.
* Bits 0 and 1 are single legs of 0.15 and 0.3 um, and bits 2 to 5 are 1, 2, 4 and 8 units of
* 0.6 um, because every drawn leg is a device of its own in the extraction and 65 legs of
* 0.15 um would not fit the device count. One device of the summed width for each bit took the
* mid-scale step to 0.07 mV at typical and -0.32 mV at fast, since a narrow leg carries more
* current for its width, while units of one width keep bits 2 to 5 in ratio.
* The legs are 0.4 um long. At 0.45 um the drawn trim reached -45.7 to +48.0 mV at typical, and
* one of the model's 32 mismatch samples sat 44.8 mV from nominal, beyond the calibration's reach.
* At 0.35 um the legs' own mismatch took the worst sample to 50.1 mV, 2.6 mV inside the range.
XMpa0 sela0 t0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ static select, small
XMna0 sela0 t0 vss vss sg13_lv_nmos w=0.3u l=0.13u $ static select, small
XMpb0 selb0 sela0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ same drive as sela0
XMnb0 selb0 sela0 vss vss sg13_lv_nmos w=0.3u l=0.13u $ same drive as sela0
XMpa1 sela1 t1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ static select, small
XMna1 sela1 t1 vss vss sg13_lv_nmos w=0.3u l=0.13u $ static select, small
XMpb1 selb1 sela1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ same drive as sela1
XMnb1 selb1 sela1 vss vss sg13_lv_nmos w=0.3u l=0.13u $ same drive as sela1
XMpa2 sela2 t2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ static select, small
XMna2 sela2 t2 vss vss sg13_lv_nmos w=0.3u l=0.13u $ static select, small
XMpb2 selb2 sela2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ same drive as sela2
XMnb2 selb2 sela2 vss vss sg13_lv_nmos w=0.3u l=0.13u $ same drive as sela2
XMpa3 sela3 t3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ static select, small
XMna3 sela3 t3 vss vss sg13_lv_nmos w=0.3u l=0.13u $ static select, small
XMpb3 selb3 sela3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ same drive as sela3
XMnb3 selb3 sela3 vss vss sg13_lv_nmos w=0.3u l=0.13u $ same drive as sela3
XMpa4 sela4 t4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ static select, small
XMna4 sela4 t4 vss vss sg13_lv_nmos w=0.3u l=0.13u $ static select, small
XMpb4 selb4 sela4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ same drive as sela4
XMnb4 selb4 sela4 vss vss sg13_lv_nmos w=0.3u l=0.13u $ same drive as sela4
XMpa5 sela5 t5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ static select, small
XMna5 sela5 t5 vss vss sg13_lv_nmos w=0.3u l=0.13u $ static select, small
XMpb5 selb5 sela5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ same drive as sela5
XMnb5 selb5 sela5 vss vss sg13_lv_nmos w=0.3u l=0.13u $ same drive as sela5
XMga0 xa sela0 tail vdd sg13_lv_pmos w=0.15u l=0.4u $ a 0.15 um leg to xa when t0 is set
XMgb0 xb selb0 tail vdd sg13_lv_pmos w=0.15u l=0.4u $ a 0.15 um leg to xb when t0 is clear
XMga1 xa sela1 tail vdd sg13_lv_pmos w=0.3u l=0.4u $ a 0.3 um leg to xa when t1 is set
XMgb1 xb selb1 tail vdd sg13_lv_pmos w=0.3u l=0.4u $ a 0.3 um leg to xb when t1 is clear
XMga2 xa sela2 tail vdd sg13_lv_pmos w=0.6u l=0.4u $ one 0.6 um unit to xa when t2 is set
XMgb2 xb selb2 tail vdd sg13_lv_pmos w=0.6u l=0.4u $ one 0.6 um unit to xb when t2 is clear
XMga3 xa sela3 tail vdd sg13_lv_pmos w=0.6u l=0.4u m=2 $ 2 units to xa when t3 is set
XMgb3 xb selb3 tail vdd sg13_lv_pmos w=0.6u l=0.4u m=2 $ 2 units to xb when t3 is clear
XMga4 xa sela4 tail vdd sg13_lv_pmos w=0.6u l=0.4u m=4 $ 4 units to xa when t4 is set
XMgb4 xb selb4 tail vdd sg13_lv_pmos w=0.6u l=0.4u m=4 $ 4 units to xb when t4 is clear
XMga5 xa sela5 tail vdd sg13_lv_pmos w=0.6u l=0.4u m=8 $ 8 units to xa when t5 is set
XMgb5 xb selb5 tail vdd sg13_lv_pmos w=0.6u l=0.4u m=8 $ 8 units to xb when t5 is clear
XMgbf xb vss tail vdd sg13_lv_pmos w=0.15u l=0.4u $ fixed leg, centres code 32
XMgad xa vdd tail vdd sg13_lv_pmos w=0.15u l=0.4u $ off dummy, balances the fixed leg

* SR LATCH
* Each output is pulled up by the falling latch node directly and pulled down through one
* inverter, so both edges of q take at most two gate delays.
XMsap sa oa vdd vdd sg13_lv_pmos w=2.4u l=0.13u $ trips high, ahead of the winner's dip
XMsan sa oa vss vss sg13_lv_nmos w=0.8u l=0.13u $ weak, so sa trips early
XMsbp sb ob vdd vdd sg13_lv_pmos w=2.4u l=0.13u $ trips high, ahead of the winner's dip
XMsbn sb ob vss vss sg13_lv_nmos w=0.8u l=0.13u $ weak, so sb trips early
XMq1 q ob vdd vdd sg13_lv_pmos w=3u l=0.13u $ sets q when ob falls, through the drawn q wire
XMq2 q sa vss vss sg13_lv_nmos w=2u l=0.13u $ clears q when oa falls
XMqb1 qb oa vdd vdd sg13_lv_pmos w=3u l=0.13u $ sets qb when oa falls, through the drawn qb wire
XMqb2 qb sb vss vss sg13_lv_nmos w=2u l=0.13u $ clears qb when ob falls
XMkp q qb vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ keeper, overdriven by the setting devices
XMkn q qb vss vss sg13_lv_nmos w=0.3u l=0.13u $ keeper, overdriven by the setting devices
XMkpb qb q vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ keeper, overdriven by the setting devices
XMknb qb q vss vss sg13_lv_nmos w=0.3u l=0.13u $ keeper, overdriven by the setting devices

* WIRE LOADS
* None here: the block is drawn (layout/bit_clock.py), and its extraction carries its wiring.
.ends rx_sampler
