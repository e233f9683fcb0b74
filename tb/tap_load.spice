* tap load of the line: the receiver of each mux, sized as in the gate former, with its
* switched-off leaf as its estimated load, the detector input copy and the tap wire
.subckt tap_load tap vdd vss
xopen_p open_leaf tap vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xopen_n open_leaf tap vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xopen_leaf open_leaf vss cparasitic c=1f

xclose_p close_leaf tap vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xclose_n close_leaf tap vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xclose_leaf close_leaf vss cparasitic c=1f

* the tap-side pair of the detector's enable gate
xdetector_p vdd tap vdd vdd sg13_lv_pmos w=0.4u l=0.26u ng=1
xdetector_n vss tap vss vss sg13_lv_nmos w=0.4u l=0.26u ng=1

xwire tap vss cparasitic c=4f
.ends
