ullage-gate whole circuit: calibration with the logic, then operation with two photons

.include ../circuit/ullage_gate.spice
.include spad.spice
.include macro_bench.spice

.param vdd=1.2 vddh=3.3 iref_scale=1.0
.param open_tap=10 close_tap=16 photon_time=1.2n
.param period=3.2n step={period/32} v_bd=20 v_ex=2.5

* schedule: reset, start, then operation from t_run on; done comes 44 periods after start, near
* 142.8 ns, op 12 periods later, near 181.2 ns, whatever the corner, since the logic counts reference
* cycles, and the gate is in use from the 17th rising edge after done, near 195.45 ns
.param t_start=2n t_run=195.6n
.param t_inside={t_run + 4*period} t_outside={t_run + 6*period}

* logic in Icarus
vrst rst_source 0 pwl(0 0 1n 0 1.1n {vdd})
vstart start 0 pwl(0 0 {t_start} 0 {t_start + 100p} {vdd})
aadc [ref_clk rst_source start early] [d_ref d_rst d_start d_early] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
alogic [d_early d_start d_rst d_ref]
+ [d_clear d_en d_op d_disarm d_arm d_done d_fine d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0] ullage
.model ullage d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ullage_cosim.vvp"] delay=100p
adac [d_clear d_en d_op d_disarm d_arm d_done d_fine d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0]
+ [clear en op disarm arm done fine code6 code5 code4 code3 code2 code1 code0] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=80p t_fall=80p

* count clear: high until operation, then before each photon
vclr clr_source 0 pwl(0 {vdd} {t_run} {vdd} {t_run + 100p} 0
+ {t_inside - 2*period} 0 {t_inside - 2*period + 100p} {vdd} {t_inside - 1.5*period} {vdd} {t_inside - 1.5*period + 100p} 0
+ {t_outside - 1.5*period} 0 {t_outside - 1.5*period + 100p} {vdd} {t_outside - period} {vdd} {t_outside - period + 100p} 0)
rclr clr_source clr 200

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

* the selected taps as node voltages, for the control block, which cannot read .param values
vopen_tap open_tap_value 0 {open_tap}
vclose_tap close_tap_value 0 {close_tap}

* The analysis and the measurements are in the control block, which reads the schedule below in
* step with the .param lines above. A .tran line as well would run the circuit a second time in
* batch mode.
.control
set num_threads=1
save vdd ref_clk start done op early clr count spad photon xdut.tap0 xdut.tap32 i(vdd) fine
+ xdut.arm_b xdut.rclk
+ v.xdut.vsupply_dac#branch v.xdut.vsupply_line#branch v.xdut.vsupply_detector#branch
+ v.xdut.vsupply_gate#branch v.xdut.vsupply_front#branch v.xdut.vsupply_buffers#branch
+ code6 code5 code4 code3 code2 code1 code0 open_tap_value close_tap_value
let period = 3.2e-9
let t_run = 195.6e-9
let t_stop = t_run + 6.5*period + 0.6e-9
* the operating point goes straight to gmin stepping: the direct Newton start found no
* solution for the whole circuit at ss_cold
option noopiter
* the bias lines need a relative tolerance of 1e-4, since a millivolt on them moves the span by up to
* 30 ps at ff_cold. ngspice cuts trtol to 1 where XSPICE parts are present, and xtrtol sets it back
* to 7, which moved the span readings by at most 4 ps at ff_cold and shortened the run by 31 percent
option reltol=1e-4 xtrtol=7
tran 50p $&t_stop

let vdd_level = v(vdd)[0]
let half = vdd_level/2
let open_tap = v(open_tap_value)[0]
let close_tap = v(close_tap_value)[0]
let t_power = t_run + period
let t_power_end = t_power + period
* span and spad-node edges in the outside photon's period, which no clr pulse reaches and whose
* photon finds the SPAD disarmed
let t_span = t_run + 5*period
let t_span_late = t_span + period/2
let t_ref_from = t_span - period
let t_open_from = t_span + open_tap*period/32
let t_inside = t_run + 4*period
let t_outside = t_run + 6*period
let t_in_from = t_inside - period
let t_out_from = t_outside - period
let t_idle_from = t_run + 200e-12
let t_idle_to = t_inside - 2*period
let t_in_read = t_inside + period/2
let t_out_read = t_outside + period/2

