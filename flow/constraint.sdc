# ------------------------------------------------------------------
# constraint.sdc  clocks, crossings and ports of sacvco_cal
# ------------------------------------------------------------------

current_design sacvco_cal

# ------------------------------------------------------------ clocks

# div_clk is the prescaler output, at most 14.9 GHz / 64 at the fast corner.
set ref_period 6.4
set div_period 4.255

create_clock -name clk_ref -period $ref_period [get_ports clk_ref]
create_clock -name div_clk -period $div_period [get_ports div_clk]
set_clock_uncertainty -setup 0.10 [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

# ------------------------------------------------------------ crossings

# The two clocks are unrelated, and every path between them ends in a
# synchroniser's first stage (the count enable and the div_clk reset) or
# on the count bus, which the reference domain samples only 8 cycles after
# the enable has fallen, when the counter has stopped.
set_clock_groups -asynchronous -group [get_clocks clk_ref] -group [get_clocks div_clk]

# rst_n is asserted asynchronously and released through a two-stage
# synchroniser in each domain, so its own timing is not checked.
set_false_path -from [get_ports rst_n]

# ------------------------------------------------------------ ports

set ref_inputs [get_ports {start target[*]}]
set io_delay   [expr {0.2 * $ref_period}]

set_input_delay  $io_delay -clock clk_ref $ref_inputs
set_input_delay  0 -clock clk_ref [get_ports rst_n]
set_output_delay $io_delay -clock clk_ref [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# ------------------------------------------------------------ derates

set_timing_derate -early 0.95
set_timing_derate -late  1.05
