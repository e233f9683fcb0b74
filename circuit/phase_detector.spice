.subckt phase_detector_inv a y vdd vss wn=0.74u wp=1.12u
xp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1
xn y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
.ends phase_detector_inv

* the tap-side pair at twice the minimum length: its threshold on the slow tap edge sets most of
* the offset under mismatch
.subckt phase_detector_enable a en y vdd vss
xpa y a vdd vdd sg13_lv_pmos w=0.4u l=0.26u ng=1
xpb y en vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1
xna y a stack vss sg13_lv_nmos w=0.4u l=0.26u ng=1
xnb stack en vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
.ends phase_detector_enable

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

.subckt phase_detector rclk tap32 en clear early vdd vss

* rclk, the line's replica of tap 0 one period after a launch, and tap 32 enter on mirrored sides;
* the receiver pairs that make their loads those of tap 0 sit in the gate former
xwire_rclk rclk vss cparasitic c=0.94f

* the amplifier compares the two edges as ramps, so that its own sampling instant drops out: its
* clock only has to land while the ramps rise, and both inputs pass the same gates
* clock side: the replica tap edge as a ramp on the reference input, the clock from the same gate
xck1 rclk en ck1_n vdd vss phase_detector_enable
xck_ramp ck1_n ref_ramp vdd vss phase_detector_inv wn=0.3u wp=0.6u
xck2 ck1_n clk vdd vss phase_detector_inv wn=0.8u wp=1.6u

xwire_tap32 tap32 vss cparasitic c=0.94f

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
