# ============================================================================
# calsar.sdc : timing constraints of the calibration logic
# ============================================================================
current_design calsar

# ---- clock
set period 10000.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ---- inputs
# The comparator decides after the strobe rises on the falling edge, and the
# benches release reset in the low half of the period, so both inputs are
# launched from the falling edge.
set inputs [get_ports {cmp rst_n}]
set_input_delay -clock clk -clock_fall -max [expr {0.2 * $period}] $inputs
set_input_delay -clock clk -clock_fall -min 0.0                    $inputs
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]

# ---- outputs
set_output_delay -clock clk -max [expr {0.2 * $period}] [all_outputs]
set_output_delay -clock clk -min 0.0                    [all_outputs]
set_load 0.01 [all_outputs]

# ---- derate on cell and net delays
set_timing_derate -early 0.95
set_timing_derate -late  1.05
