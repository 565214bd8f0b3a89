# ==============================================================================
# overload_post.tcl        Clocks to recover from overload
# ==============================================================================
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts bitstream.tcl]

namespace eval overload {
    # Sample 48 is the last one decided while the overload is applied. The
    # tail of 128 clocks is twice the row's 64 and holds the tone's trough.
    variable release 48
    variable run_length 4
    variable least_tail 128
}

# ------------------------------------------------------------------------------
# Recovery count
# ------------------------------------------------------------------------------
# levels holds one code a clock, index 0 at the start. Returns the clocks from
# the release to the last code of the last run of run_length full-scale codes
# (+7 or -7), or 0 when no such run ends after the release. A record that is
# short, holds a code that is not a level, or ends inside such a run, fails.
proc overload::recovery_clocks {levels release run_length least_tail} {
    set count [llength $levels]
    if {$count < $release + $least_tail + 1} {
        error "overload: $count codes, at least [expr {$release + $least_tail + 1}] needed"
    }
    set last_end -1
    set run 0
    for {set i 0} {$i < $count} {incr i} {
        set level [lindex $levels $i]
        if {![string is integer -strict $level] || abs($level) > 7 || $level % 2 == 0} {
            error "overload: code '$level' at clock $i is not a level"
        }
        if {abs($level) == 7} {
            incr run
            if {$run >= $run_length} {
                set last_end $i
            }
        } else {
            set run 0
        }
    }
    if {$run >= $run_length} {
        error "overload: still at full scale after [expr {$count - 1 - $release}] clocks"
    }
    return [expr {max(0, $last_end - $release)}]
}

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set folder [bitstream::run_folder]
    set supply [bitstream::run_supply]
    set levels [bitstream::levels [bitstream::read_table [file join $folder overload_q.txt]] $supply]
    set expected [expr {$overload::release + $overload::least_tail + 1}]
    if {[llength $levels] != $expected} {
        error "overload: [llength $levels] codes, $expected expected"
    }
    set clocks [overload::recovery_clocks $levels $overload::release \
                    $overload::run_length $overload::least_tail]
    puts "recovery_clocks = $clocks"
    bitstream::print_cpu $folder
}
