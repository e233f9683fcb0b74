dac_range: line span at codes 127 and 0

.param vdd=1.2 vddh=3.3 iref_scale=1.0
.include tap_load.spice

* the front-end supply is not used by this bench
vsupply_h vddh 0 {vddh}
rsupply_h vddh 0 1meg

* reference clock and its complement
vref ref_source 0 pulse({vdd} 0 0.35n 100p 100p 1.5n 3.2n)
rref ref_source ref 50
vrefb refb_source 0 pulse(0 {vdd} 0.35n 100p 100p 1.5n 3.2n)
rrefb refb_source refb 50

* logic outputs, changing on falling reference edges
* the latch starts reset, since ref and disarm are high at the operating point; one launch at
* 2.0 ns and its reset at 5.2 ns (the launch comes early, since every time step costs the same)
vlogic vlogic 0 {vdd}
varm arm_source 0 pwl(0 0 0.35n 0 0.45n {vdd} 3.55n {vdd} 3.65n 0)
vdisarm disarm_source 0 pwl(0 {vdd} 0.35n {vdd} 0.45n 0 3.55n 0 3.65n {vdd})
xbuffer_arm arm arm_source vlogic 0 sg13g2_buf_1
xbuffer_disarm disarm disarm_source vlogic 0 sg13g2_buf_1
xbuffer_op op 0 vlogic 0 sg13g2_buf_1

* code 127
vfast vdd_fast 0 {vdd}
iref_fast vdd_fast iref_fast {20u*iref_scale}
rref_fast vdd_fast iref_fast 100meg
xcode_fast0 code_fast0 vdd_fast vdd_fast 0 sg13g2_buf_1
xcode_fast1 code_fast1 vdd_fast vdd_fast 0 sg13g2_buf_1
xcode_fast2 code_fast2 vdd_fast vdd_fast 0 sg13g2_buf_1
xcode_fast3 code_fast3 vdd_fast vdd_fast 0 sg13g2_buf_1
xcode_fast4 code_fast4 vdd_fast vdd_fast 0 sg13g2_buf_1
xcode_fast5 code_fast5 vdd_fast vdd_fast 0 sg13g2_buf_1
xcode_fast6 code_fast6 vdd_fast vdd_fast 0 sg13g2_buf_1
xfine_fast fine_fast 0 vdd_fast 0 sg13g2_buf_1
xdone_fast done_fast 0 vdd_fast 0 sg13g2_buf_1
xdac_fast iref_fast code_fast0 code_fast1 code_fast2 code_fast3 code_fast4 code_fast5 code_fast6 fine_fast done_fast vbn_fast vbp_fast vdd_fast 0 starve_dac
xline_fast ref refb ref refb arm disarm op 0 vlogic vbn_fast vbp_fast
+ fast_tap0 fast_tap1 fast_tap2 fast_tap3 fast_tap4 fast_tap5 fast_tap6 fast_tap7 fast_tap8 fast_tap9 fast_tap10 fast_tap11 fast_tap12 fast_tap13 fast_tap14 fast_tap15 fast_tap16 fast_tap17 fast_tap18 fast_tap19 fast_tap20 fast_tap21 fast_tap22 fast_tap23 fast_tap24 fast_tap25 fast_tap26 fast_tap27 fast_tap28 fast_tap29 fast_tap30 fast_tap31 fast_tap32 fast_rclk
+ vdd_fast 0 delay_line
xload_fast0 fast_tap0 vdd_fast 0 tap_load
xload_fast1 fast_tap1 vdd_fast 0 tap_load
xload_fast2 fast_tap2 vdd_fast 0 tap_load
xload_fast3 fast_tap3 vdd_fast 0 tap_load
xload_fast4 fast_tap4 vdd_fast 0 tap_load
xload_fast5 fast_tap5 vdd_fast 0 tap_load
xload_fast6 fast_tap6 vdd_fast 0 tap_load
xload_fast7 fast_tap7 vdd_fast 0 tap_load
xload_fast8 fast_tap8 vdd_fast 0 tap_load
xload_fast9 fast_tap9 vdd_fast 0 tap_load
xload_fast10 fast_tap10 vdd_fast 0 tap_load
xload_fast11 fast_tap11 vdd_fast 0 tap_load
xload_fast12 fast_tap12 vdd_fast 0 tap_load
xload_fast13 fast_tap13 vdd_fast 0 tap_load
xload_fast14 fast_tap14 vdd_fast 0 tap_load
xload_fast15 fast_tap15 vdd_fast 0 tap_load
xload_fast16 fast_tap16 vdd_fast 0 tap_load
xload_fast17 fast_tap17 vdd_fast 0 tap_load
xload_fast18 fast_tap18 vdd_fast 0 tap_load
xload_fast19 fast_tap19 vdd_fast 0 tap_load
xload_fast20 fast_tap20 vdd_fast 0 tap_load
xload_fast21 fast_tap21 vdd_fast 0 tap_load
xload_fast22 fast_tap22 vdd_fast 0 tap_load
xload_fast23 fast_tap23 vdd_fast 0 tap_load
xload_fast24 fast_tap24 vdd_fast 0 tap_load
xload_fast25 fast_tap25 vdd_fast 0 tap_load
xload_fast26 fast_tap26 vdd_fast 0 tap_load
xload_fast27 fast_tap27 vdd_fast 0 tap_load
xload_fast28 fast_tap28 vdd_fast 0 tap_load
xload_fast29 fast_tap29 vdd_fast 0 tap_load
xload_fast30 fast_tap30 vdd_fast 0 tap_load
xload_fast31 fast_tap31 vdd_fast 0 tap_load
xload_fast32 fast_tap32 vdd_fast 0 tap_load

* code 0
vslow vdd_slow 0 {vdd}
iref_slow vdd_slow iref_slow {20u*iref_scale}
rref_slow vdd_slow iref_slow 100meg
xcode_slow0 code_slow0 0 vdd_slow 0 sg13g2_buf_1
xcode_slow1 code_slow1 0 vdd_slow 0 sg13g2_buf_1
xcode_slow2 code_slow2 0 vdd_slow 0 sg13g2_buf_1
xcode_slow3 code_slow3 0 vdd_slow 0 sg13g2_buf_1
xcode_slow4 code_slow4 0 vdd_slow 0 sg13g2_buf_1
xcode_slow5 code_slow5 0 vdd_slow 0 sg13g2_buf_1
xcode_slow6 code_slow6 0 vdd_slow 0 sg13g2_buf_1
xfine_slow fine_slow 0 vdd_slow 0 sg13g2_buf_1
xdone_slow done_slow 0 vdd_slow 0 sg13g2_buf_1
xdac_slow iref_slow code_slow0 code_slow1 code_slow2 code_slow3 code_slow4 code_slow5 code_slow6 fine_slow done_slow vbn_slow vbp_slow vdd_slow 0 starve_dac
xline_slow ref refb ref refb arm disarm op 0 vlogic vbn_slow vbp_slow
+ slow_tap0 slow_tap1 slow_tap2 slow_tap3 slow_tap4 slow_tap5 slow_tap6 slow_tap7 slow_tap8 slow_tap9 slow_tap10 slow_tap11 slow_tap12 slow_tap13 slow_tap14 slow_tap15 slow_tap16 slow_tap17 slow_tap18 slow_tap19 slow_tap20 slow_tap21 slow_tap22 slow_tap23 slow_tap24 slow_tap25 slow_tap26 slow_tap27 slow_tap28 slow_tap29 slow_tap30 slow_tap31 slow_tap32 slow_rclk
+ vdd_slow 0 delay_line
xload_slow0 slow_tap0 vdd_slow 0 tap_load
xload_slow1 slow_tap1 vdd_slow 0 tap_load
xload_slow2 slow_tap2 vdd_slow 0 tap_load
xload_slow3 slow_tap3 vdd_slow 0 tap_load
xload_slow4 slow_tap4 vdd_slow 0 tap_load
xload_slow5 slow_tap5 vdd_slow 0 tap_load
xload_slow6 slow_tap6 vdd_slow 0 tap_load
xload_slow7 slow_tap7 vdd_slow 0 tap_load
xload_slow8 slow_tap8 vdd_slow 0 tap_load
xload_slow9 slow_tap9 vdd_slow 0 tap_load
xload_slow10 slow_tap10 vdd_slow 0 tap_load
xload_slow11 slow_tap11 vdd_slow 0 tap_load
xload_slow12 slow_tap12 vdd_slow 0 tap_load
xload_slow13 slow_tap13 vdd_slow 0 tap_load
xload_slow14 slow_tap14 vdd_slow 0 tap_load
xload_slow15 slow_tap15 vdd_slow 0 tap_load
xload_slow16 slow_tap16 vdd_slow 0 tap_load
xload_slow17 slow_tap17 vdd_slow 0 tap_load
xload_slow18 slow_tap18 vdd_slow 0 tap_load
xload_slow19 slow_tap19 vdd_slow 0 tap_load
xload_slow20 slow_tap20 vdd_slow 0 tap_load
xload_slow21 slow_tap21 vdd_slow 0 tap_load
xload_slow22 slow_tap22 vdd_slow 0 tap_load
xload_slow23 slow_tap23 vdd_slow 0 tap_load
xload_slow24 slow_tap24 vdd_slow 0 tap_load
xload_slow25 slow_tap25 vdd_slow 0 tap_load
xload_slow26 slow_tap26 vdd_slow 0 tap_load
xload_slow27 slow_tap27 vdd_slow 0 tap_load
xload_slow28 slow_tap28 vdd_slow 0 tap_load
xload_slow29 slow_tap29 vdd_slow 0 tap_load
xload_slow30 slow_tap30 vdd_slow 0 tap_load
xload_slow31 slow_tap31 vdd_slow 0 tap_load
xload_slow32 slow_tap32 vdd_slow 0 tap_load

* the operating point does not converge at ss_cold without a start for the dac nodes
.nodeset v(iref_fast)=0.45 v(iref_slow)=0.45 v(xdac_fast.gate)=0.3 v(xdac_slow.gate)=0.3
.nodeset v(vbp_fast)=0.4 v(vbp_slow)=0.7 v(vbn_fast)=0.7 v(vbn_slow)=0.45

* the run stops once the slow line's tap 32 is past mid-swing, or 10.5 ns after the launch, so a
* line much slower than 8 ns leaves its measure unmet; the fast line is done long before
.control
set num_threads=1
save v(fast_tap0) v(fast_tap32) v(slow_tap0) v(slow_tap32) v(vdd_fast)
stop when v(slow_tap32) > 0.9
tran 10p 12.5n
let half = v(vdd_fast)[0]/2

* launched edge, tap 0 to tap 32
meas tran fast_tap0 when v(fast_tap0)=$&half rise=1
meas tran fast_tap32 when v(fast_tap32)=$&half rise=1
meas tran slow_tap0 when v(slow_tap0)=$&half rise=1
meas tran slow_tap32 when v(slow_tap32)=$&half rise=1
let delay_max_code_ns = (fast_tap32 - fast_tap0)*1e9
let delay_min_code_ns = (slow_tap32 - slow_tap0)*1e9
print delay_max_code_ns
print delay_min_code_ns
.endc
.end
