ullage-gate whole circuit held at one setting: done, then operation as the logic sequences them

.include ../circuit/ullage_gate.spice
.include spad.spice
.include macro_bench.spice

.param vdd=1.2 vddh=3.3 iref_scale=1.0
.param open_tap=10 close_tap=16
.param period=3.2n v_bd=20 v_ex=2.5

* the setting that a search left, as code and fine bit
.param held_code=13 held_fine=1

* the logic's sequence from the end of the search: its outputs move 100 ps after a falling reference
* edge with 80 ps edges. done rises two periods into the run, op_wait periods later the line carries
* the reference (arm and op rise, disarm and clear fall), and the gate is in use from the first launch
* use_wait periods after done
.param op_wait=12 use_wait=16
.param t_done={1.95n + 2*period} t_op={op_wait*period + t_done} t_use={use_wait*period + t_done}
.param edge=80p

* code and fine bit, static
vcode0 code0_s 0 {vdd*(floor(held_code/1) - 2*floor(held_code/2))}
rcode0 code0_s code0 200
vcode1 code1_s 0 {vdd*(floor(held_code/2) - 2*floor(held_code/4))}
rcode1 code1_s code1 200
vcode2 code2_s 0 {vdd*(floor(held_code/4) - 2*floor(held_code/8))}
rcode2 code2_s code2 200
vcode3 code3_s 0 {vdd*(floor(held_code/8) - 2*floor(held_code/16))}
rcode3 code3_s code3 200
vcode4 code4_s 0 {vdd*(floor(held_code/16) - 2*floor(held_code/32))}
rcode4 code4_s code4 200
vcode5 code5_s 0 {vdd*(floor(held_code/32) - 2*floor(held_code/64))}
rcode5 code5_s code5 200
vcode6 code6_s 0 {vdd*(floor(held_code/64) - 2*floor(held_code/128))}
rcode6 code6_s code6 200
vfine fine_s 0 {vdd*held_fine}
rfine fine_s fine 200

* the sequence
vdone done_s 0 pwl(0 0 {t_done} 0 {t_done + edge} {vdd})
rdone done_s done 200
varm arm_s 0 pwl(0 0 {t_op} 0 {t_op + edge} {vdd})
rarm arm_s arm 200
vop op_s 0 pwl(0 0 {t_op} 0 {t_op + edge} {vdd})
rop op_s op 200
vdisarm disarm_s 0 pwl(0 {vdd} {t_op} {vdd} {t_op + edge} 0)
rdisarm disarm_s disarm 200
vclear clear_s 0 pwl(0 {vdd} {t_op} {vdd} {t_op + edge} 0)
rclear clear_s clear 200
ven en_s 0 0
ren en_s en 200

* no photon, count held clear
vphoton photon 0 0
vclr clr_s 0 {vdd}
rclr clr_s clr 200

* the time from which the gate is in use, for the control block
.csparam t_use={t_use}

.control
set num_threads=1
save done op xdut.tap0 xdut.tap32
let period = 3.2e-9
let t_stop = t_use + 5*period + 0.6e-9
* the tolerances of the whole-circuit bench with the logic, whose span readings this bench repeats
option noopiter
option reltol=1e-4
tran 50p $&t_stop

let half = v(done)[length(time) - 1]/2

* span in every period in which the gate is in use, from the first launch after t_use to the end
* of the run; a missed edge leaves the count short, which its own row catches
let t_from = t_use
let held_periods = 0
let span_error_held_ps = 0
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
  echo span period $&held_periods error $&period_error_ps ps at $&t_period_tap0
  if abs(period_error_ps) gt abs(span_error_held_ps)
    let span_error_held_ps = period_error_ps
  end
  let held_periods = held_periods + 1
  let t_from = t_period_from
end
print span_error_held_ps
print held_periods
.endc
.end
