# ==============================================================================
# overload.test        Recovery count of the overload testbench
# ==============================================================================
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root benches overload_post.tcl]

# A record of 177 codes: full scale up to and including clock saturated_to,
# then a quiet pattern, with the codes in extra (a dict of clock and code)
# written over it.
proc overload_record {saturated_to {sign 1} {extra {}}} {
    set levels {}
    set quiet {1 -1 3 -3 1 -1 -1 1}
    for {set i 0} {$i < 177} {incr i} {
        if {$i <= $saturated_to} {
            lappend levels [expr {7 * $sign}]
        } else {
            lappend levels [lindex $quiet [expr {$i % 8}]]
        }
    }
    dict for {clock code} $extra {
        lset levels $clock $code
    }
    return $levels
}

proc recovery {levels} {
    overload::recovery_clocks $levels 48 4 128
}

# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
test overload-1 "overload: saturated 12 clocks past the release" {
    recovery [overload_record 60]
} 12

test overload-2 "overload: negative full scale counts the same" {
    recovery [overload_record 60 -1]
} 12

test overload-3 "overload: a later run of four sets the count" {
    recovery [overload_record 60 1 {100 -7 101 -7 102 -7 103 -7}]
} 55

test overload-4 "overload: full scale of either sign makes a run" {
    recovery [overload_record 60 1 {100 7 101 -7 102 7 103 -7}]
} 55

test overload-5 "overload: a run ending just past 64 clocks is counted" {
    recovery [overload_record 60 1 {110 7 111 7 112 7 113 7}]
} 65

test overload-6 "overload: a run of three is not overload" {
    recovery [overload_record 60 1 {100 7 101 7 102 7}]
} 12

test overload-7 "overload: recovered before the release reads zero" {
    recovery [overload_record 30]
} 0

test overload-8 "overload: no full scale at all reads zero" {
    recovery [overload_record -1]
} 0

# ------------------------------------------------------------------------------
# Records that must fail
# ------------------------------------------------------------------------------
test overload-9 "overload: a record that never recovers fails" {
    fails {recovery [overload_record 176]}
} 1

test overload-10 "overload: a record ending in a full-scale run fails" {
    fails {recovery [overload_record 60 1 {172 -7 173 -7 174 -7 175 -7 176 -7}]}
} 1

test overload-11 "overload: a short record fails" {
    fails {recovery [lrange [overload_record 60] 0 175]}
} 1

test overload-12 "overload: an even code fails" {
    fails {recovery [overload_record 60 1 {150 2}]}
} 1

test overload-13 "overload: a code beyond full scale fails" {
    fails {recovery [overload_record 60 1 {150 9}]}
} 1

test overload-14 "overload: a garbled code fails" {
    fails {recovery [overload_record 60 1 {150 x}]}
} 1

# ------------------------------------------------------------------------------
# Post script on a run folder
# ------------------------------------------------------------------------------
# Writes codes as the testbench's wrdata table into a fresh folder and runs the
# post script there, as signoff does.
proc overload_post_run {levels} {
    global root
    set folder [file join /tmp overload_test_[pid]_[clock clicks]]
    file mkdir $folder
    set handle [open [file join $folder overload_q.txt] w]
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
        exec env SIGNOFF_DIR=$folder SIGNOFF_VDD=1.2 tclsh [file join $root benches overload_post.tcl] 2>@1
    } output]
    file delete -force $folder
    if {$failed} {
        error $output
    }
    return $output
}

test overload-15 "overload: post script prints the count" {
    overload_post_run [overload_record 60]
} {recovery_clocks = 12}

test overload-16 "overload: post script fails on a short run" {
    fails {overload_post_run [lrange [overload_record 60] 0 150]}
} 1

test overload-17 "overload: post script fails on a run longer than the deck's" {
    fails {overload_post_run [concat [overload_record 60] {1 -1 1 -1}]}
} 1

test overload-18 "overload: post script fails on a missing record" {
    fails {exec env SIGNOFF_DIR=/nonexistent tclsh [file join $root benches overload_post.tcl]}
} 1

cleanupTests
