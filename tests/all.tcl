# ==============================================================================
# all.tcl        Runs every test file of the project
# ==============================================================================
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests harness.tcl]

foreach file [lsort [glob -directory [file join $root tests] *.test]] {
    if {[catch {source $file} message]} {
        incr harness::failed
        lappend harness::failures "[file tail $file]: $message"
    }
}
exit [expr {[harness::report] ? 0 : 1}]