* calibration
meas tran t_started when v(start)=$&half rise=1
meas tran t_done when v(done)=$&half rise=1
let cal_cycles = (t_done - t_started)/period
meas tran t_op when v(op)=$&half rise=1
meas tran t_use when v(ref_clk)=$&half rise=17 td=$&t_done
let operation_cycles = (t_use - t_started)/period

* span before calibration, on the first launch at code 64, and after it, in operation
meas tran t_tap0_first when v(xdut.tap0)=$&half rise=1
meas tran t_tap32_first when v(xdut.tap32)=$&half rise=1
let span_error_before_ps = (t_tap32_first - t_tap0_first - period)*1e12
meas tran t_tap0 when v(xdut.tap0)=$&half rise=1 td=$&t_span
meas tran t_tap32 when v(xdut.tap32)=$&half rise=1 td=$&t_span_late
let span_error_ps = (t_tap32 - t_tap0 - period)*1e12

* span in every period in which the gate is in use, from its first launch to the end of the run;
* a missed edge leaves the count short, which its own row catches
let t_from = t_use
let span_periods = 0
let span_error_operation_ps = 0
let t_last = t_stop - period - 0.3e-9
while t_from lt t_last
  meas tran t_period_tap0 when v(xdut.tap0)=$&half rise=1 td=$&t_from
  if t_period_tap0 le t_from
    break
  end
  if t_period_tap0 gt t_last
    break
  end
  let t_period_from = t_period_tap0 + period/2
  meas tran t_period_tap32 when v(xdut.tap32)=$&half rise=1 td=$&t_period_from
  if t_period_tap32 le t_period_from
    break
  end
  let period_error_ps = (t_period_tap32 - t_period_tap0 - period)*1e12
  echo span period $&span_periods error $&period_error_ps ps at $&t_period_tap0
  if abs(period_error_ps) gt abs(span_error_operation_ps)
    let span_error_operation_ps = period_error_ps
  end
  let span_periods = span_periods + 1
  let t_from = t_period_from
end

* replica clock against tap 0 on the last launch of the search (the eighth), each from its own
* reference edge
meas tran t_arm_last when v(xdut.arm_b)=$&half rise=8
meas tran t_launch when v(ref_clk)=$&half rise=1 td=$&t_arm_last
meas tran t_tap0_launch when v(xdut.tap0)=$&half rise=1 td=$&t_arm_last
let t_sample_from = t_launch + period/2
meas tran t_sample when v(ref_clk)=$&half rise=1 td=$&t_sample_from
meas tran t_rclk when v(xdut.rclk)=$&half rise=1 td=$&t_sample_from
let replica_error_ps = ((t_rclk - t_sample) - (t_tap0_launch - t_launch))*1e12

* every decision of the search: the setting launched, in half-LSB steps, its span, and tap 32 behind
* rclk at the sample, negative where the detector sees a line shorter than a period. The other result
* of the nearest decision is its own setting where the line came out short, else the setting below
let setting_wave = (v(fine) gt half) + 2*(v(code0) gt half) + 4*(v(code1) gt half) + 8*(v(code2) gt half)
+ + 16*(v(code3) gt half) + 32*(v(code4) gt half) + 64*(v(code5) gt half) + 128*(v(code6) gt half)
let launch = 1
let nearest_margin_ps = 1e3
let other_value = -1
while launch le 8
  meas tran t_decision_arm when v(xdut.arm_b)=$&half rise=$&launch
  meas tran t_decision_launch when v(ref_clk)=$&half rise=1 td=$&t_decision_arm
  meas tran t_decision_tap0 when v(xdut.tap0)=$&half rise=1 td=$&t_decision_arm
  let t_decision_from = t_decision_launch + period/2
  meas tran t_decision_rclk when v(xdut.rclk)=$&half rise=1 td=$&t_decision_from
  meas tran t_decision_tap32 when v(xdut.tap32)=$&half rise=1 td=$&t_decision_from
  meas tran decision_value find setting_wave at=$&t_decision_launch
  let decision_span_ps = (t_decision_tap32 - t_decision_tap0 - period)*1e12
  let decision_margin_ps = (t_decision_tap32 - t_decision_rclk)*1e12
  echo decision $&launch setting $&decision_value span error $&decision_span_ps ps margin $&decision_margin_ps ps
  if abs(decision_margin_ps) lt abs(nearest_margin_ps)
    let nearest_margin_ps = decision_margin_ps
    let other_value = decision_value - (decision_margin_ps ge 0)
  end
  let launch = launch + 1
end

