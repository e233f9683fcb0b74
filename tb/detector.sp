detector bench: phase detector alone, tap-32 edge swept against the replica clock

.include ../circuit/phase_detector.spice
.include ../circuit/starve_dac.spice
.include stage_copy.spice
.include tap_load.spice

* early is read where the logic reads it, 1.5 periods after the sampling edge
.param period=3.2n t_ref=1n t_read={t_ref + 1.5*period} t_stop={t_read + 20p}
.param td=0 en_start=0.2n
.csparam t_ref={t_ref} t_read={t_read} t_stop={t_stop} period={period}

* supplies, the detector on its own source to read its current
v_det vdd_det 0 dc {vdd}
v_bench vdd_bench 0 dc {vdd}
v_high vddh_spare 0 dc {vddh}
r_high vddh_spare 0 1meg

* starve bias from the dac at mid code
i_ref vdd_bench iref {20u*iref_scale}
r_ref_shunt vdd_bench iref 100meg
v_bias_sense vdd_dac vdd_bench dc 0
x_code0 code0 0 vdd_bench 0 sg13g2_buf_1
x_code1 code1 0 vdd_bench 0 sg13g2_buf_1
x_code2 code2 0 vdd_bench 0 sg13g2_buf_1
x_code3 code3 0 vdd_bench 0 sg13g2_buf_1
x_code4 code4 0 vdd_bench 0 sg13g2_buf_1
x_code5 code5 0 vdd_bench 0 sg13g2_buf_1
x_code6 code6 vdd_bench vdd_bench 0 sg13g2_buf_1
x_fine fine 0 vdd_bench 0 sg13g2_buf_1
x_done done 0 vdd_bench 0 sg13g2_buf_1
xdac iref code0 code1 code2 code3 code4 code5 code6 fine done vbn vbp vdd_dac 0 starve_dac
xwvbn vbn 0 cparasitic c=20f
xwvbp vbp 0 cparasitic c=20f

* the replica clock as the line makes it, from a line stage and tap buffer whose input rises at the
* sampling reference edge; the detector settles from its operating point, so the edges ahead of it
* are left out
v_ref ref_source 0 pulse(0 {vdd} {t_ref} 100p 100p {period/2 - 100p} {period})
r_ref ref_source ref_in 50
xref_stage ref_in ref_stage vbn vbp vdd_bench 0 copy_stage
xref_stage_next ref_stage ref_stage_next vbn vbp vdd_bench 0 copy_stage
xref_buffer ref_stage rclk vdd_bench 0 copy_buffer
* the replica tap's wiring in the line, and its receiver and route outside the detector
xwrclk rclk 0 cparasitic c=0.41f
xload_rclk rclk vdd_bench 0 detector_tap_load

* en rises and clear falls ahead of the sampling edge; en falls at the next falling reference
* edge, as the logic drives it, so the reference edge after the sample reaches no decision
v_en en_source 0 pwl(0 0 {en_start} 0 {en_start + 100p} {vdd} {t_ref + period/2} {vdd} {t_ref + period/2 + 100p} 0)
r_en en_source en 1k
v_clear clear_source 0 pulse({vdd} 0 {en_start} 100p 100p 100n 200n)
r_clear clear_source clear 1k

* tap 32 from a line stage and tap buffer, the stage input rising td after the reference edge
v_tap tap_source 0 pulse(0 {vdd} {t_ref + td} 100p 100p {period - 100p} 100n)
r_tap tap_source tap_in 50
xstage tap_in stage vbn vbp vdd_bench 0 copy_stage
xstage_next stage stage_next vbn vbp vdd_bench 0 copy_stage
xtap_buffer stage tap32 vdd_bench 0 copy_buffer
* tap 32's wiring in the line, and its receiver and route outside the detector
xwtap tap32 0 cparasitic c=0.41f
xload_tap32 tap32 vdd_bench 0 detector_tap_load

* device under test, early into a logic input
xdet rclk tap32 en clear early vdd_det 0 phase_detector
x_early_load early_in early vdd_bench 0 sg13g2_buf_1

.control
set num_threads=1
option method=gear reltol=1e-4
save ref_in rclk tap32 early xdet.clk xdet.ref_ramp vdd_det i(v_det) i(v_bias_sense)

let lo = 0
let hi = 0
let lo_start = 0
let hi_start = 0
let mid = 0
let n = 0
let offset = 0
let clock_lag = 0
let clk_to_early = 0
let dac_ua = 0
let det_ua = 0
let read_at = 0
let tap_at = 0
let vdd_level = 0
let tap_high = period - 100e-12

* the tran step bounds the largest step only, edges are stepped finer by the error control
* first run, tap 32 far ahead: replica clock and tap-32 delays, clock to early
let td_first = -300e-12
alterparam td = $&td_first
reset
tran 20p $&t_stop
let vdd_half = v(vdd_det)[0]/2
let const.vdd_level = v(vdd_det)[0]
meas tran t_ref1 when v(ref_in)=$&vdd_half rise=1
meas tran t_rclk when v(rclk)=$&vdd_half rise=1
meas tran t_tap32 when v(tap32)=$&vdd_half rise=1
meas tran t_early when v(early)=$&vdd_half rise=1
meas tran dac_current avg i(v_bias_sense) from=$&t_ref to=$&t_read
meas tran det_current avg i(v_det) from=$&t_ref to=$&t_read
let const.clk_to_early = (t_early - t_ref1)*1e12
let const.dac_ua = -dac_current*1e6
let const.det_ua = -det_current*1e6

* bisection on the tap-32 delay from 32 ps either side of the replica clock, early when
* tap 32 is ahead; seven steps leave a 0.5 ps bracket
let centre = td_first + t_rclk - t_tap32
let const.lo = centre - 32e-12
let const.hi = centre + 32e-12
let const.lo_start = const.lo
let const.hi_start = const.hi
let const.read_at = t_read
* the later runs move the tap source's edge by alter, which keeps the parsed circuit
while n < 7
  let const.mid = (const.lo + const.hi)/2
  let tap_start = t_ref + const.mid
  alter @v_tap[pulse] = [ 0 $&vdd_level $&tap_start 100e-12 100e-12 $&tap_high 100e-9 ]
  tran 20p $&t_stop
  let vdd_half = v(vdd_det)[0]/2
  meas tran early_end find v(early) at=$&read_at
  meas tran t_tap32 when v(tap32)=$&vdd_half rise=1
  meas tran t_rclk when v(rclk)=$&vdd_half rise=1
  meas tran t_ramp when v(xdet.ref_ramp)=$&vdd_half rise=1
  meas tran t_clk when v(xdet.clk)=$&vdd_half rise=1
  if early_end > vdd_half
    let const.lo = const.mid
  else
    let const.hi = const.mid
  end
  let const.n = const.n + 1
end

* edge times at the flip, from the last run moved by the rest of the bracket
let const.tap_at = t_tap32 + (const.lo + const.hi)/2 - const.mid
let const.offset = (const.tap_at - t_rclk)*1e12
let const.clock_lag = (t_clk - t_ramp)*1e12

* a flip that never happened leaves the search at an end of its range
if const.lo = const.lo_start
  echo bisection never read late
  let const.offset = 9999
end
if const.hi = const.hi_start
  echo bisection never read early
  let const.offset = 9999
end

echo offset_ps = $&offset
echo clk_to_early_ps = $&clk_to_early
echo clock_after_ramp_ps = $&clock_lag
echo dac_current_ua = $&dac_ua
echo detector_current_ua = $&det_ua
.endc
.end
