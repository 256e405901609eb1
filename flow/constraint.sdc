current_design olenta_digital

set period 1000.0

# CLOCK
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# INPUTS
# BS is latched while CLK is low, so it moves in the second half of the cycle and is
# budgeted at 60 % of the period. The minimum is left at 0 to cover a bench that drives
# CAL_START, DEC_RATIO and RST_N right at the edge.
set inputs [get_ports {bs cal_start rst_n dec_ratio[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_input_delay -clock clk -max [expr {0.6 * $period}] $inputs
set_input_delay -clock clk -min 0.0 $inputs

# OUTPUTS
# CAL_SHORT and TRIM must settle within the P1 half, before CLK falls. DEC_WORD and
# DEC_VALID get the same budget, which leaves their reader half a period.
set_load 0.05 [all_outputs]
set_output_delay -clock clk -max [expr {0.5 * $period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05