* window origin and insertion delay from the reference edge that launched the tap 0 edge
meas tran t_ref when v(ref_clk)=$&half rise=1 td=$&t_ref_from
* the spad node crosses half the excess bias, v_ex/2
meas tran t_opening when v(spad)=1.25 fall=1 td=$&t_open_from
meas tran t_closing when v(spad)=1.25 rise=1 td=$&t_opening
let spad_gate_ns = (t_closing - t_opening)*1e9
let insertion_delay_ns = (t_opening - open_tap*(t_tap32 - t_tap0)/32 - t_ref)*1e9

* power of the macro and the reference current over one idle period, ahead of the first clr pulse;
* the bench's post step adds the logic's own, from a run of its kit cells, to make the core power
meas tran core_current avg i(vdd) from=$&t_power to=$&t_power_end
let analog_power_uw = -core_current*vdd_level*1e6
* by block, from the macro's supply monitors; the rest of the core power is the reference
* current iref, which the bench draws from vdd
meas tran dac_current avg i(v.xdut.vsupply_dac) from=$&t_power to=$&t_power_end
let power_dac_uw = dac_current*vdd_level*1e6
meas tran line_current avg i(v.xdut.vsupply_line) from=$&t_power to=$&t_power_end
let power_line_uw = line_current*vdd_level*1e6
meas tran detector_current avg i(v.xdut.vsupply_detector) from=$&t_power to=$&t_power_end
let power_detector_uw = detector_current*vdd_level*1e6
meas tran gate_current avg i(v.xdut.vsupply_gate) from=$&t_power to=$&t_power_end
let power_gate_uw = gate_current*vdd_level*1e6
meas tran front_current avg i(v.xdut.vsupply_front) from=$&t_power to=$&t_power_end
let power_front_uw = front_current*vdd_level*1e6
meas tran buffers_current avg i(v.xdut.vsupply_buffers) from=$&t_power to=$&t_power_end
let power_buffers_uw = buffers_current*vdd_level*1e6

* photons: one at photon_time from the origin, then one 200 ps ahead of the opening
meas tran t_photon_in when v(photon)=0.5 rise=1 td=$&t_in_from
meas tran t_photon_out when v(photon)=0.5 rise=1 td=$&t_out_from
let photon_lag = t_photon_in - t_opening + open_tap*(t_tap32 - t_tap0)/32
let photon_from_origin_ns = (photon_lag - period*floor(photon_lag/period))*1e9
meas tran count_idle max v(count) from=$&t_idle_from to=$&t_idle_to
meas tran count_inside find v(count) at=$&t_in_read
meas tran count_outside find v(count) at=$&t_out_read

let fine_value = v(fine)[length(time) - 1] gt half
let code_value = 0
let weight = 1
foreach name code0 code1 code2 code3 code4 code5 code6
  let code_value = code_value + (v($name)[length(time) - 1] gt half) * weight
  let weight = weight * 2
end
let photon_counted = count_inside gt half
let idle_counted = count_idle gt half
let outside_counted = count_outside gt half
* the inside photon against the measured gate edges at the spad node, taken modulo the period
* since the gate repeats every period; lead is the time from the opening (negative ahead of it),
* lag the time to the closing (negative after it). A photon 200 ps inside both edges must count and
* one 200 ps outside must not. The bench places photons to within 10 ps (its digital timing and the
* period-to-period movement of the gate), so a photon set on the 200 ps line is judged against 190 ps.
let width = t_closing - t_opening
let offset = (t_photon_in - t_opening) - period*floor((t_photon_in - t_opening)/period)
let in_gate = offset lt width
let lead = (offset - period*(1 - in_gate))*1e9
let lag = (width - offset)*1e9
let expected = (lead ge 0.19) and (lag ge 0.19)
let decided = expected or ((lead le -0.19) and (lag le -0.19))
let function_ok = (t_op lt t_use) and (t_use lt t_run) and decided and (photon_counted eq expected) and not idle_counted and not outside_counted
print cal_cycles
print operation_cycles
print span_error_before_ps
print span_error_ps
print span_error_operation_ps
print span_periods
print replica_error_ps
print nearest_margin_ps
print other_value
print spad_gate_ns
print insertion_delay_ns
print analog_power_uw
print power_dac_uw
print power_line_uw
print power_detector_uw
print power_gate_uw
print power_front_uw
print power_buffers_uw
print photon_from_origin_ns
print lead
print lag
print code_value
print fine_value
print photon_counted
print idle_counted
print outside_counted
print function_ok
.endc
.end
