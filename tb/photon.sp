photon bench: spad front end and bench spad, photon swept across both gate edges

.include spad.spice

.param vdd=1.2 vddh=3.3 iref_scale=1.0
.param v_bd=20 v_ex=2.5
.param period=3.2n t_first=1n t_sample=2.1n
.param photon_on=0 t_open_rel=0.5n t_close_rel=1.1n
.param open_start=5 close_start=22 periods=39

* the front end holds no reference current, so iref_scale only rides along for the corner
.param bias_share={iref_scale}

* supplies, the front end core side on its own source to read its power
v_core vdd_core 0 dc {vdd}
v_bench vdd_bench 0 dc {vdd}
v_high vddh 0 dc {vddh}
v_cathode cathode 0 dc {v_bd + v_ex}

* gate as the gate former drives it, 600 ps in every period
v_gate gate_source 0 pulse(0 {vdd} {t_first} 60p 60p 540p {period})
r_gate gate_source gate_in 50
x_gate_buffer gate gate_in vdd_bench 0 sg13g2_buf_4

* clr from logic, high at start and for 400 ps before every gate
v_clear clear_source 0 pulse({vdd} 0 0.4n 60p 60p 2.68n {period})
r_clear clear_source clear_in 50
x_clear_buffer clr clear_in vdd_bench 0 sg13g2_buf_1

* device under test and its load
xfe gate clr spad count vdd_core vddh 0 spad_frontend
x_count_load count_load count vdd_bench 0 sg13g2_buf_1
xw_spad spad 0 cparasitic c=10f

* bench spad, one photon sweep across each edge, 50 ps later every period
xspad cathode spad photon 0 spad_model v_bd={v_bd}
v_photon_open photon_open 0 pulse(0 {photon_on} {t_first + open_start*period + t_open_rel - 400p} 10p 10p 20p {period + 50p} 17)
v_photon_close photon photon_open pulse(0 {photon_on} {t_first + close_start*period + t_close_rel + 400p} 10p 10p 20p {period - 50p} 17)

.control
set num_threads=1
option method=gear reltol=1e-4
save gate spad count xfe.sense xfe.pass_bias xfe.recharge vdd_core vddh i(v_core)

* timing in step with the .param lines above
let period = 3.2e-9
let t_first = 1e-9
let t_sample = 2.1e-9
let open_start = 5
let close_start = 22
let periods = 39
let ref = 2
let t_ref = t_first + ref*period
let t_ref_end = t_ref + period
let t_stop = t_first + 4*period

* edges at the spad node, no photon
tran 2p $&t_stop
let vdd_level = v(vdd_core)[0]
let half_gate = vdd_level/2
let half_ex = 1.25
let t_gate = -1
let t_gate_fall = -1
let t_open = -1
let t_close = -1
let t_low = -1
let t_recharge_end = -1
let sense_max = -1
let bias_level = -1
let core_current = 1
meas tran t_gate when v(gate)=$&half_gate rise=3
meas tran t_gate_fall when v(gate)=$&half_gate fall=3
meas tran t_open when v(spad)=$&half_ex fall=3
meas tran t_close when v(spad)=$&half_ex rise=3
meas tran t_low when v(spad)=0.1 rise=3
meas tran t_recharge_end when v(xfe.recharge)=1.5 fall=3
meas tran sense_max max v(xfe.sense) from=$&t_ref to=$&t_ref_end
meas tran bias_level avg v(xfe.pass_bias) from=$&t_ref to=$&t_ref_end
meas tran core_current avg i(v_core) from=$&t_ref to=$&t_ref_end

set failed = 0
if t_gate < 0 or t_gate_fall < 0 or t_open < 0 or t_close < 0 or t_low < 0
  set failed = 1
end
if t_recharge_end < 0 or sense_max < 0 or bias_level < 0 or core_current > 0
  set failed = 1
end
if t_close < t_open or t_open < t_gate
  set failed = 1
end

let open_rel = t_open - t_ref
let close_rel = t_close - t_ref
let spad_gate_ns = (t_close - t_open)*1e9
let open_delay_ns = (t_open - t_gate)*1e9
let input_gate_ns = (t_gate_fall - t_gate)*1e9
let recharge_end_ps = (t_recharge_end - t_open)*1e12
let disarm_ramp_ps = (t_close - t_low)*1e12
let core_power_uw = -core_current*vdd_level*1e6
set spad_gate_ns = "$&spad_gate_ns"
set open_delay_ns = "$&open_delay_ns"
set input_gate_ns = "$&input_gate_ns"
set recharge_end_ps = "$&recharge_end_ps"
set disarm_ramp_ps = "$&disarm_ramp_ps"
set pass_bias_v = "$&bias_level"
set sense_max_v = "$&sense_max"
set core_power_uw = "$&core_power_uw"
set open_rel = "$&open_rel"
set close_rel = "$&close_rel"
let gate_ps = (t_close - t_open)*1e12
set gate_ps = "$&gate_ps"

* the last photon must set the latch before the sample, the first must follow the clear
if close_rel + 600e-12 > t_sample or open_rel - 400e-12 < 0.6e-9 - t_first
  echo "error: the spad-node edges leave no room for the clear and the sample"
  set failed = 1
end

* photon sweep, one photon a period with clr between
if $failed = 0
  alterparam photon_on=1
  alterparam t_open_rel=$open_rel
  alterparam t_close_rel=$close_rel
  reset
  let t_stop = t_first + periods*period
  * the sweep reads a latch, so a coarser step than the edge run above is enough
  tran 10p $&t_stop
  let vdd_level = v(vdd_core)[0]
  let gate_w = $gate_ps
  let false_count = 0
  let missed_count = 0
  let inside_open = 0
  let inside_close = 0
  let k = 1
  while k < periods
    let t_at = t_first + k*period + t_sample
    let counted = -1
    meas tran counted find v(count) at=$&t_at
    if counted < 0
      set failed = 1
    end
    let bit = 0
    if counted > vdd_level/2
      let bit = 1
    end
    if k < open_start
      echo "no photon, period $&k: count $&bit"
      let false_count = false_count + bit
    end
    if k >= open_start and k < open_start + 17
      let offset = (k - open_start)*50 - 400
      let inner = gate_w - offset
      if offset le -200
        echo "opening edge, photon $&offset ps: count $&bit (outside)"
        let false_count = false_count + bit
      else
        if offset ge 200 and inner ge 200
          echo "opening edge, photon $&offset ps: count $&bit (inside)"
          let inside_open = inside_open + 1
          let missed_count = missed_count + 1 - bit
        else
          echo "opening edge, photon $&offset ps: count $&bit"
        end
      end
    end
    if k >= close_start and k < close_start + 17
      let offset = 400 - (k - close_start)*50
      let inner = gate_w + offset
      if offset ge 200
        echo "closing edge, photon $&offset ps: count $&bit (outside)"
        let false_count = false_count + bit
      else
        if offset le -200 and inner ge 200
          echo "closing edge, photon $&offset ps: count $&bit (inside)"
          let inside_close = inside_close + 1
          let missed_count = missed_count + 1 - bit
        else
          echo "closing edge, photon $&offset ps: count $&bit"
        end
      end
    end
    let k = k + 1
  end

  * a gate too narrow to hold a photon 200 ps inside both edges has nothing to judge
  if inside_open = 0 or inside_close = 0
    echo "error: no photon position lies 200 ps inside both edges of the gate"
    set failed = 1
  end
end

if $failed = 0
  echo "spad_gate_ns = $spad_gate_ns"
  echo "open_delay_ns = $open_delay_ns"
  echo "input_gate_ns = $input_gate_ns"
  echo "recharge_end_ps = $recharge_end_ps"
  echo "disarm_ramp_ps = $disarm_ramp_ps"
  echo "pass_bias_v = $pass_bias_v"
  echo "sense_max_v = $sense_max_v"
  echo "core_power_uw = $core_power_uw"
  echo "false_counts = $&false_count"
  echo "missed_counts = $&missed_count"
else
  echo "error: a measurement failed, no figure printed"
end
.endc

.end
