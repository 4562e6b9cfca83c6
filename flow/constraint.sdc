# =============================================================================
# constraint.sdc: 50 MHz clock, port budgets and derates
# =============================================================================

current_design seq

# ---- clock -------------------------------------------------------------------
set period 20.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# ---- ports -------------------------------------------------------------------
# The column's drivers and the d_cosim bridge see a fifth of the period on
# each side.
set inputs [delete_from_list [all_inputs] [get_ports clk]]
set_input_delay  -max [expr {0.2 * $period}] -clock clk $inputs
set_input_delay  -min 0.0                    -clock clk $inputs
set_output_delay -max [expr {0.2 * $period}] -clock clk [all_outputs]
set_output_delay -min 0.0                    -clock clk [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X $inputs
set_load 0.02 [all_outputs]

# ---- derates -----------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05
