# Calibration FSM constraints

current_design cal_fsm

set clk_period 100.0
set io_delay [expr {$clk_period * 0.2}]

# Clock
create_clock -name clk -period $clk_period [get_ports clk]

# Port budgets
# decision and track_decision need no exception, because each comparator holds
# its result across the rising edge.
set_input_delay $io_delay -clock clk [all_inputs -no_clocks]
set_output_delay $io_delay -clock clk [all_outputs]

# Asynchronous inputs
# data is a 250 Mb/s stream with no phase relation to clk, caught by a falling-edge
# flop and then synchronised, and track and range are static pins behind two flops.
# Each port drives only its first flop, so the false path from the port covers
# exactly that flop.
set_false_path -from [get_ports {data track range}]

# Derate for on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
