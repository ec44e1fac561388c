current_design scaduty_cal

set clk_period 7.143
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.1 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT ELECTRICAL
# Every output drives one sg13g2_buf_1 (2.3 fF) and its wire into the analog top.
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# PORT BUDGETS
# The analog blocks take clk at the port, so the budgets count from the port's
# edge and the tree's latency is charged to this block.
set io_budget [expr {0.2 * $clk_period}]

# trim, hold and done set analog states that settle over many cycles, so they
# get the plain budget.
set_output_delay $io_budget -clock clk [get_ports {trim[*] hold done}]

# strobe and high close a loop through the detector within one period. strobe
# must leave within 20% of the period, the StrongARM and its SR latch get the
# next 30%, and high is due at half the period. high cannot move before strobe
# rises, so its earliest change is taken at the edge itself.
set_output_delay -max [expr {$clk_period - $io_budget}] -clock clk [get_ports strobe]
set_output_delay -min 0 -clock clk [get_ports strobe]
set_input_delay -max [expr {0.5 * $clk_period}] -clock clk [get_ports high]
set_input_delay -min 0 -clock clk [get_ports high]

# RESET
# rst_n is asynchronous and only clears the two synchroniser stages, which
# retime its release. Its path to both stages keeps a bound of half a period in
# place of the recovery check, and the removal check is dropped.
set_input_delay 0 -clock clk [get_ports rst_n]
set_max_delay -ignore_clock_latency [expr {0.5 * $clk_period}] -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
