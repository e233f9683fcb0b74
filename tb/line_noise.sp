line noise: stage noise at its switching point and the edge slope, for a tap-32 jitter estimate

.include tap_load.spice
.include stage_copy.spice

.param vdd=1.2 vddh=3.3 iref_scale=1.0

* the noise analysis runs on the sparse solver, since klu breaks it
.option sparse

* bias at a code near the typical calibrated one, the line idle as its load
vdd vdd 0 {vdd}
vspare vddh_spare 0 {vddh}
rspare vddh_spare 0 1meg
iref vdd iref {20u*iref_scale}
rsource vdd iref 10meg
vcode0 code0 0 {vdd}
vcode1 code1 0 {vdd}
vcode2 code2 0 {vdd}
vcode3 code3 0 {vdd}
vcode4 code4 0 0
vcode5 code5 0 0
vcode6 code6 0 0
vfine fine 0 0
vdone done 0 {vdd}
xdac iref code0 code1 code2 code3 code4 code5 code6 fine done vbn vbp vdd 0 starve_dac
vref ref 0 0
vrefb refb 0 {vdd}
vcontrol disarm 0 {vdd}
vzero arm 0 0
vop op 0 0
xline ref refb ref refb arm disarm op 0 vdd vbn vbp tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11
+ tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27
+ tap28 tap29 tap30 tap31 tap32 rclk vdd 0 delay_line
xload32 tap32 vdd 0 tap_load


* one stage held at its switching point by a slow feedback, loaded as in the line
xnoisy in out vbn vbp vdd 0 copy_stage
xnext out next vbn vbp vdd 0 copy_stage
xbuffer out tap vdd 0 copy_buffer
xtapload tap vdd 0 tap_load
rfeedback out in 1g
cfeedback in acground 1u
vac acground 0 dc 0 ac 1

* the same stage switching, for its slope
vstep step_s 0 pulse(0 {vdd} 0.5n 100p 100p 2.5n 6n)
rstep step_s step 50
xfirst step driven vbn vbp vdd 0 copy_stage
xslope driven sloped vbn vbp vdd 0 copy_stage
xslopenext sloped slopednext vbn vbp vdd 0 copy_stage
xslopebuffer sloped slopedtap vdd 0 copy_buffer
xslopeload slopedtap vdd 0 tap_load

.control
set num_threads=1
noise v(out) vac dec 20 1e5 1e11
setplot noise2
let noise_rms = onoise_total
setplot noise1
tran 5p 6n
let low = 0.45*v(vdd)[0]
let high = 0.55*v(vdd)[0]
meas tran t_low when v(sloped)=$&low rise=1
meas tran t_high when v(sloped)=$&high rise=1
meas tran t_fall_high when v(sloped)=$&high fall=1
meas tran t_fall_low when v(sloped)=$&low fall=1
let slope_rise = (high - low)/(t_high - t_low)
let slope_fall = (high - low)/(t_fall_low - t_fall_high)
let stage_jitter = noise2.noise_rms/(0.5*(slope_rise + slope_fall))
let tap32_jitter_ps = sqrt(33)*stage_jitter*1e12
let stage_noise_mv = noise2.noise_rms*1e3
print stage_noise_mv slope_rise slope_fall tap32_jitter_ps
.endc
.end
