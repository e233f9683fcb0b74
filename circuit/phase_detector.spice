.subckt phase_detector_inv a y vdd vss wn=0.74u wp=1.12u
xp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1
xn y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
.ends phase_detector_inv

* input a sits next to the output, as in the line
.subckt phase_detector_nand2 a b y vdd vss
xpa y a vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1
xpb y b vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1
xna y a stack vss sg13_lv_nmos w=0.74u l=0.13u ng=1
xnb stack b vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1
.ends phase_detector_nand2

* the tap-side pair at twice the minimum length: its threshold on the slow tap edge sets most of
* the offset under mismatch
.subckt phase_detector_enable a en y vdd vss
xpa y a vdd vdd sg13_lv_pmos w=0.4u l=0.26u ng=1
xpb y en vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1
xna y a stack vss sg13_lv_nmos w=0.4u l=0.26u ng=1
xnb stack en vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
.ends phase_detector_enable

.subckt phase_detector_aoi22 a1 a2 b1 b2 y vdd vss
xpa1 pull a1 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1
xpa2 pull a2 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1
xpb1 y b1 pull vdd sg13_lv_pmos w=1.12u l=0.13u ng=1
xpb2 y b2 pull vdd sg13_lv_pmos w=1.12u l=0.13u ng=1
xna1 y a1 stack_a vss sg13_lv_nmos w=0.74u l=0.13u ng=1
xna2 stack_a a2 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1
xnb1 y b1 stack_b vss sg13_lv_nmos w=0.74u l=0.13u ng=1
xnb2 stack_b b2 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1
.ends phase_detector_aoi22

.subckt phase_detector_nor2 a b y vdd vss
xpa mid a vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xpb y b mid vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xna y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xnb y b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends phase_detector_nor2

.subckt phase_detector_nor3 a b c y vdd vss
xpa upper a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xpb lower b upper vdd sg13_lv_pmos w=2u l=0.13u ng=1
xpc y c lower vdd sg13_lv_pmos w=2u l=0.13u ng=1
xna y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xnb y b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xnc y c vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends phase_detector_nor3

* starved stage and tap buffer of the line: device for device the line's own, sizes included,
* since the replica stands for the lead-in ahead of tap 0
.subckt phase_detector_stage in out vbn vbp vdd vss
xstarve_p source_p vbp vdd vdd sg13_lv_pmos w=9.2u l=0.2u ng=4
xswitch_p out in source_p vdd sg13_lv_pmos w=1.6u l=0.13u ng=1
xswitch_n out in source_n vss sg13_lv_nmos w=1u l=0.13u ng=1
xstarve_n source_n vbn vss vss sg13_lv_nmos w=3.7u l=0.26u ng=4
.ends phase_detector_stage

.subckt phase_detector_buffer in out vdd vss
xp out in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xn out in vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
.ends phase_detector_buffer

* one receiver of the gate former with its mux leaf, switched off
.subckt phase_detector_receiver tap vdd vss
xrx_p leaf tap vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xrx_n leaf tap vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xn leaf vss far vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xp leaf vdd far vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xwire far vss cparasitic c=2f
.ends phase_detector_receiver

* strongarm, outa falls when inp wins
.subckt phase_detector_strongarm clk inp inn outa outb vdd vss
xtail tail clk vss vss sg13_lv_nmos w=3u l=0.13u ng=2
xm1 p inp tail vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xm2 q inn tail vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xn1 outa outb p vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xn2 outb outa q vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xp1 outa outb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xp2 outb outa vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xra outa clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xrb outb clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xrp p clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xrq q clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xwa outa vss cparasitic c=0.5f
xwb outb vss cparasitic c=0.5f
.ends phase_detector_strongarm

* gate load of a strongarm clock pin
.subckt phase_detector_clock_load clk vdd vss
xtail vss clk vss vss sg13_lv_nmos w=3u l=0.13u ng=2
xra vdd clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xrb vdd clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xrp vdd clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xrq vdd clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
.ends phase_detector_clock_load

