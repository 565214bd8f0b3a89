# ==============================================================================
# final_checks.tcl        Slack, clock gating checks and antennas after the flow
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
# Clock gates
# ------------------------------------------------------------------------------
# Each gate's enable must meet a setup and a hold check against its clock.
set gates [get_cells -quiet -filter "ref_name == sg13g2_lgcp_1"]
set unchecked 0
foreach gate $gates {
    set pin [get_pins [get_full_name $gate]/GATE]
    foreach property {slack_max slack_min} {
        set slack [get_property $pin $property]
        if {![string is double -strict $slack] || $slack != $slack || abs($slack) > 1e6} {
            puts "unchecked [get_full_name $pin] $property = $slack"
            incr unchecked
        }
    }
    report_checks -to $pin -path_delay min_max -digits 3
}
puts "clock_gates = [llength $gates]"
puts "unchecked_gate_checks = $unchecked"

# ------------------------------------------------------------------------------
# Antennas
# ------------------------------------------------------------------------------
puts "antenna_nets = [check_antennas]"
