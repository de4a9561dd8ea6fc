# tidysine_ctrl constraints

current_design tidysine_ctrl

# Clock at 20 MHz
set clk_period 50.0
create_clock -name clk -period $clk_period [get_ports clk]

# Derate every cell and net by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load the ports
# The outputs drive the level shifters, whose 16 um HV input NMOS and wire come to about 50 fF.
set inputs [all_inputs -no_clocks]
set outputs [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.05 $outputs

# Bound the asynchronous ports
# Every input is synchronised or clears flops asynchronously, and the outputs drive level-shifted
# analog enables, so no port has a real clock relation. A fifth of the period keeps the two TSEL
# bits within one clock of each other and the te bits within one cycle. Hold is not checked from the
# inputs, because an asynchronous input has no edge to hold against.
set io_delay [expr {0.2 * $clk_period}]
set_input_delay -clock clk -max $io_delay $inputs
set_input_delay -clock clk -min 0 $inputs
set_output_delay -clock clk -max $io_delay $outputs
set_output_delay -clock clk -min 0 $outputs
set_false_path -hold -from $inputs
