# ----------------------------------------------------------------------------
# engine.sdc
# Timing of the SS-LMS engine at its 5 MHz calibration clock
# ----------------------------------------------------------------------------
# The engine runs at 5 MHz; a 200 ns clock leaves the whole period to the
# comparators' decisions, which arrive near the middle of it, and to the
# DAC selects, which settle through the analog blocks in the next period.

current_design sslms_engine

set period 200.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]

# The comparators decide on the clock's rising edge and their latches hold
# the sign from about 1 ns after it; the budget gives them half a period.
# The other inputs come from registers of the same clock or are static
# during calibration, so none changes sooner than 1 ns after the edge.
set inputs [all_inputs -no_clocks]
set_input_delay -clock clk -max [expr {0.5 * $period}] $inputs
set_input_delay -clock clk -min 1.0 $inputs
set_output_delay -clock clk -max [expr {0.2 * $period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# reset is asynchronous to the calibration clock's edges
set_false_path -from [get_ports reset_n]

# 5 % derates, early and late, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 $inputs
set_load 0.01 [all_outputs]
