# ------------------------------------------------------------------------
# constraint.sdc  decimator clock, derates and port budgets
# ------------------------------------------------------------------------
current_design kv_sinc3

# ---- clock --------------------------------------------------------------
set period_ns     976.5625
set clock_port    [get_ports clk]
create_clock -name clk -period $period_ns $clock_port

# ---- derates ------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---- port drivers and loads ---------------------------------------------
set data_inputs   [get_ports {rst din din2 ord3}]
set data_outputs  [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $data_inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $clock_port
set_load 0.01 $data_outputs

# ---- port budgets -------------------------------------------------------
# Delays count from the registers' mean clock arrival once the tree exists,
# so the tree's latency is not charged to the port paths.
source /opt/signoff/sdc.tcl
set outside       [at_mean_arrival clk]
set io_budget_ns  [expr {0.2 * $period_ns}]
set_input_delay  {*}$outside -max $io_budget_ns $data_inputs
set_input_delay  {*}$outside -min 0.0           $data_inputs
set_output_delay {*}$outside -max $io_budget_ns $data_outputs
set_output_delay {*}$outside -min 0.0           $data_outputs