* load on each strongarm output, the same on both
.subckt phase_detector_side_load a y vdd vss
xinv a y vdd vss phase_detector_inv wn=0.2u wp=0.4u
xpass_n a vdd far vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xpass_p a vss far vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xfar far far_n vdd vss phase_detector_inv wn=0.3u wp=0.6u
.ends phase_detector_side_load

.subckt phase_detector ref tap32 en clear vbn vbp early vdd vss

* clock gate
xgate ref en gate_n vdd vss phase_detector_nand2
xgate_inv gate_n gated vdd vss phase_detector_inv

* launch latch set path, with the loads it has in the line
xset gated vdd set_n vdd vss phase_detector_nand2
xreset_load gated vss vss vss reset_idle vdd vss phase_detector_aoi22
xlatch set_n vdd launch vdd vss phase_detector_nand2
xlatch_load vdd launch launch_idle vdd vss phase_detector_nand2
* the drawn line's wires on its clock gate copy, set path, q and out0, from its extraction, so
* that the replica carries the loads of the drawn lead-in
xwire_gate_n gate_n vss cparasitic c=3.2f
xwire_gated gated vss cparasitic c=9.1f
xwire_set_n set_n vss cparasitic c=5.7f
xwire_launch launch vss cparasitic c=4.1f
xwire_lead lead vss cparasitic c=1.9f

* lead-in stage, loaded by the next stage
xlead launch lead vbn vbp vdd vss phase_detector_stage
xnext lead next vbn vbp vdd vss phase_detector_stage
xnext_buffer next next_tap vdd vss phase_detector_buffer

* tap buffer and tap load; the wire stands for tap 0's wiring in the line and its route to the
* gate former, and the enable gate below for the detector input copy that every tap carries
xtap lead rclk vdd vss phase_detector_buffer
xopen_receiver rclk vdd vss phase_detector_receiver
xclose_receiver rclk vdd vss phase_detector_receiver
xwire_rclk rclk vss cparasitic c=4.4f

* the amplifier compares the two edges as ramps, so that its own sampling instant drops out: its
* clock only has to land while the ramps rise, and both inputs pass the same gates
* clock side: the replica tap edge as a ramp on the reference input, the clock from the same gate
xck1 rclk en ck1_n vdd vss phase_detector_enable
xck_ramp ck1_n ref_ramp vdd vss phase_detector_inv wn=0.3u wp=0.6u
xck2 ck1_n clk vdd vss phase_detector_inv wn=0.8u wp=1.6u

* tap 32 carries the receiver pair that every other tap and the replica carry, so that
* tap 32 and the replica clock see one load
xdata_open_receiver tap32 vdd vss phase_detector_receiver
xdata_close_receiver tap32 vdd vss phase_detector_receiver
xwire_tap32 tap32 vss cparasitic c=3.0f

* data side, a copy of the clock side; en stops both once calibration is done
xdt1 tap32 en dt1_n vdd vss phase_detector_enable
xdt_ramp dt1_n tap_ramp vdd vss phase_detector_inv wn=0.3u wp=0.6u
xdt2 dt1_n dt vdd vss phase_detector_inv wn=0.8u wp=1.6u
xdt_load dt vdd vss phase_detector_clock_load

* sense amplifier
xsa clk tap_ramp ref_ramp sa_a sa_b vdd vss phase_detector_strongarm
xsa_a sa_a set vdd vss phase_detector_side_load
xsa_b sa_b reset vdd vss phase_detector_side_load

* output latch, cleared by clear
xhold_n set early_int hold_n vdd vss phase_detector_nor2
xhold reset clear hold_n early_int vdd vss phase_detector_nor3
xout hold_n early vdd vss phase_detector_inv wn=0.5u wp=1u
.ends phase_detector
