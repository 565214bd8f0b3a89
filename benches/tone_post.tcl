# ==============================================================================
# tone_post.tcl        SNDR of the tone testbench record
# ==============================================================================
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts bitstream.tcl]
source [file join $root scripts spectrum.tcl]

if {[llength $argv] != 1 || ![string is integer -strict [lindex $argv 0]]} {
    error "usage: tone_post.tcl TONE_BIN"
}
set tone_bin [lindex $argv 0]
set folder [bitstream::run_folder]
set supply [bitstream::run_supply]

# samples 1..32 are settling; 33..544 are the record
set levels [bitstream::levels [bitstream::read_table [file join $folder tone_q.txt]] $supply]
if {[llength $levels] < 545} {
    error "tone: [llength $levels] samples, 545 expected"
}
set result [spectrum::sndr [lrange $levels 33 544] $tone_bin 16]
puts [format "sndr_db = %.2f" [dict get $result sndr_db]]

# supply current from the deck's own line in the log
set text [bitstream::run_log $folder tone]
if {![regexp -line {^supply_ma = ([-0-9.eE+]+)$} $text -> supply_ma]} {
    error "tone: no supply current in [file join $folder run.log]"
}
puts [format "power_mw = %.3f" [expr {$supply_ma * $supply}]]

bitstream::print_cpu $folder
