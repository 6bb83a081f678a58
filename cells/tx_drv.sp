.subckt tx_drv_inv a y vdd vss wn=1u wp=2u
XMn y a vss vss sg13_lv_nmos w={wn} l=0.13u $ width set by the caller
XMp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u $ twice the NMOS for equal edges
.ends tx_drv_inv

.subckt tx_drv_nand a b y vdd vss wn=2u wp=2u
XMna y a mid vss sg13_lv_nmos w={wn} l=0.13u $ width set by the caller
XMnb mid b vss vss sg13_lv_nmos w={wn} l=0.13u $ width set by the caller
XMpa y a vdd vdd sg13_lv_pmos w={wp} l=0.13u $ width set by the caller
XMpb y b vdd vdd sg13_lv_pmos w={wp} l=0.13u $ width set by the caller
.ends tx_drv_nand

.subckt tx_drv_nor a b y vdd vss wn=1u wp=4u
XMpa mid a vdd vdd sg13_lv_pmos w={wp} l=0.13u $ width set by the caller, a is the early input
XMpb y b mid vdd sg13_lv_pmos w={wp} l=0.13u $ width set by the caller
XMna y a vss vss sg13_lv_nmos w={wn} l=0.13u $ width set by the caller
XMnb y b vss vss sg13_lv_nmos w={wn} l=0.13u $ width set by the caller
.ends tx_drv_nor

.subckt tx_drv_buf3 a y vdd vss wf=10u
Xi1 a y1 vdd vss tx_drv_inv wn={wf/9} wp={2*wf/9}
Xi2 y1 y2 vdd vss tx_drv_inv wn={wf/3} wp={2*wf/3}
Xi3 y2 y vdd vss tx_drv_inv wn={wf} wp={2*wf}
Cw1 y1 vss 2f
Cw2 y2 vss 5f
Cw3 y vss 20f
.ends tx_drv_buf3

.subckt tx_drv_buf2 a y vdd vss wf=10u
Xi1 a y1 vdd vss tx_drv_inv wn={wf/4} wp={wf/2}
Xi2 y1 y vdd vss tx_drv_inv wn={wf} wp={2*wf}
Cw1 y1 vss 3f
Cw2 y vss 20f
.ends tx_drv_buf2

* Data latch, transparent while clk is low.
.subckt tx_drv_latch d clk q vdd vss
Xclk_inv clk clkb vdd vss tx_drv_inv wn=1u wp=2u
XMp1 x1 d vdd vdd sg13_lv_pmos w=2u l=0.13u $ input stage
XMp2 x clk x1 vdd sg13_lv_pmos w=2u l=0.13u $ input stage
XMn2 x clkb x2 vss sg13_lv_nmos w=1u l=0.13u $ input stage
XMn1 x2 d vss vss sg13_lv_nmos w=1u l=0.13u $ input stage
XMp3 x3 q vdd vdd sg13_lv_pmos w=1u l=0.13u $ weak keeper
XMp4 x clkb x3 vdd sg13_lv_pmos w=1u l=0.13u $ weak keeper
XMn4 x clk x4 vss sg13_lv_nmos w=0.5u l=0.13u $ weak keeper
XMn3 x4 q vss vss sg13_lv_nmos w=0.5u l=0.13u $ weak keeper
Xout x q vdd vss tx_drv_inv wn=2u wp=4u
.ends tx_drv_latch

.subckt tx_drv_phase drive charge d idle out vs vdd vss

* DATA LATCH
* The bit is held while this phase drives. The latch closes on a delayed copy of drive, so a bit
* that arrives early in the other half period cannot reach the switches while they conduct.
Xdly1 drive dly_n vdd vss tx_drv_inv wn=1u wp=2u
Xdly2 dly_n dly vdd vss tx_drv_inv wn=1u wp=2u
Xlat d dly dl vdd vss tx_drv_latch
Xdinv dl dlb vdd vss tx_drv_inv wn=2u wp=4u

* GATE LOGIC
Xn1 drive dl n1 vdd vss tx_drv_nand wn=6u wp=6u
Xn2 drive dlb n2 vdd vss tx_drv_nand wn=6u wp=6u
Xn3 idle charge n3 vdd vss tx_drv_nor wn=6u wp=12u $ idle on the outer pair, so charge switches through the inner one
Xn4 n1 n3 n4 vdd vss tx_drv_nand wn=6u wp=6u

* GATE DRIVERS
Xb_aout n1 g_aout vdd vss tx_drv_buf3 wf=48u
Xb_bout n2 g_bout vdd vss tx_drv_buf3 wf=40u
Xb_agnd n2 g_agnd vdd vss tx_drv_buf3 wf=60u
Xb_avs n3 g_avs vdd vss tx_drv_buf3 wf=72u
Xb_bgnd n4 g_bgnd vdd vss tx_drv_buf2 wf=60u

