* tap load of the line: one leaf of each mux, switched off, and the tap wire
.subckt tap_load tap vdd vss
xopen_n tap vss open_far vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xopen_p tap vdd open_far vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xopen_far open_far vss cparasitic c=2f

xclose_n tap vss close_far vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xclose_p tap vdd close_far vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xclose_far close_far vss cparasitic c=2f

xwire tap vss cparasitic c=4f
.ends
