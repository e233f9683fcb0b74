* copies of the line's stage and tap buffer, device for device, for benches that need one stage
* alone, since the drawn line and detector are simulated as flat extractions
.subckt copy_stage in out vbn vbp vdd vss
xstarve_p source_p vbp vdd vdd sg13_lv_pmos w=9.2u l=0.2u ng=4
xswitch_p out in source_p vdd sg13_lv_pmos w=1.6u l=0.13u ng=1
xswitch_n out in source_n vss sg13_lv_nmos w=1u l=0.13u ng=1
xstarve_n source_n vbn vss vss sg13_lv_nmos w=3.7u l=0.26u ng=4
.ends copy_stage

.subckt copy_buffer in out vdd vss
xp out in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xn out in vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
.ends copy_buffer
