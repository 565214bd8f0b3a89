# ==============================================================================
# dc_post.tcl        Mean output of the DC transfer testbench
# ==============================================================================
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts bitstream.tcl]

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------
namespace eval dcpost {
    variable full_scale 0.5
    variable input      0.2
    variable first      33
    variable last       288
    # Rin * C1 in clock periods, for the corrected mean only
    variable tau1       6.0
}

# Reads dc_q.txt of the run folder; returns a dict: mean (volts, 256
# cycles), error_pct and corrected_pct (% of the 0.5 V peak).
proc dcpost::measure {folder supply} {
    variable full_scale
    variable input
    variable first
    variable last
    variable tau1
    set table [bitstream::read_table [file join $folder dc_q.txt]]
    set levels [bitstream::levels $table $supply]
    if {[llength $levels] < $last + 1} {
        error "dc_transfer: [llength $levels] samples, [expr {$last + 1}] expected"
    }
    set mean [bitstream::mean_volts [lrange $levels $first $last] $full_scale]

    # The first integrator's change over the window holds the part of the
    # quantization residual that the mean has not yet averaged out.
    set x1p [bitstream::column $table v(xdut.x1p)]
    set x1n [bitstream::column $table v(xdut.x1n)]
    set start [expr {[lindex $x1p [expr {$first - 1}]] - [lindex $x1n [expr {$first - 1}]]}]
    set end   [expr {[lindex $x1p $last] - [lindex $x1n $last]}]
    set count [expr {$last - $first + 1}]
    set corrected [expr {$mean + $tau1 * ($end - $start) / $count}]
    return [dict create mean $mean \
        error_pct [expr {100.0 * ($mean - $input) / $full_scale}] \
        corrected_pct [expr {100.0 * ($corrected - $input) / $full_scale}]]
}

proc dcpost::print {result} {
    puts [format "dc_error_pct = %.3f" [dict get $result error_pct]]
    puts [format "dc_corrected_pct = %.3f" [dict get $result corrected_pct]]
}

# ------------------------------------------------------------------------------
# As a post script
# ------------------------------------------------------------------------------
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set folder [bitstream::run_folder]
    dcpost::print [dcpost::measure $folder [bitstream::run_supply]]
    bitstream::print_cpu $folder
}
