# ============================================================================
# constraint.sdc   10 MHz timing constraints of gulpix_seq
# ============================================================================

current_design gulpix_seq

set clk_name   clk
set clk_period 100.0
set io_delay   20.0

create_clock -name $clk_name -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks $clk_name]

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

set synchronous_inputs [get_ports {rst_n start base_code[*]}]
set_input_delay  $io_delay -clock $clk_name $synchronous_inputs
set_output_delay $io_delay -clock $clk_name [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# The comparator outputs arrive at any time and enter a synchroniser.
set_false_path -from [get_ports {on_event off_event}]

# ----------------------------------------------------------------------------
# Derate
# ----------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05
