# ----------------------------------------------------------------------------
# constraint.sdc  10 MHz clock and I/O budget of gp_logic
# ----------------------------------------------------------------------------
current_design gp_logic

set clk_period 100.0
set io_delay   20.0

create_clock -name clk -period $clk_period [get_ports clk]

set_input_delay  $io_delay -clock clk [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay $io_delay -clock clk [all_outputs]

# ---- derate ----
set_timing_derate -early 0.95
set_timing_derate -late  1.05
