# ==============================================================================
# startup_post.tcl        Settling time after the supply ramp
# ==============================================================================
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts bitstream.tcl]

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------
# Input +0.2 V of 0.5 V is 2.8 levels; settled means a 16-clock mean within
# half a level of it for the rest of the run. The record must reach two
# windows past the row's 1 us (64 clocks), so that a settling just past the
# limit is still seen and held. An unsettled record reads one clock past its
# end.
namespace eval startup {
    variable period_us   0.015625
    variable target      2.8
    variable tolerance   0.5
    variable window      16
    variable least_clocks 96
}

# levels holds the sample at t = 0, before the first clock, then one code a
# clock. Returns the settling time in us.
proc startup::settle_us {levels} {
    variable period_us
    variable target
    variable tolerance
    variable window
    variable least_clocks

    set clocks [expr {[llength $levels] - 1}]
    if {$clocks < $least_clocks} {
        error "startup: $clocks clocks, at least $least_clocks needed"
    }
    foreach level $levels {
        if {![string is integer -strict $level] || abs($level) > 7 || $level % 2 == 0} {
            error "startup: code '$level' is not a level"
        }
    }
    set index [bitstream::settle_index [lrange $levels 1 end] $target $tolerance $window]
    if {$index < 0} {
        puts "startup: output not settled within the run"
        set index $clocks
    }
    return [expr {($index + 1) * $period_us}]
}

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set folder [bitstream::run_folder]
    set supply [bitstream::run_supply]
    set levels [bitstream::levels [bitstream::read_table [file join $folder startup_q.txt]] $supply]
    puts [format "settle_us = %.3f" [startup::settle_us $levels]]
    bitstream::print_cpu $folder
}
