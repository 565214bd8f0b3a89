# ==============================================================================
# startup.test        Settling time of the start-up testbench
# ==============================================================================
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root benches startup_post.tcl]

# A record of the t = 0 sample and clocks codes: -7 (a rail) up to and
# including clock rail_to, then the input's 2.8 levels as a repeating 3 3 3 3 1
# pattern, with the codes in extra (a dict of clock and code) written over it.
proc startup_record {rail_to {clocks 96} {extra {}}} {
    set levels {-7}
    set settled {3 3 3 3 1}
    for {set clock 1} {$clock <= $clocks} {incr clock} {
        if {$clock <= $rail_to} {
            lappend levels -7
        } else {
            lappend levels [lindex $settled [expr {$clock % 5}]]
        }
    }
    dict for {clock code} $extra {
        lset levels $clock $code
    }
    return $levels
}

# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
test startup-1 "startup: settled after clock 24 reads 25 clocks" {
    format %.3f [startup::settle_us [startup_record 24]]
} 0.391

test startup-2 "startup: a later rail sets the time" {
    format %.3f [startup::settle_us [startup_record 24 96 {40 -7 41 -7 42 -7}]]
} [format %.3f [expr {43 * 0.015625}]]

test startup-3 "startup: one rail code past 1 us sets the time" {
    format %.3f [startup::settle_us [startup_record 24 96 {70 -7}]]
} [format %.3f [expr {71 * 0.015625}]]

test startup-4 "startup: settling just past 1 us is seen within the record" {
    format %.3f [startup::settle_us [startup_record 66]]
} [format %.3f [expr {67 * 0.015625}]]

test startup-5 "startup: an unsettled record reads past its end" {
    startup::settle_us [startup_record 96]
} [expr {97 * 0.015625}]

test startup-6 "startup: a rail in the last window unsettles the record" {
    startup::settle_us [startup_record 24 96 {94 -7 95 -7 96 -7}]
} [expr {97 * 0.015625}]

# ------------------------------------------------------------------------------
# Records that must fail
# ------------------------------------------------------------------------------
test startup-7 "startup: a record short of the row's 1 us and two windows fails" {
    fails {startup::settle_us [startup_record 24 95]}
} 1

test startup-8 "startup: a garbled code fails" {
    fails {startup::settle_us [startup_record 24 96 {50 x}]}
} 1

test startup-9 "startup: an even code fails" {
    fails {startup::settle_us [startup_record 24 96 {50 2}]}
} 1

# ------------------------------------------------------------------------------
# Post script on a run folder
# ------------------------------------------------------------------------------
# Writes codes as the testbench's wrdata table into a fresh folder and runs the
# post script there, as signoff does.
proc startup_post_run {levels} {
    global root
    set folder [file join /tmp startup_test_[pid]_[clock clicks]]
    file mkdir $folder
    set handle [open [file join $folder startup_q.txt] w]
    puts $handle " time v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6)"
    set clock 0
    foreach level $levels {
        set ones [expr {($level + 7) / 2}]
        set row [format %.6e [expr {$clock * 15.625e-9}]]
        for {set bit 0} {$bit < 7} {incr bit} {
            append row " " [expr {$bit < $ones ? "1.2" : "0.001"}]
        }
        puts $handle $row
        incr clock
    }
    close $handle
    set failed [catch {
        exec env SIGNOFF_DIR=$folder SIGNOFF_VDD=1.2 tclsh [file join $root benches startup_post.tcl] 2>@1
    } output]
    file delete -force $folder
    if {$failed} {
        error $output
    }
    return $output
}

test startup-10 "startup: post script prints the time" {
    startup_post_run [startup_record 24]
} {settle_us = 0.391}

test startup-11 "startup: post script fails on a short run" {
    fails {startup_post_run [startup_record 24 80]}
} 1

test startup-12 "startup: post script fails on a missing record" {
    fails {exec env SIGNOFF_DIR=/nonexistent tclsh [file join $root benches startup_post.tcl]}
} 1

cleanupTests
