# ==============================================================================
# datasheet_plots.test        Known answers of the datasheet's plot inputs
# ==============================================================================
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root scripts datasheet_plots.tcl]

set cases [file join $root tests cases]

# ------------------------------------------------------------------------------
# Spectrum scale
# ------------------------------------------------------------------------------
proc sine_record {amplitude bin count} {
    set pi [expr {acos(-1.0)}]
    set record {}
    for {set i 0} {$i < $count} {incr i} {
        lappend record [expr {$amplitude * sin(2.0 * $pi * $bin * $i / $count)}]
    }
    return $record
}

proc bin_dbfs {points bin} {
    return [lindex $points [expr {2 * ($bin - 1) + 1}]]
}

test datasheet_plots-1 "half-scale sine reads -6 dBFS in its bin at its frequency" {
    set points [sheet::spectrum_points [sine_record 3.5 5 256] 64e6]
    list [format %.2f [bin_dbfs $points 5]] [format %.3f [lindex $points [expr {2 * 4}]]]
} {-6.02 1.250}

test datasheet_plots-2 "the tone's bin, not a neighbour, holds the peak" {
    set points [sheet::spectrum_points [sine_record 7.0 9 256] 64e6]
    expr {[bin_dbfs $points 9] > [bin_dbfs $points 8] + 5 && [bin_dbfs $points 9] > [bin_dbfs $points 10] + 5}
} 1

test datasheet_plots-3 "a record that is not a power of two fails" {
    fails {sheet::spectrum_points [sine_record 1.0 3 100] 64e6}
} 1

# ------------------------------------------------------------------------------
# Sweep record
# ------------------------------------------------------------------------------
test datasheet_plots-4 "sweep tables read in order, both tables" {
    set sweep [sheet::read_sweep [file join $cases sweep_small.txt]]
    list [dict get $sweep gm] [dict get $sweep rc 0.85] [dict get $sweep level -6]
} {{-30 +0 +30} {63.8 67.3 68.4} 66.1}

test datasheet_plots-5 "a short RC row fails" {
    fails {sheet::read_sweep [file join $cases sweep_short_row.txt]}
} 1

test datasheet_plots-6 "a missing record fails" {
    fails {sheet::read_sweep [file join $cases no_such_sweep.txt]}
} 1

test datasheet_plots-7 "a garbled value fails" {
    fails {sheet::read_sweep [file join $cases sweep_garbled.txt]}
} 1

cleanupTests
