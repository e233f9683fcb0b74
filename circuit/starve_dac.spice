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
* stop and a code step leaves no slow tail on vbp; with done high the code holds, so an off
* branch is stopped instead (about 100 uA at the typical code)
xhalf_m half_d gate vss vss sg13_lv_nmos w=1u l=3u ng=1
xhalf_c half_top iref half_d vss sg13_lv_nmos w=1u l=0.5u ng=1
xhalf_on vbp fine half_top vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xhalf_off vdd fine_b half_top vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xhalf_nor fine_b fine done vdd vss starve_dac_nor2

* quarter-lsb branch, on with done to centre the searched code
* a unit finger at twice the length gives half a unit without a narrow device
xquarter_m quarter_d gate vss vss sg13_lv_nmos w=1u l=6u ng=1
xquarter_c quarter_top iref quarter_d vss sg13_lv_nmos w=1u l=0.5u ng=1
xquarter_on vbp done quarter_top vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xquarter_off vdd done_b quarter_top vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xquarter_inv done_b done vdd vss starve_dac_inv

* binary branches, 2 units per lsb
xbit0_m bit0_d gate vss vss sg13_lv_nmos w=2u l=3u ng=2
xbit0_c bit0_top iref bit0_d vss sg13_lv_nmos w=1u l=0.5u ng=1
xbit0_on vbp code0 bit0_top vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xbit0_off vdd code0_b bit0_top vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xbit0_nor code0_b code0 done vdd vss starve_dac_nor2

xbit1_m bit1_d gate vss vss sg13_lv_nmos w=4u l=3u ng=4
xbit1_c bit1_top iref bit1_d vss sg13_lv_nmos w=1u l=0.5u ng=1
xbit1_on vbp code1 bit1_top vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xbit1_off vdd code1_b bit1_top vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xbit1_nor code1_b code1 done vdd vss starve_dac_nor2

xbit2_m bit2_d gate vss vss sg13_lv_nmos w=8u l=3u ng=8
xbit2_c bit2_top iref bit2_d vss sg13_lv_nmos w=2u l=0.5u ng=1
xbit2_on vbp code2 bit2_top vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xbit2_off vdd code2_b bit2_top vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xbit2_nor code2_b code2 done vdd vss starve_dac_nor2

xbit3_m bit3_d gate vss vss sg13_lv_nmos w=16u l=3u ng=16
xbit3_c bit3_top iref bit3_d vss sg13_lv_nmos w=4u l=0.5u ng=1
xbit3_on vbp code3 bit3_top vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xbit3_off vdd code3_b bit3_top vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xbit3_nor code3_b code3 done vdd vss starve_dac_nor2

xbit4_m bit4_d gate vss vss sg13_lv_nmos w=32u l=3u ng=32
xbit4_c bit4_top iref bit4_d vss sg13_lv_nmos w=8u l=0.5u ng=2
xbit4_on vbp code4 bit4_top vss sg13_lv_nmos w=1u l=0.13u ng=1
xbit4_off vdd code4_b bit4_top vss sg13_lv_nmos w=1u l=0.13u ng=1
xbit4_nor code4_b code4 done vdd vss starve_dac_nor2

xbit5_m bit5_d gate vss vss sg13_lv_nmos w=64u l=3u ng=64
xbit5_c bit5_top iref bit5_d vss sg13_lv_nmos w=16u l=0.5u ng=4
xbit5_on vbp code5 bit5_top vss sg13_lv_nmos w=2u l=0.13u ng=1
xbit5_off vdd code5_b bit5_top vss sg13_lv_nmos w=2u l=0.13u ng=1
xbit5_nor code5_b code5 done vdd vss starve_dac_nor2

xbit6_m bit6_d gate vss vss sg13_lv_nmos w=128u l=3u ng=128
xbit6_c bit6_top iref bit6_d vss sg13_lv_nmos w=32u l=0.5u ng=8
xbit6_on vbp code6 bit6_top vss sg13_lv_nmos w=4u l=0.13u ng=1
xbit6_off vdd code6_b bit6_top vss sg13_lv_nmos w=4u l=0.13u ng=1
xbit6_nor code6_b code6 done vdd vss starve_dac_nor2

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

.subckt starve_dac_inv y a vdd vss
xp y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xn y a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends

* pmos pair at twice the inverter's width, so the rising edge matches the inverter's
.subckt starve_dac_nor2 y a b vdd vss
xpa stack a vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xpb y b stack vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xna y a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xnb y b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends
