* ullage_logic in Icarus through d_cosim, one calibration

* stimulus
vref   ref_clk 0 pulse(0 1.2 0 100p 100p 1.5n 3.2n)
vrst   rst_n   0 pulse(0 1.2 10n 100p 100p 1u 2u)
vstart start   0 pulse(0 1.2 20n 100p 100p 1u 2u)

* early is high for the first two decisions only, so the search must end at code 31
vearly early 0 pulse(0 1.2 57n 100p 100p 24n 1u)

* logic, with the model path relative to the project root
aspin [ref_clk rst_n start early] [d_ref d_rst d_start d_early] bridge_in
.model bridge_in adc_bridge in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p

alogic [d_early d_start d_rst d_ref]
+ [d_clear d_en d_op d_disarm d_arm d_done d_fine d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0]
+ ullage
.model ullage d_cosim simulation="ivlng" sim_args=["build/rtl/ullage_cosim.vvp"] delay=100p

aspout [d_clear d_en d_op d_disarm d_arm d_done d_fine d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0]
+ [clear en op disarm arm done fine code6 code5 code4 code3 code2 code1 code0] bridge_out
.model bridge_out dac_bridge out_low=0 out_high=1.2 t_rise=80p t_fall=80p

.control
set num_threads=1
save ref_clk start early done arm disarm op en clear code6 code5 code4 code3 code2 code1 code0
tran 10p 160n
meas tran t_start when v(start)=0.6 rise=1
meas tran t_done when v(done)=0.6 rise=1
meas tran t_arm when v(arm)=0.6 rise=1
let cycles = (t_done - t_start) / 3.2n
let value = 0
let bit = 0
foreach name code0 code1 code2 code3 code4 code5 code6
  let value = value + (v($name)[length(time) - 1] gt 0.6) * 2^bit
  let bit = bit + 1
end
echo "first arm" $&t_arm "s, done" $&t_done "s"
print cycles value
.endc

.end
