current_design otter_seq

set clk_name core_clock
set clk_period 50.0
create_clock -name $clk_name -period $clk_period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks $clk_name]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# inputs come from the host logic on the same clock, rst_n released synchronously
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_input_delay -max 20.0 -clock $clk_name $inputs
set_input_delay -min 0.5 -clock $clk_name $inputs

# every phase must reach its sg13g2_buf_2 and level shifter within 5 ns of the edge, so that the
# switch clocks keep the order of the sequencer's cycles
set_load 0.005 [all_outputs]
set_output_delay -max [expr {$clk_period - 5.0}] -clock $clk_name [all_outputs]
set_output_delay -min 0.0 -clock $clk_name [all_outputs]
