.subckt starve_dac iref code0 code1 code2 code3 code4 code5 code6 fine done vbn vbp vdd vss

* input diode, 45 fingers of 0.5 um; a unit is one finger of 1 um in the branches, so it carries
* 0.89 uA at 20 uA
* cascodes run at four times the mirror current density to keep the switched nodes small
* the resistor sets the mirror drains near 0.1 V, so the branches keep their compliance down to vbp of about 0.27 V
xbias_r iref gate vss rppd w=0.5u l=14.4u b=0
xinput_c gate iref input_d vss sg13_lv_nmos w=5.625u l=0.5u ng=3
xinput_m input_d gate vss vss sg13_lv_nmos w=22.5u l=3u ng=45

* base branch, 33 units
xbase_m base_d gate vss vss sg13_lv_nmos w=33u l=3u ng=33
xbase_c vbp iref base_d vss sg13_lv_nmos w=9.25u l=0.5u ng=3

* half-lsb branch, 1 unit, the eighth trial bit of the search
* a switched branch steers its current to vdd when off, so its mirror and cascode never
* stop and a code step leaves no slow tail on vbp. With done high the code holds, and an off
* branch is stopped at its mirror and cascode gates, which leave their shared lines and are
* grounded: a branch stopped at its drain would pull charge from the gate line as its mirror left
* saturation, and one stopped at its mirror gate alone would push its cascode's channel charge into
* the cascode line, each moving the whole line for tens of nanoseconds
xhalf_m half_d half_g vss vss sg13_lv_nmos w=1u l=3u ng=1
xhalf_c half_top half_cg half_d vss sg13_lv_nmos w=1u l=0.5u ng=1
xhalf_on vbp fine half_top vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xhalf_off vdd fine_b half_top vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xhalf_inv fine_b fine vdd vss starve_dac_inv
xhalf_hold gate half_g iref half_cg fine done_b vdd vss starve_dac_hold

* centring branch, three eighths of an lsb, on with done: it centres the one-sided searched code on
* the span in operation, which runs 0.07 to 0.22 step longer than the launched span of the search
* a unit finger at 4/3 of the length gives three quarters of a unit without a narrow device
xquarter_m quarter_d gate vss vss sg13_lv_nmos w=1u l=4u ng=1
xquarter_c quarter_top iref quarter_d vss sg13_lv_nmos w=1u l=0.5u ng=1
xquarter_on vbp done quarter_top vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xquarter_off vdd done_b quarter_top vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xquarter_inv done_b done vdd vss starve_dac_inv

* binary branches, 2 units per lsb
xbit0_m bit0_d bit0_g vss vss sg13_lv_nmos w=2u l=3u ng=2
xbit0_c bit0_top bit0_cg bit0_d vss sg13_lv_nmos w=1u l=0.5u ng=1
xbit0_on vbp code0 bit0_top vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xbit0_off vdd code0_b bit0_top vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xbit0_inv code0_b code0 vdd vss starve_dac_inv
xbit0_hold gate bit0_g iref bit0_cg code0 done_b vdd vss starve_dac_hold

xbit1_m bit1_d bit1_g vss vss sg13_lv_nmos w=4u l=3u ng=4
xbit1_c bit1_top bit1_cg bit1_d vss sg13_lv_nmos w=1u l=0.5u ng=1
xbit1_on vbp code1 bit1_top vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xbit1_off vdd code1_b bit1_top vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xbit1_inv code1_b code1 vdd vss starve_dac_inv
xbit1_hold gate bit1_g iref bit1_cg code1 done_b vdd vss starve_dac_hold

xbit2_m bit2_d bit2_g vss vss sg13_lv_nmos w=8u l=3u ng=8
xbit2_c bit2_top bit2_cg bit2_d vss sg13_lv_nmos w=2u l=0.5u ng=1
xbit2_on vbp code2 bit2_top vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xbit2_off vdd code2_b bit2_top vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xbit2_inv code2_b code2 vdd vss starve_dac_inv
xbit2_hold gate bit2_g iref bit2_cg code2 done_b vdd vss starve_dac_hold

