# ==============================================================================
# twiline_ctrl.sdc  Access sequencer constraints, 400 MHz
# ==============================================================================

current_design twiline_ctrl

set clk_period 2.5

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.10 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]
set_clock_transition 0.10 [get_clocks clk]

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

set host_inputs   [get_ports {req write addr[*] wdata[*]}]
set host_outputs  [get_ports {ready rdata[*] rdata_valid}]
set macro_inputs  [get_ports {sa_out[*]}]
set macro_lines   [get_ports {pre_n wl_en we lo sae}]
set macro_words   [get_ports {row_addr[*] din[*]}]
set reset_input   [get_ports rst_n]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.005 [all_inputs]
set_load 0.010 [all_outputs]

# The host takes 40% of the period on either side
set_input_delay  -clock clk -max 1.00 $host_inputs
set_input_delay  -clock clk -min 0.10 $host_inputs
set_output_delay -clock clk -max 1.00 $host_outputs
set_output_delay -clock clk -min 0.00 $host_outputs

# The macro's line buffers take 40% of the period
set_output_delay -clock clk -max 1.00 $macro_lines
set_output_delay -clock clk -min 0.00 $macro_lines

# sa_out is valid 1.75 ns after the edge that fires sae. That covers this
# block's own sae output as well as the line buffer, the macro's sae driver and
# the SA decision. The SA moves only after an sae edge, and sae alone leaves
# this block 0.37 ns after the clock edge at the fast corner.
set_input_delay  -clock clk -max 1.75 $macro_inputs
set_input_delay  -clock clk -min 0.50 $macro_inputs

# row_addr and din leave on the falling edge and are due at the macro by the
# rising edge that raises wl_en. The decoder settles while wl_en itself is
# launched and buffered, so these ports carry no outside budget.
set_output_delay -clock clk -max 0.00 $macro_words
set_output_delay -clock clk -min 0.00 $macro_words

# ------------------------------------------------------------------------------
# Reset
# ------------------------------------------------------------------------------
# rst_n is asserted at any time, and the host releases it from its own reset
# synchroniser on clk. The release is held to recovery and removal checks at
# every register, and the next-address and next-data registers sample the port
# like any host input.

set_input_delay -clock clk -max 1.00 $reset_input
set_input_delay -clock clk -min 0.10 $reset_input

# ------------------------------------------------------------------------------
# Derates
# ------------------------------------------------------------------------------

set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late  1.05 -cell_delay -net_delay
