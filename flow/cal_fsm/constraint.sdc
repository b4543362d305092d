# Calibration FSM constraints

current_design cal_fsm

set clk_period 100.0
set io_delay [expr {$clk_period * 0.2}]

# Clock
create_clock -name clk -period $clk_period [get_ports clk]

# Port budgets
# decision needs no exception, because the comparator holds it across the rising edge.
set_input_delay $io_delay -clock clk [all_inputs -no_clocks]
set_output_delay $io_delay -clock clk [all_outputs]

# Derate for on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
