# ==============================================================================
# common.tcl        tcltest set-up shared by every test file
# ==============================================================================
package require tcltest 2.5
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

# 1 when low <= value <= high
proc within {value low high} {
    return [expr {$value >= $low && $value <= $high}]
}

# 1 when the script raises an error
proc fails {script} {
    return [catch {uplevel 1 $script}]
}
