# ---------------------------------------------------------------------------
# report.tcl: routed encoder slack and antennas, both corners
# ---------------------------------------------------------------------------

set results $::env(RESULTS_DIR)

# Design and corners
read_db $results/6_final.odb
define_corners slow fast
foreach library $::env(SLOW_LIB_FILES) { read_liberty -corner slow $library }
foreach library $::env(FAST_LIB_FILES) { read_liberty -corner fast $library }

# The SPEF is read after the SDC because a load set later is timed wrongly
# until the parasitics are read again.
set ::clock_tree_built 1
read_sdc $::env(ENCODER_SDC)
read_spef $results/6_final.spef

# Paths
report_checks -path_delay max -corner slow -format full_clock_expanded
report_checks -path_delay min -corner fast -format full_clock_expanded

# Results
foreach corner {slow fast} {
    puts "slack setup $corner [worst_slack -corner $corner -max]"
    puts "slack hold $corner [worst_slack -corner $corner -min]"
}
puts "routed [design_is_routed]"
puts "antenna violations [check_antennas]"
