# ==============================================================================
# loop_margin.test        Phase margin read from an unwrapped loop phase
# ==============================================================================
source [file join [file dirname [file normalize [info script]]] common.tcl]
set cases [file join $root tests cases]

# Runs one test deck from the project's root and returns its figures as a
# dict. An ngspice error, or a figure without a number, is an error here.
proc margin_case {name} {
    global root cases
    set deck [file join $cases loop_margin_$name.sp]
    if {![file exists $deck]} {
        error "no deck $deck"
    }
    set here [pwd]
    cd $root
    set failed [catch {exec ngspice -b $deck 2>@1} output]
    cd $here
    if {[regexp -line {^Error: (.*)$} $output -> message]} {
        error $message
    }
    if {$failed} {
        error "ngspice failed: [string range $output 0 200]"
    }
    set figures {}
    foreach name {margin_deg critical_deg crossover_hz} {
        if {![regexp -line "^$name = (\\S+)\$" $output -> value] || ![string is double -strict $value]} {
            error "no $name in the output"
        }
        dict set figures $name $value
    }
    return $figures
}

# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
# Two poles at 1 MHz with 1 MHz unity gain cross at 0.786 MHz with 51.83
# degrees, the closed form of x^4 + x^2 = 1.
test loop_margin-1 "loop_margin: two-pole loop" {
    set figures [margin_case plain]
    list [within [dict get $figures margin_deg] 51.78 51.88] \
         [dict get $figures critical_deg] \
         [within [dict get $figures crossover_hz] 0.785e6 0.787e6]
} {1 -180 1}

# The right-half-plane pair adds a full clockwise turn where |T| < 1, as in
# ota2's loop, so the critical phase is -540 degrees. The margin, from an
# exact evaluation of the same loop, is 60.33 degrees.
test loop_margin-2 "loop_margin: turn below 0 dB, right-half-plane zeros" {
    set figures [margin_case notch_rhp]
    list [within [dict get $figures margin_deg] 60.23 60.43] \
         [dict get $figures critical_deg]
} {1 -540}

# The mirrored pair turns the phase the other way, and the margin stays.
test loop_margin-3 "loop_margin: turn below 0 dB, left-half-plane zeros" {
    set figures [margin_case notch_lhp]
    list [within [dict get $figures margin_deg] 60.20 60.40] \
         [dict get $figures critical_deg]
} {1 -180}

# Three poles with a DC gain of 20 reach -180 degrees at |T| = 2.5 and cross
# 0 dB at -205.15 degrees. A fold of that phase would read 334.85 degrees.
test loop_margin-4 "loop_margin: phase through -180 above 0 dB reads negative" {
    set figures [margin_case conditional]
    within [dict get $figures margin_deg] -25.25 -25.05
} 1

# A zero pair with a damping of 1e-4 at 1 GHz jumps by nearly 180 degrees
# between two points, three decades above the crossover, where it cannot
# enter the margin. Its poles take 0.09 degrees at the crossover.
test loop_margin-5 "loop_margin: a sharp notch above the crossover is left out" {
    set figures [margin_case notch_above]
    within [dict get $figures margin_deg] 51.69 51.79
} 1

# ------------------------------------------------------------------------------
# Readings that must fail
# ------------------------------------------------------------------------------
test loop_margin-6 "loop_margin: three points a decade cannot be unwrapped" {
    fails {margin_case coarse}
} 1

test loop_margin-7 "loop_margin: no 0 dB crossing fails" {
    fails {margin_case no_crossing}
} 1

test loop_margin-8 "loop_margin: missing deck fails" {
    fails {margin_case absent}
} 1

cleanupTests
