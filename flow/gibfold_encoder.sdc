# ---------------------------------------------------------------------------
# gibfold_encoder.sdc: encoder clock, port budgets and derates
# ---------------------------------------------------------------------------

current_design gibfold_encoder

set period      10.0
set decision    3.0
set output_keep 5.0
set reset_bound 5.0

# Clock
create_clock -name clk -period $period -waveform [list 0 [expr {$period / 2}]] [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Derates
set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late  1.05 -cell_delay -net_delay

# Drivers and loads
# The SR latches and the clock driver are transistor level, so a small
# library inverter stands in for them.
set decisions [get_ports {comparators[*] msb_hi msb_lo}]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_load 0.01 [all_outputs]

# Comparator decisions
# A decision is complete 3 ns after the rising edge and holds until the
# next one, so the falling-edge registers see 2 ns of setup and 5 ns of hold.
# Budgets count from the mean clock arrival at the registers once the tree
# is built.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max $decision $decisions
set_input_delay {*}$outside -min 0.0 $decisions

# Output code
# No register of the converter takes the code, so half a period before the
# next falling edge is left to the pins and whatever reads them.
set_output_delay {*}$outside -clock_fall -max $output_keep [all_outputs]
set_output_delay {*}$outside -clock_fall -min 0.0 [all_outputs]

# Asynchronous reset
# rst_n has no synchroniser and is released away from the falling edge, so
# it keeps a bound of half a period and no hold check.
set_max_delay $reset_bound -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
