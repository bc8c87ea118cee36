# ----------------------------------------------------------------------------
# trim_register.sdc   trim register clock, ports and derates
# ----------------------------------------------------------------------------

set period         1000.0
set neighbour_skew 10.0
set tester_delay   20.0
set driver         sky130_fd_sc_hd__buf_2
set code_load      0.010
set sdo_load       0.020

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------

create_clock -name trim_clk -period $period [get_ports trim_clk]
set_clock_uncertainty -setup 0.20 [get_clocks trim_clk]
set_clock_uncertainty -hold  0.05 [get_clocks trim_clk]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# ----------------------------------------------------------------------------
# Drivers and loads
# ----------------------------------------------------------------------------

set_driving_cell -lib_cell $driver -pin X [all_inputs]
set_load $code_load [get_ports {code[*]}]
set_load $sdo_load  [get_ports trim_sdo]

# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

# The tester changes its inputs on the falling edge of trim_clk, as does the
# previous column's last stage, which drives trim_sdi in the chain.
set launched [get_ports {trim_sdi trim_load trim_rst_n}]
set_input_delay -clock trim_clk -clock_fall -max $tester_delay              $launched
set_input_delay -clock trim_clk -clock_fall -min [expr {-$neighbour_skew}] $launched

# The tester releases trim_rst_n with trim_clk idle, so removal is cut and
# recovery keeps half a period as the bound on the reset's spread.
set_false_path -hold -from [get_ports trim_rst_n]

# ----------------------------------------------------------------------------
# Outputs
# ----------------------------------------------------------------------------

# code[3:0] sets the trim DAC, which settles over microseconds. It is held to
# the next rising edge.
set_output_delay -clock trim_clk -max 0.0 [get_ports {code[*]}]
set_output_delay -clock trim_clk -min 0.0 [get_ports {code[*]}]

# trim_sdo is the next column's trim_sdi, captured on the rising edge of a
# clock up to neighbour_skew apart from this one.
set_output_delay -clock trim_clk -max $neighbour_skew           [get_ports trim_sdo]
set_output_delay -clock trim_clk -min [expr {-$neighbour_skew}] [get_ports trim_sdo]

# ----------------------------------------------------------------------------
# Derates
# ----------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05