xbit3_m bit3_d bit3_g vss vss sg13_lv_nmos w=16u l=3u ng=16
xbit3_c bit3_top bit3_cg bit3_d vss sg13_lv_nmos w=4u l=0.5u ng=1
xbit3_on vbp code3 bit3_top vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xbit3_off vdd code3_b bit3_top vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xbit3_inv code3_b code3 vdd vss starve_dac_inv
xbit3_hold gate bit3_g iref bit3_cg code3 done_b vdd vss starve_dac_hold

xbit4_m bit4_d bit4_g vss vss sg13_lv_nmos w=32u l=3u ng=32
xbit4_c bit4_top bit4_cg bit4_d vss sg13_lv_nmos w=8u l=0.5u ng=2
xbit4_on vbp code4 bit4_top vss sg13_lv_nmos w=1u l=0.13u ng=1
xbit4_off vdd code4_b bit4_top vss sg13_lv_nmos w=1u l=0.13u ng=1
xbit4_inv code4_b code4 vdd vss starve_dac_inv
xbit4_hold gate bit4_g iref bit4_cg code4 done_b vdd vss starve_dac_hold

xbit5_m bit5_d bit5_g vss vss sg13_lv_nmos w=64u l=3u ng=64
xbit5_c bit5_top bit5_cg bit5_d vss sg13_lv_nmos w=16u l=0.5u ng=4
xbit5_on vbp code5 bit5_top vss sg13_lv_nmos w=2u l=0.13u ng=1
xbit5_off vdd code5_b bit5_top vss sg13_lv_nmos w=2u l=0.13u ng=1
xbit5_inv code5_b code5 vdd vss starve_dac_inv
xbit5_hold gate bit5_g iref bit5_cg code5 done_b vdd vss starve_dac_hold

xbit6_m bit6_d bit6_g vss vss sg13_lv_nmos w=128u l=3u ng=128
xbit6_c bit6_top bit6_cg bit6_d vss sg13_lv_nmos w=32u l=0.5u ng=8
xbit6_on vbp code6 bit6_top vss sg13_lv_nmos w=4u l=0.13u ng=1
xbit6_off vdd code6_b bit6_top vss sg13_lv_nmos w=4u l=0.13u ng=1
xbit6_inv code6_b code6 vdd vss starve_dac_inv
xbit6_hold gate bit6_g iref bit6_cg code6 done_b vdd vss starve_dac_hold

* output diodes and copy at the lengths of the stage starve devices, so that the stages copy them
* the pmos diode carries the whole branch current at about the stage size: its transconductance
* against the stage gates on vbp sets the settling after a code step
xdiode_p vbp vbp vdd vdd sg13_lv_pmos w=8.8u l=0.2u ng=4
* the copy and the nmos diode set the ratio of falling to rising starve current for all stages at
* once, so their mismatch makes every other step long: each carries the whole branch current
xcopy_p vbn vbp vdd vdd sg13_lv_pmos w=8.8u l=0.2u ng=4
xdiode_n vbn vbn vss vss sg13_lv_nmos w=3.2u l=0.26u ng=4

xwire_p vbp vss cparasitic c=10f
xwire_n vbn vss cparasitic c=10f
.ends

* the mirror and cascode gates of a switched branch, on the shared lines until done, then grounded if
* the branch is off: a gate cut off its line keeps the charge that its device gives up, so neither
* line moves. The grounding devices turn on two gate delays after the pass devices open, since
* while both conduct they pull charge from the lines
.subckt starve_dac_hold gate branch cascode branch_cascode bit done_b vdd vss
xcut cut bit done_b vdd vss starve_dac_nor2
xkeep keep cut vdd vss starve_dac_inv
xlate_b cut_b cut vdd vss starve_dac_inv
xlate cut_late cut_b vdd vss starve_dac_inv
xpass branch keep gate vss sg13_lv_nmos w=1u l=0.13u ng=1
xground branch cut_late vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1
xpass_cn branch_cascode keep cascode vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xpass_cp branch_cascode cut cascode vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xground_c branch_cascode cut_late vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1
.ends

.subckt starve_dac_inv y a vdd vss
xp y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xn y a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends

.subckt starve_dac_nor2 y a b vdd vss
xpa stack a vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xpb y b stack vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xna y a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xnb y b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends
