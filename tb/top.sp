ullage-gate whole circuit: calibration with the logic, then operation with two photons

.include ../circuit/ullage_gate.spice
.include spad.spice

.param vdd=1.2 vddh=3.3 iref_scale=1.0
.param open_tap=10 close_tap=16 photon_time=1.2n
.param period=3.2n step={period/32} v_bd=20 v_ex=2.5

* schedule: reset, start, then operation from t_run on; done is due near 151 ns
.param t_start=6n t_run=157.2n
.param t_power={t_run + 2*period} t_span={t_run + 3*period}
.param t_inside={t_run + 7*period} t_outside={t_run + 9*period}
.param t_stop={t_run + 10*period + 1.5n}

* supplies and the reference
vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
vcathode cathode 0 {v_bd + v_ex}
vref ref_source 0 pulse(0 {vdd} 0.2n 100p 100p 1.5n {period})
rref ref_source ref_clk 50
iref vdd iref {20u*iref_scale}
rirefsource vdd iref 10meg

* logic in Icarus
vrst rst_source 0 pwl(0 0 5n 0 5.1n {vdd})
vstart start 0 pwl(0 0 {t_start} 0 {t_start + 100p} {vdd})
aadc [ref_clk rst_source start early] [d_ref d_rst d_start d_early] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
alogic [d_early d_start d_rst d_ref]
+ [d_clear d_en d_op d_disarm d_arm d_done d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0] ullage
.model ullage d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ullage_cosim.vvp"] delay=100p
adac [d_clear d_en d_op d_disarm d_arm d_done d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0]
+ [clear en op disarm arm done code6 code5 code4 code3 code2 code1 code0] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=80p t_fall=80p

* tap selects, static
vosel0 osel0_s 0 {vdd*(floor(open_tap/1) - 2*floor(open_tap/2))}
rosel0 osel0_s osel0 1k
vosel1 osel1_s 0 {vdd*(floor(open_tap/2) - 2*floor(open_tap/4))}
rosel1 osel1_s osel1 1k
vosel2 osel2_s 0 {vdd*(floor(open_tap/4) - 2*floor(open_tap/8))}
rosel2 osel2_s osel2 1k
vosel3 osel3_s 0 {vdd*(floor(open_tap/8) - 2*floor(open_tap/16))}
rosel3 osel3_s osel3 1k
vosel4 osel4_s 0 {vdd*(floor(open_tap/16) - 2*floor(open_tap/32))}
rosel4 osel4_s osel4 1k
vcsel0 csel0_s 0 {vdd*(floor(close_tap/1) - 2*floor(close_tap/2))}
rcsel0 csel0_s csel0 1k
vcsel1 csel1_s 0 {vdd*(floor(close_tap/2) - 2*floor(close_tap/4))}
rcsel1 csel1_s csel1 1k
vcsel2 csel2_s 0 {vdd*(floor(close_tap/4) - 2*floor(close_tap/8))}
rcsel2 csel2_s csel2 1k
vcsel3 csel3_s 0 {vdd*(floor(close_tap/8) - 2*floor(close_tap/16))}
rcsel3 csel3_s csel3 1k
vcsel4 csel4_s 0 {vdd*(floor(close_tap/16) - 2*floor(close_tap/32))}
rcsel4 csel4_s csel4 1k

* count clear: high until operation, then before each photon
vclr clr_source 0 pwl(0 {vdd} {t_run} {vdd} {t_run + 100p} 0
+ {t_inside - 2*period} 0 {t_inside - 2*period + 100p} {vdd} {t_inside - 1.5*period} {vdd} {t_inside - 1.5*period + 100p} 0
+ {t_outside - 1.5*period} 0 {t_outside - 1.5*period + 100p} {vdd} {t_outside - period} {vdd} {t_outside - period + 100p} 0)
rclr clr_source clr 200

* the macro
xdut ref_clk iref code0 code1 code2 code3 code4 code5 code6 done arm disarm op en clear
+ osel0 osel1 osel2 osel3 osel4 csel0 csel1 csel2 csel3 csel4 clr early count spad vdd vddh 0 ullage_gate
xwspad spad 0 cparasitic c=10f
xspad cathode spad photon 0 spad_model v_bd={v_bd}
xcount count_out count vdd 0 sg13g2_buf_1

* photons, timed from the spad-node opening one period earlier: the origin lies open_tap
* steps ahead of the opening, so a photon at origin + t lags that opening by
* period - open_tap*step + t. The timing is digital, since analog delay lines stall the solver.
aspadlevel [spad] [spad_high] spad_level
.model spad_level adc_bridge in_low=1.25 in_high=1.25 rise_delay=1p fall_delay=1p
aopened spad_high opened open_inverter
.model open_inverter d_inverter rise_delay=1p fall_delay=1p
alate opened late delay_inside
.model delay_inside d_buffer rise_delay={period-open_tap*step+photon_time} fall_delay={period-open_tap*step+photon_time}
alateout opened late_out delay_outside
.model delay_outside d_buffer rise_delay={period-200p} fall_delay={period-200p}
alater late later delay_width
alaterout late_out later_out delay_width
.model delay_width d_inverter rise_delay=20p fall_delay=20p
vwindow_in window_in 0 pwl(0 0 {t_inside - period} 0 {t_inside - period + 10p} 1 {t_inside} 1 {t_inside + 10p} 0)
vwindow_out window_out 0 pwl(0 0 {t_outside - period} 0 {t_outside - period + 10p} 1 {t_outside} 1 {t_outside + 10p} 0)
awindows [window_in window_out] [window_in_d window_out_d] window_level
.model window_level adc_bridge in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p
ainside [late later window_in_d] photon_inside photon_and
aoutside [late_out later_out window_out_d] photon_outside photon_and
.model photon_and d_and rise_delay=1p fall_delay=1p
aphoton [photon_inside photon_outside] photon_d photon_or
.model photon_or d_or rise_delay=1p fall_delay=1p
aphotonout [photon_d] [photon] photon_out
.model photon_out dac_bridge out_low=0 out_high=1 t_rise=10p t_fall=10p
rphoton photon 0 1k

.tran 50p {t_stop}

* calibration
.meas tran vdd_level avg v(vdd) from=1n to=2n
.meas tran t_started when v(start)={vdd/2} rise=1
.meas tran t_done when v(done)={vdd/2} rise=1
.meas tran cal_cycles param='(t_done - t_started)/period'

* span before calibration, on the first launch at code 64, and after it, in operation
.meas tran t_tap0_first when v(xdut.tap0)={vdd/2} rise=1
.meas tran t_tap32_first when v(xdut.tap32)={vdd/2} rise=1
.meas tran span_error_before_ps param='(t_tap32_first - t_tap0_first - period)*1e12'
.meas tran t_tap0 when v(xdut.tap0)={vdd/2} rise=1 td={t_span}
.meas tran t_tap32 when v(xdut.tap32)={vdd/2} rise=1 td={t_span + period/2}
.meas tran span_error_ps param='(t_tap32 - t_tap0 - period)*1e12'

* window origin and insertion delay from the reference edge that launched the tap 0 edge
.meas tran t_ref when v(ref_clk)={vdd/2} rise=1 td={t_span - period}
.meas tran t_opening when v(spad)={v_ex/2} fall=1 td={t_span + open_tap*step}
.meas tran t_closing when v(spad)={v_ex/2} rise=1 td={t_span + open_tap*step}
.meas tran spad_gate_ns param='(t_closing - t_opening)*1e9'
.meas tran insertion_delay_ns param='(t_opening - open_tap*(t_tap32 - t_tap0)/32 - t_ref)*1e9'

* power over four idle periods
.meas tran core_current avg i(vdd) from={t_power} to={t_power + 4*period}
.meas tran core_power_uw param='-core_current*vdd*1e6'

* photons: one at photon_time from the origin, then one 200 ps ahead of the opening
.meas tran t_photon_in when v(photon)=0.5 rise=1 td={t_inside - period}
.meas tran t_photon_out when v(photon)=0.5 rise=1 td={t_outside - period}
.meas tran photon_lag param='t_photon_in - t_opening + open_tap*(t_tap32 - t_tap0)/32'
.meas tran photon_from_origin_ns param='(photon_lag - period*floor(photon_lag/period))*1e9'
.meas tran count_idle max v(count) from={t_run + 200p} to={t_inside - 2*period}
.meas tran count_inside find v(count) at={t_inside + period/2}
.meas tran count_outside find v(count) at={t_outside + period/2}

.control
set num_threads=1
save ref_clk start done early clr count spad photon xdut.tap0 xdut.tap32 i(vdd) code6 code5 code4 code3 code2 code1 code0
run
let code_value = 0
let weight = 1
foreach name code0 code1 code2 code3 code4 code5 code6
  let code_value = code_value + (v($name)[length(time) - 1] gt vdd_level/2) * weight
  let weight = weight * 2
end
let photon_counted = count_inside gt vdd_level/2
let idle_counted = count_idle gt vdd_level/2
let outside_counted = count_outside gt vdd_level/2
let lead = photon_from_origin_ns - open_tap*0.1
let lag = close_tap*0.1 - photon_from_origin_ns
let expected = (lead ge 0.2) and (lag ge 0.2)
let decided = (lead ge 0.2 and lag ge 0.2) or (lead le -0.2) or (lag le -0.2)
let function_ok = (t_done lt t_run) and decided and (photon_counted eq expected) and not idle_counted and not outside_counted
print code_value photon_counted idle_counted outside_counted
print function_ok
.endc
.end