* SWITCHES
XMavs a g_avs vs vss sg13_lv_nmos w=300u l=0.13u ng=60 $ charge, 3 ohm at 0.95 V vgs, 50 pF recharges in about 0.3 ns
XMbgnd b g_bgnd vss vss sg13_lv_nmos w=240u l=0.13u ng=48 $ charge and drive of a 1, 2.6 ohm
XMagnd a g_agnd vss vss sg13_lv_nmos w=240u l=0.13u ng=48 $ drive of a 0, 2.6 ohm
XMaout a g_aout out vss sg13_lv_nmos w=200u l=0.13u ng=40 $ drive of a 1 passes +0.2 V, 4 ohm
XMbout b g_bout out vss sg13_lv_nmos w=160u l=0.13u ng=32 $ drive of a 0 passes -0.2 V at 1.4 V vgs, 3.6 ohm, matches the other path

* FLYING CAPACITOR
XCfly b a cap_cmim w=182.6u l=182.6u $ 50 pF, bottom plate on a so its parasitic never sees the negative swing
Cplate a vss 2.5p $ bottom plate to substrate, 5 % of the cap (cap_cmim has none)

* WIRE LOADS
Cwa a vss 100f
Cwb b vss 100f
Cwdl dl vss 3f
.ends tx_drv_phase

.subckt tx_drv de do ck ckb en vs pad vdd vss

* NON-OVERLAP
Xnor_e ckb p_odd_raw p_even_raw vdd vss tx_drv_nor wn=4u wp=16u
Xnor_o ck p_even_raw p_odd_raw vdd vss tx_drv_nor wn=4u wp=16u

* ENABLE
* The phases start six inverters after en rises and stop at once when it falls, while idle does
* the opposite. So the charge switches, the release and the dummy load are off before the first
* drive switch closes, and come back only after the last one has opened.
Xen1 en en1 vdd vss tx_drv_inv wn=0.5u wp=1u
Xen2 en1 en2 vdd vss tx_drv_inv wn=0.5u wp=1u
Xen3 en2 en3 vdd vss tx_drv_inv wn=0.5u wp=1u
Xen4 en3 en4 vdd vss tx_drv_inv wn=0.5u wp=1u
Xen5 en4 en5 vdd vss tx_drv_inv wn=0.5u wp=1u
Xen6 en5 en_late vdd vss tx_drv_inv wn=0.5u wp=1u
Xdrive_n en en_late drive_n vdd vss tx_drv_nand wn=2u wp=2u
Xdrive drive_n drive vdd vss tx_drv_inv wn=2u wp=4u
Xidle0 en en_late idle_raw vdd vss tx_drv_nor wn=1u wp=4u
Xidle1 idle_raw idle_b vdd vss tx_drv_inv wn=2u wp=4u
Xidle2 idle_b idle vdd vss tx_drv_inv wn=6u wp=12u

* PHASE BUFFERS
Xbe1 p_even_raw drive p_even_n vdd vss tx_drv_nand wn=4u wp=4u
Xbe2 p_even_n p_even vdd vss tx_drv_inv wn=8u wp=16u
Xbo1 p_odd_raw drive p_odd_n vdd vss tx_drv_nand wn=4u wp=4u
Xbo2 p_odd_n p_odd vdd vss tx_drv_inv wn=8u wp=16u

* PHASES
* While idle, both flying caps sit on their charge switches, so the first bit after en rises
* leaves at full swing.
Xeven p_even p_odd de idle out vs vdd vss tx_drv_phase
Xodd p_odd p_even do idle out vs vdd vss tx_drv_phase

* RELEASE
XMrel out idle vss vss sg13_lv_nmos w=100u l=0.13u ng=20 $ ties the pad to vss through the match when disabled, 6 ohm

* IDLE LOAD
* Draws from vs what the running driver draws, so vs stays at its loaded level through an idle
* spell and the first bits after it keep the settled swing.
XMdummy vs idle dummy vss sg13_lv_nmos w=60u l=0.13u ng=12 $ about 10 ohm at full gate drive
XRdummy dummy vss vss rppd w=10u l=3.3u b=0 $ about 100 ohm with the switch, the running load on vs

* SOURCE MATCH
XRm out pad vss rppd w=40u l=6.5u b=0 $ 44 ohm plus about 6 ohm of switches makes 50 ohm

* WIRE LOADS
Cwpe p_even vss 15f
Cwpo p_odd vss 15f
Cwre p_even_raw vss 3f
Cwro p_odd_raw vss 3f
Cwidle idle vss 20f
Cwout out vss 60f
.ends tx_drv
