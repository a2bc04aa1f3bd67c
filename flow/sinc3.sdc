# ==============================================================================
# sinc3.sdc                    timing constraints of the sinc3 decimator
# ==============================================================================

current_design sinc3

set period 1953.125

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

# The comparator's SR latch changes dout within 50 ns of the falling clk edge
# that ends its decision, half a period before the next read.
set_input_delay -clock clk -clock_fall -max 50 [get_ports dout]
set_input_delay -clock clk -clock_fall -min 0  [get_ports dout]

set_input_delay  -clock clk -max [expr {0.2 * $period}] [get_ports rst_n]
set_input_delay  -clock clk -min 0                      [get_ports rst_n]
set_output_delay -clock clk -max [expr {0.2 * $period}] [all_outputs]
set_output_delay -clock clk -min 0                      [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]
set_load 0.02 [all_outputs]

# ------------------------------------------------------------------------------
# On-chip variation
# ------------------------------------------------------------------------------

set_timing_derate -early 0.95 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -late  1.05 -net_delay
