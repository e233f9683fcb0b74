ullage-gate starve bias from power-up: DAC at the reset code with the line and replica on its outputs

.param vdd=1.2 iref_scale=1.0
.param t_ramp=5n

* supplies and the reference current reach their range together in t_ramp
vdd vdd 0 pwl(0 0 {t_ramp} {vdd})
iref vdd iref pwl(0 0 {t_ramp} {20u*iref_scale})
rirefsource vdd iref 10meg

* reset state of the logic: code 64, fine and done low, line and replica held reset
vhigh high 0 pwl(0 0 {t_ramp} {vdd})
xdac iref 0 0 0 0 0 0 high 0 0 vbn vbp vdd 0 starve_dac
xwvbn vbn 0 cparasitic c=20f
xwvbp vbp 0 cparasitic c=20f
xline 0 high 0 high 0 high 0 0 high vbn vbp
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16
+ tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 rclk
+ vdd 0 delay_line

* copies of one stage's starve devices, drains held at mid-supply, read the stage currents
vmid mid 0 {vdd/2}
xprobe_p probe_p vbp vdd vdd sg13_lv_pmos w=9.2u l=0.2u ng=4
vprobe_p probe_p mid 0
xprobe_n probe_n vbn 0 0 sg13_lv_nmos w=3.7u l=0.26u ng=4
vprobe_n mid probe_n 0

.control
set num_threads=1
option noopiter
tran 1n 3u uic
let t_end = 3e-6
meas tran source_final find i(vprobe_p) at=$&t_end
meas tran sink_final find i(vprobe_n) at=$&t_end
let source_low = 0.999*source_final
let source_high = 1.001*source_final
let sink_low = 0.999*sink_final
let sink_high = 1.001*sink_final
* the last time each current crosses either edge of its 0.1 % band
meas tran t_source_low when i(vprobe_p)=$&source_low cross=last
meas tran t_sink_low when i(vprobe_n)=$&sink_low cross=last
let t_settle = max(t_source_low, t_sink_low)
let settle_ns = t_settle*1e9
* neither current leaves the band again on the high side
meas tran source_peak max i(vprobe_p) from=$&t_settle to=$&t_end
meas tran sink_peak max i(vprobe_n) from=$&t_settle to=$&t_end
let inside_band = (source_peak le source_high) and (sink_peak le sink_high)
print source_final
print sink_final
print settle_ns
print inside_band
.endc
.end
