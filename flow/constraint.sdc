current_design ullage_logic

create_clock -name ref_clk -period 3.2 [get_ports ref_clk]
set_clock_uncertainty 0.05 [get_clocks ref_clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# the analog core beside the logic sees ref_clk without this logic's tree, so the port budgets count
# from the ideal edges at the port
set synchronous_inputs [get_ports early]
set asynchronous_inputs [get_ports {rst_n start}]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [concat $synchronous_inputs $asynchronous_inputs]
set_load 0.01 [all_outputs]

# outputs move on falling edges and are used at the next rising edge (launch latch, detector enable
# and clear), so 0.6 ns of the half period is left to the analog side for its wiring and setup
set_output_delay -clock ref_clk -max 0.6 [all_outputs]
set_output_delay -clock ref_clk -min 0.0 [all_outputs]

# early is set within 1.9 ns of the detector's replica edge (taken as up to 0.9 ns after the rising
# edge), so by 1.2 ns past the falling edge, and is read a period later. clear is its earliest change.
set_input_delay -clock ref_clk -clock_fall -max 1.2 $synchronous_inputs
set_input_delay -clock ref_clk -clock_fall -min 0.3 $synchronous_inputs

# rst_n and start enter two-flop synchronisers, so they get a bound of half a period and no hold check
set_input_delay -clock ref_clk 0.0 $asynchronous_inputs
set_max_delay 1.6 -from $asynchronous_inputs
set_false_path -hold -from $asynchronous_inputs

# code, fine and done set the DAC, whose bias settles for 1.5 periods before the next launch, and
# gate no reference edge, so they have a period more than the other outputs
set_multicycle_path -setup 2 -to [get_ports {code[*] fine done}]
set_multicycle_path -hold 1 -to [get_ports {code[*] fine done}]
