.subckt delay_line ref refb ref_replica refb_replica arm disarm op en clear vbn vbp tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 rclk vdd vss

* replica of the lead-in for the phase detector's clock, the line's own head in the same cells: en
* sets it where arm sets the line, clear resets it where disarm resets the line, and op is held low,
* so that rclk rises one period after a launch through the gates that launched tap 0. It takes the
* reference on pins of its own, joined to ref and refb outside, so that no wire between the two
* heads passes over either of them
xreplica_gate_ref replica_ref_n ref_replica vdd vdd vss delay_line_nand2
xreplica_gate_ref_inv replica_ref_g replica_ref_n vdd vss delay_line_inv
xreplica_gate_refb replica_refb_n refb_replica vdd vdd vss delay_line_nand2
xreplica_gate_refb_inv replica_refb_g replica_refb_n vdd vss delay_line_inv
xreplica_set replica_set_n replica_ref_g en vdd vss delay_line_nand2
xreplica_reset replica_reset_n replica_ref_g clear replica_refb_g vss vdd vss delay_line_aoi22
xreplica_latch_q replica_q replica_set_n replica_qb vdd vss delay_line_nand2
xreplica_latch_qb replica_qb replica_reset_n replica_q vdd vss delay_line_nand2
xreplica_stage0 replica_q replica_out0 vbn vbp vdd vss delay_line_stage
xreplica_buffer0 replica_out0 rclk vdd vss delay_line_buffer
xreplica_stage1 replica_out0 replica_out1 vbn vbp vdd vss delay_line_stage
xreplica_buffer1 replica_out1 replica_tap1 vdd vss delay_line_buffer

* clock gate copies
xgate_ref ref_n ref vdd vdd vss delay_line_nand2
xgate_ref_inv ref_g ref_n vdd vss delay_line_inv
xgate_refb refb_n refb vdd vdd vss delay_line_nand2
xgate_refb_inv refb_g refb_n vdd vss delay_line_inv

* launch latch
xset set_n ref_g arm vdd vss delay_line_nand2
xreset reset_n ref_g disarm refb_g op vdd vss delay_line_aoi22
xlatch_q q set_n qb vdd vss delay_line_nand2
xlatch_qb qb reset_n q vdd vss delay_line_nand2


* lead-in
xstage0 q out0 vbn vbp vdd vss delay_line_stage
xbuffer0 out0 tap0 vdd vss delay_line_buffer

