# ==============================================================================
# floor.test        In-band floor of the long tone record
# ==============================================================================
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root benches tone_long_post.tcl]

# A coherent record of 2048 samples: the tone in bin 12 with amplitude 1 and
# further tones given as a dict of bin and amplitude.
proc floor_record {others} {
    set pi [expr {acos(-1.0)}]
    set samples {}
    for {set n 0} {$n < 2048} {incr n} {
        set value [expr {sin(2.0 * $pi * 12 * $n / 2048)}]
        dict for {bin amplitude} $others {
            set value [expr {$value + $amplitude * sin(2.0 * $pi * $bin * $n / 2048 + 0.3)}]
        }
        lappend samples $value
    }
    return $samples
}

proc floor_of {samples} {
    floor::floor $samples 12 20 48
}

# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
# Bins 20 to 48 without 23 to 25, 35 to 37 and 47 to 48 leave 21 bins. A tone
# 40 dB down in bin 30 falls wholly inside them: -40 - 10 log10(21) dBc.
test floor-1 "floor: a tone 40 dB down spread over 21 bins" {
    set floor [floor_of [floor_record {30 0.01}]]
    list [within [dict get $floor floor_dbc] -53.32 -53.12] [dict get $floor bins]
} {1 21}

test floor-2 "floor: twice the amplitude reads 6 dB more" {
    set floor [floor_of [floor_record {30 0.02}]]
    within [dict get $floor floor_dbc] -47.30 -47.10
} 1

test floor-3 "floor: harmonics are measured apart and kept out of the floor" {
    set floor [floor_of [floor_record {24 0.001 36 0.0001 30 0.01}]]
    list [within [dict get $floor hd2_dbc] -60.1 -59.9] \
         [within [dict get $floor hd3_dbc] -80.1 -79.9] \
         [within [dict get $floor floor_dbc] -53.32 -53.12]
} {1 1 1}

test floor-4 "floor: the third harmonic larger than the second" {
    set floor [floor_of [floor_record {24 0.0001 36 0.001 30 0.01}]]
    list [within [dict get $floor hd2_dbc] -80.1 -79.9] \
         [within [dict get $floor hd3_dbc] -60.1 -59.9]
} {1 1}

test floor-5 "floor: a tone outside the band is not floor" {
    set floor [floor_of [floor_record {30 0.001 60 0.1}]]
    within [dict get $floor floor_dbc] -73.32 -73.12
} 1

# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------
test floor-6 "floor: a record with no power in the band fails" {
    fails {floor_of [floor_record {}]}
} 1

test floor-7 "floor: a short record fails" {
    fails {floor::floor [lrange [floor_record {30 0.01}] 0 63] 12 20 48}
} 1

test floor-8 "floor: a garbled sample fails" {
    fails {floor_of [lreplace [floor_record {30 0.01}] 100 100 0.1x]}
} 1

test floor-9 "floor: a non-finite sample fails" {
    fails {floor_of [lreplace [floor_record {30 0.01}] 100 100 NaN]}
} 1

test floor-10 "floor: a record that is not a power of two fails" {
    fails {floor_of [lrange [floor_record {30 0.01}] 0 2046]}
} 1

# ------------------------------------------------------------------------------
# Post script on a run folder
# ------------------------------------------------------------------------------
test floor-11 "floor: post script fails without its log" {
    set folder [file join /tmp floor_test_[pid]_[clock clicks]]
    file mkdir $folder
    set failed [catch {exec env SIGNOFF_DIR=$folder tclsh [file join $root benches tone_long_post.tcl]}]
    file delete -force $folder
    set failed
} 1

cleanupTests
