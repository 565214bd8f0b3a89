# ==============================================================================
# final_checks.tcl        Slack at both corners and antennas after the flow
# ==============================================================================
set results $::env(RESULTS_DIR)

define_corners {*}$::env(CORNERS)
foreach corner $::env(CORNERS) {
    foreach library $::env([string toupper $corner]_LIB_FILES) {
        read_liberty -corner $corner $library
    }
}
read_db     [file join $results 6_final.odb]
read_sdc    [file join $results 6_final.sdc]
read_spef   [file join $results 6_final.spef]
set_propagated_clock [all_clocks]

# ------------------------------------------------------------------------------
# Constraints
# ------------------------------------------------------------------------------
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops

# ------------------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------------------
foreach corner $::env(CORNERS) {
    puts [format "slack setup %s = %.4f" $corner [worst_slack -max -corner $corner]]
    puts [format "slack hold %s = %.4f"  $corner [worst_slack -min -corner $corner]]
}
foreach corner $::env(CORNERS) {
    report_checks -path_delay max -corner $corner -format full_clock_expanded -digits 3
    report_checks -path_delay min -corner $corner -format full_clock_expanded -digits 3
}

# ------------------------------------------------------------------------------
# Antennas
# ------------------------------------------------------------------------------
puts "antenna_nets = [check_antennas]"
