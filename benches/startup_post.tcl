# ==============================================================================
# startup_post.tcl        Settling time after the supply ramp
# ==============================================================================
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts bitstream.tcl]

set folder [bitstream::run_folder]
set supply [bitstream::run_supply]

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------
# Input +0.2 V of 0.5 V is 2.8 levels; settled means a 16-clock mean within
# half a level of it for the rest of the run.
set period_us 0.015625
set target    2.8
set tolerance 0.5
set window    16

set levels [bitstream::levels [bitstream::read_table [file join $folder startup_q.txt]] $supply]
if {[llength $levels] < 150} {
    error "startup: [llength $levels] samples, 193 expected"
}
# the sample at t = 0 comes before the first clock
set index [bitstream::settle_index [lrange $levels 1 end] $target $tolerance $window]
if {$index < 0} {
    puts "startup: output not settled within the run"
    set index [llength $levels]
}
puts [format "settle_us = %.3f" [expr {($index + 1) * $period_us}]]

bitstream::print_cpu $folder
