# ==============================================================================
# dc_post.tcl        Mean output of the DC transfer testbench
# ==============================================================================
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts bitstream.tcl]

set folder [bitstream::run_folder]
set supply [bitstream::run_supply]

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------
set full_scale 0.5
set input      0.2
set first      33
set last       288
# Rin * C1 in clock periods, for the corrected mean only
set tau1       6.0

set table [bitstream::read_table [file join $folder dc_q.txt]]
set levels [bitstream::levels $table $supply]
if {[llength $levels] < $last + 1} {
    error "dc_transfer: [llength $levels] samples, [expr {$last + 1}] expected"
}
set mean [bitstream::mean_volts [lrange $levels $first $last] $full_scale]
puts [format "dc_error_pct = %.3f" [expr {100.0 * ($mean - $input) / $full_scale}]]

# The first integrator's change over the window holds the part of the
# quantization residual that the mean has not yet averaged out.
set x1p [bitstream::column $table v(xdut.x1p)]
set x1n [bitstream::column $table v(xdut.x1n)]
set start [expr {[lindex $x1p [expr {$first - 1}]] - [lindex $x1n [expr {$first - 1}]]}]
set end   [expr {[lindex $x1p $last] - [lindex $x1n $last]}]
set count [expr {$last - $first + 1}]
set corrected [expr {$mean + $tau1 * ($end - $start) / $count}]
puts [format "dc_corrected_pct = %.3f" [expr {100.0 * ($corrected - $input) / $full_scale}]]

bitstream::print_cpu $folder
