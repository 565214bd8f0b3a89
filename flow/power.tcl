# ==============================================================================
# power.tcl        Power of the final layout at three corners
# ==============================================================================
source [file join [file dirname [file normalize [info script]]] activity.tcl]

set results  $::env(RESULTS_DIR)
set activity $::env(POWER_ACTIVITY)
set typical  [file join $::env(PLATFORM_DIR) lib sg13g2_stdcell_typ_1p20V_25C.lib]
set corners  [list {*}$::env(CORNERS) typ]

# The typical library serves the power figures only; timing stays with the
# flow's own corners.
define_corners {*}$corners
foreach corner $::env(CORNERS) {
    foreach library $::env([string toupper $corner]_LIB_FILES) {
        read_liberty -corner $corner $library
    }
}
read_liberty -corner typ $typical
read_db     [file join $results 6_final.odb]
read_sdc    [file join $results 6_final.sdc]
read_spef   [file join $results 6_final.spef]
set_propagated_clock [all_clocks]

# ------------------------------------------------------------------------------
# Workload activity
# ------------------------------------------------------------------------------
# Every pin of a net gets the net's activity, and a buffer passes it on to
# the net it drives. Clock pins need this because the power analysis gives
# any clock pin without its own activity the full clock rate, which would
# count a gated branch as running.
proc annotate_net {net density duty} {
    set count 0
    foreach pin [get_pins -quiet -of_objects $net] {
        set_power_activity -pins $pin -density $density -duty $duty
        incr count
        if {[get_property $pin direction] ne "input"} continue
        set cell [get_cells -of_objects $pin]
        if {![get_property [get_lib_cells -of_objects $cell] is_buffer]} continue
        foreach output [get_pins -of_objects $cell -filter "direction == output"] {
            incr count [annotate_net [get_nets -of_objects $output] $density $duty]
        }
    }
    return $count
}

if {$activity ne "default"} {
    set path [file join $::env(WORKLOAD_DIR) $activity.vcd]
    set handle [open $path r]
    set text [read $handle]
    close $handle

    # Ports by the analysis' own reader, named nets from the toggle counts
    read_vcd -scope logic_workload/dut $path
    set record [activity::read_vcd $text logic_workload.dut]
    # Densities in transitions per library time unit
    set unit [expr {[sta::time_ui_sta 1.0] / [dict get $record seconds]}]
    set nets 0
    set pins 0
    dict for {name state} [dict get $record bits] {
        lassign $state transitions high
        if {[get_ports -quiet $name] ne ""} continue
        set net [get_nets -quiet $name]
        if {$net eq ""} continue
        incr nets
        incr pins [annotate_net $net [expr {$transitions * $unit}] \
                       [expr {$high / [dict get $record seconds]}]]
    }
    puts "annotated $activity = $nets nets, $pins pins"
    report_activity_annotation
}

# ------------------------------------------------------------------------------
# Power
# ------------------------------------------------------------------------------
foreach corner $corners {
    report_power -corner $corner
}
foreach corner $corners {
    set total [lindex [sta::design_power [sta::find_scene $corner]] 3]
    puts [format "power %s %s = %.4f" $activity $corner [expr {$total * 1e3}]]
}
