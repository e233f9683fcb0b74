* tap load of the line: the receivers of the two muxes, sized as in the gate former, each with its
* switched-off leaf as its estimated load, the detector input copy and the tap wire
.subckt tap_load tap vdd vss
* the two receivers see one tap and equal leaves, so they are one instance of m=2: the same load
* at half the device evaluations, with one mismatch draw for both
xreceiver_p leaf tap vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=2
xreceiver_n leaf tap vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=2
xleaf leaf vss cparasitic c=2f

* the tap-side pair of the detector's enable gate
xdetector_p vdd tap vdd vdd sg13_lv_pmos w=0.4u l=0.26u ng=1
xdetector_n vss tap vss vss sg13_lv_nmos w=0.4u l=0.26u ng=1

xwire tap vss cparasitic c=4f
.ends
