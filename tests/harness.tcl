# ==============================================================================
# harness.tcl        Minimal test runner for the project's Tcl code
# ==============================================================================
namespace eval harness {
    variable passed 0
    variable failed 0
    variable failures {}
}

# test name script ?expected? : the script's result must equal expected.
proc harness::test {name script expected} {
    variable passed
    variable failed
    variable failures
    if {[catch {uplevel 1 $script} result]} {
        set result "error: $result"
    }
    if {$result eq $expected} {
        incr passed
    } else {
        incr failed
        lappend failures "$name: got '$result', expected '$expected'"
    }
}

# within value low high : 1 when low <= value <= high.
proc harness::within {value low high} {
    return [expr {$value >= $low && $value <= $high}]
}

# fails script : 1 when the script raises an error.
proc harness::fails {script} {
    return [catch {uplevel 1 $script}]
}

proc harness::report {} {
    variable passed
    variable failed
    variable failures
    foreach line $failures { puts "FAIL $line" }
    puts "$passed passed, $failed failed"
    return [expr {$failed == 0}]
}
