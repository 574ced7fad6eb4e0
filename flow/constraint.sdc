# ---------------------------------------------------------------------------
# constraint.sdc    clocks, port budgets and derates of the logic
# ---------------------------------------------------------------------------

source /opt/signoff/sdc.tcl

# Clocks
set word_period   8.0
set c4_period     4.0
set rx_c4_period  4.0

create_clock -name clk_word -period $word_period  [get_ports clk_word]
create_clock -name clk_c4   -period $c4_period    [get_ports clk_c4]
create_clock -name rx_clk4  -period $rx_c4_period [get_ports rx_clk4]
set_clock_uncertainty -setup 0.2  [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# Electrical
set_max_fanout 8 [current_design]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Port budgets
set budget 0.3

set word_inputs [get_ports {reg_address* reg_write_data* reg_write tx_data*}]
set rx_inputs   [get_ports {rx_rise* rx_fall*}]
set word_outputs [get_ports {reg_read_data* tx_ready rx_data* rx_valid delay_code*
                             vref_code* trim* cal park gate divider_reset}]
set c4_outputs  [get_ports {tx_lanes*}]

set outside [at_mean_arrival clk_word]
set_input_delay  {*}$outside -max [expr {$budget * $word_period}] $word_inputs
set_input_delay  {*}$outside -min 0.0 $word_inputs
set_output_delay {*}$outside -max [expr {$budget * $word_period}] $word_outputs
set_output_delay {*}$outside -min 0.0 $word_outputs

# rst_n must come from a register on the word clock. Its release reaches the
# c4 registers one c4 period after the word edge, across a tree of about
# 1,500 reset pins, so it gets a tenth of the word period instead.
set_input_delay  {*}$outside -max [expr {0.1 * $word_period}] [get_ports rst_n]
set_input_delay  {*}$outside -min 0.0 [get_ports rst_n]

set outside [at_mean_arrival rx_clk4]
set_input_delay  {*}$outside -max [expr {$budget * $rx_c4_period}] $rx_inputs
set_input_delay  {*}$outside -min 0.0 $rx_inputs

set outside [at_mean_arrival clk_c4]
set_output_delay {*}$outside -max [expr {$budget * $c4_period}] $c4_outputs
set_output_delay {*}$outside -min 0.0 $c4_outputs

# FIFO crossing
# The strobe's clk4 has no fixed phase to the word clock. An entry is read
# at least one word clock after it was written, so its path into the word
# clock is bounded by one word period and has no hold check.
set fifo_entries [get_cells -quiet {*fifo*high* *fifo*low*}]
set_max_delay $word_period -ignore_clock_latency -from $fifo_entries -to [get_clocks clk_word]
set_false_path -hold -from $fifo_entries -to [get_clocks clk_word]
