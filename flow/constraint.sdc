# ============================================================================
# constraint.sdc : sequencer clock, ports and derate
# ============================================================================
current_design nvsram_sequencer

# Every store and restore width is a whole number of these periods, so the
# period is never relaxed to close timing. The flow reads clk_period by name.
set clk_period 1.0

create_clock -name clk -period $clk_period [get_ports clk]

# requests and widths come from the power controller's flops
set inputs [all_inputs -no_clocks]
set_input_delay [expr {0.2 * $clk_period}] -clock clk $inputs
set_driving_cell -lib_cell sg13g2_buf_2 -pin X $inputs

# The macro latches none of its control or address pins on this clock, so
# each output must only settle within the period that launched it.
set_output_delay 0.0 -clock clk [all_outputs]
set_load 0.02 [all_outputs]

# the reset is asynchronous and held for many periods
set_false_path -from [get_ports rst_n]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late  1.05
