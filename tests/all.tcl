# ==============================================================================
# all.tcl        Runs every test file of the project under tcltest
# ==============================================================================
package require tcltest 2.5

namespace eval all {
    variable here   [file dirname [file normalize [info script]]]
    variable passed 0
    variable failed 0
}
tcltest::configure {*}$argv

# Each file's counts are read as its cleanupTests starts, before they are
# cleared, and a file that stops with an error counts as one failure.
proc all::tally {args} {
    variable passed
    variable failed
    incr passed $::tcltest::numTests(Passed)
    incr failed $::tcltest::numTests(Failed)
}
trace add execution ::tcltest::cleanupTests enter all::tally

foreach all::file [lsort [glob -directory $all::here *.test]] {
    if {[catch {uplevel #0 [list source $all::file]} all::message]} {
        puts "FAIL [file tail $all::file]: $all::message"
        incr all::failed
    }
}

puts "$all::passed passed, $all::failed failed"
exit [expr {$all::failed == 0 ? 0 : 1}]