* starved stages
xstage1 out0 out1 vbn vbp vdd vss delay_line_stage
xbuffer1 out1 tap1 vdd vss delay_line_buffer
xstage2 out1 out2 vbn vbp vdd vss delay_line_stage
xbuffer2 out2 tap2 vdd vss delay_line_buffer
xstage3 out2 out3 vbn vbp vdd vss delay_line_stage
xbuffer3 out3 tap3 vdd vss delay_line_buffer
xstage4 out3 out4 vbn vbp vdd vss delay_line_stage
xbuffer4 out4 tap4 vdd vss delay_line_buffer
xstage5 out4 out5 vbn vbp vdd vss delay_line_stage
xbuffer5 out5 tap5 vdd vss delay_line_buffer
xstage6 out5 out6 vbn vbp vdd vss delay_line_stage
xbuffer6 out6 tap6 vdd vss delay_line_buffer
xstage7 out6 out7 vbn vbp vdd vss delay_line_stage
xbuffer7 out7 tap7 vdd vss delay_line_buffer
xstage8 out7 out8 vbn vbp vdd vss delay_line_stage
xbuffer8 out8 tap8 vdd vss delay_line_buffer
xstage9 out8 out9 vbn vbp vdd vss delay_line_stage
xbuffer9 out9 tap9 vdd vss delay_line_buffer
xstage10 out9 out10 vbn vbp vdd vss delay_line_stage
xbuffer10 out10 tap10 vdd vss delay_line_buffer
xstage11 out10 out11 vbn vbp vdd vss delay_line_stage
xbuffer11 out11 tap11 vdd vss delay_line_buffer
xstage12 out11 out12 vbn vbp vdd vss delay_line_stage
xbuffer12 out12 tap12 vdd vss delay_line_buffer
xstage13 out12 out13 vbn vbp vdd vss delay_line_stage
xbuffer13 out13 tap13 vdd vss delay_line_buffer
xstage14 out13 out14 vbn vbp vdd vss delay_line_stage
xbuffer14 out14 tap14 vdd vss delay_line_buffer
xstage15 out14 out15 vbn vbp vdd vss delay_line_stage
xbuffer15 out15 tap15 vdd vss delay_line_buffer
xstage16 out15 out16 vbn vbp vdd vss delay_line_stage
xbuffer16 out16 tap16 vdd vss delay_line_buffer
xstage17 out16 out17 vbn vbp vdd vss delay_line_stage
xbuffer17 out17 tap17 vdd vss delay_line_buffer
xstage18 out17 out18 vbn vbp vdd vss delay_line_stage
xbuffer18 out18 tap18 vdd vss delay_line_buffer
xstage19 out18 out19 vbn vbp vdd vss delay_line_stage
xbuffer19 out19 tap19 vdd vss delay_line_buffer
xstage20 out19 out20 vbn vbp vdd vss delay_line_stage
xbuffer20 out20 tap20 vdd vss delay_line_buffer
xstage21 out20 out21 vbn vbp vdd vss delay_line_stage
xbuffer21 out21 tap21 vdd vss delay_line_buffer
xstage22 out21 out22 vbn vbp vdd vss delay_line_stage
xbuffer22 out22 tap22 vdd vss delay_line_buffer
xstage23 out22 out23 vbn vbp vdd vss delay_line_stage
xbuffer23 out23 tap23 vdd vss delay_line_buffer
xstage24 out23 out24 vbn vbp vdd vss delay_line_stage
xbuffer24 out24 tap24 vdd vss delay_line_buffer
xstage25 out24 out25 vbn vbp vdd vss delay_line_stage
xbuffer25 out25 tap25 vdd vss delay_line_buffer
xstage26 out25 out26 vbn vbp vdd vss delay_line_stage
xbuffer26 out26 tap26 vdd vss delay_line_buffer
xstage27 out26 out27 vbn vbp vdd vss delay_line_stage
xbuffer27 out27 tap27 vdd vss delay_line_buffer
xstage28 out27 out28 vbn vbp vdd vss delay_line_stage
xbuffer28 out28 tap28 vdd vss delay_line_buffer
xstage29 out28 out29 vbn vbp vdd vss delay_line_stage
xbuffer29 out29 tap29 vdd vss delay_line_buffer
xstage30 out29 out30 vbn vbp vdd vss delay_line_stage
xbuffer30 out30 tap30 vdd vss delay_line_buffer
xstage31 out30 out31 vbn vbp vdd vss delay_line_stage
xbuffer31 out31 tap31 vdd vss delay_line_buffer
xstage32 out31 out32 vbn vbp vdd vss delay_line_stage
xbuffer32 out32 tap32 vdd vss delay_line_buffer

* load dummy
xstage_dummy out32 out_dummy vbn vbp vdd vss delay_line_stage
xbuffer_dummy out_dummy tap_dummy vdd vss delay_line_buffer
.ends

.subckt delay_line_stage in out vbn vbp vdd vss
* starve pmos at the length of the dac's pmos diode and copy, so that it copies them at every
* corner; 0.26 um put 2.8 times the gate area on vbp, which then took too long to settle
xstarve_p source_p vbp vdd vdd sg13_lv_pmos w=9.2u l=0.2u ng=4
* switches well above the starve current, so the starve devices alone set the delay
xswitch_p out in source_p vdd sg13_lv_pmos w=1.6u l=0.13u ng=1
xswitch_n out in source_n vss sg13_lv_nmos w=1u l=0.13u ng=1
* starve nmos at the length of the dac's nmos diode, twice the minimum for output resistance
* and matching
xstarve_n source_n vbn vss vss sg13_lv_nmos w=3.7u l=0.26u ng=4
.ends

.subckt delay_line_buffer in out vdd vss
* the stage output ramps slowly, so the buffer delay falls only as the square root of its width;
* this size halves the delay, the load sensitivity and the mismatch of a 0.4/0.2 um buffer, and a
* wider one costs the fast end of the range
xp out in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xn out in vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
.ends

.subckt delay_line_inv y a vdd vss
* unit logic gates of the clock gate and the launch latch, about the kit's X1 drive
xp y a vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1
xn y a vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1
.ends

.subckt delay_line_nand2 y a b vdd vss
xpa y a vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1
xpb y b vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1
xna y a stack vss sg13_lv_nmos w=0.74u l=0.13u ng=1
xnb stack b vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1
.ends

.subckt delay_line_aoi22 y a1 a2 b1 b2 vdd vss
xpa1 pull a1 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1
xpa2 pull a2 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1
xpb1 y b1 pull vdd sg13_lv_pmos w=1.12u l=0.13u ng=1
xpb2 y b2 pull vdd sg13_lv_pmos w=1.12u l=0.13u ng=1
xna1 y a1 stack_a vss sg13_lv_nmos w=0.74u l=0.13u ng=1
xna2 stack_a a2 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1
xnb1 y b1 stack_b vss sg13_lv_nmos w=0.74u l=0.13u ng=1
xnb2 stack_b b2 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1
.ends
