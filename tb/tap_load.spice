* tap load of the line: the gate former's receiver, the detector input copy and the tap wire
.subckt tap_load tap vdd vss
xreceiver_p rx tap vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=2
xreceiver_n rx tap vss vss sg13_lv_nmos w=0.6u l=0.13u ng=2

* the inverter, pass gate and switched-off leaf drivers behind the receiver as one estimate. Their
* devices in its place move no tap event by more than 0.16 ps at tt, ss_cold and ff_cold, and cost a
* line bench about half its time again
xrx rx vss cparasitic c=3.2f

* the tap-side pair of the detector's enable gate
xdetector_p vdd tap vdd vdd sg13_lv_pmos w=0.4u l=0.26u ng=1
xdetector_n vss tap vss vss sg13_lv_nmos w=0.4u l=0.26u ng=1

xwire tap vss cparasitic c=4f
.ends

* load of rclk and tap 32 outside the detector: the same receiver and its estimate, and the route
* that with the detector's own 0.94 fF makes up tap 0's 4 fF
.subckt detector_tap_load tap vdd vss
xreceiver_p rx tap vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=2
xreceiver_n rx tap vss vss sg13_lv_nmos w=0.6u l=0.13u ng=2
xrx rx vss cparasitic c=3.2f
xwire tap vss cparasitic c=3.06f
.ends
