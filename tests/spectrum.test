# ==============================================================================
# spectrum.test        Known answers of the in-band SNDR measurement
# ==============================================================================
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root scripts spectrum.tcl]

proc tones {count args} {
    set pi [expr {acos(-1.0)}]
    set samples {}
    for {set n 0} {$n < $count} {incr n} {
        set value 0.0
        foreach {bin amplitude} $args {
            set value [expr {$value + $amplitude * sin(2.0 * $pi * $bin * $n / $count + 0.3 * $bin)}]
        }
        lappend samples $value
    }
    return $samples
}

# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
test spectrum-1 "spectrum: tone over an in-band tone 40 dB down" {
    within [dict get [spectrum::sndr [tones 512 3 1.0 10 0.01] 3 16] sndr_db] 39.95 40.05
} 1

test spectrum-2 "spectrum: halving the tone reads 6 dB less" {
    within [dict get [spectrum::sndr [tones 512 3 0.5 10 0.01] 3 16] sndr_db] 33.93 34.03
} 1

test spectrum-3 "spectrum: 80 dB needs the periodic window" {
    within [dict get [spectrum::sndr [tones 512 3 1.0 12 1e-4] 3 16] sndr_db] 79.5 80.5
} 1

test spectrum-4 "spectrum: a tone above the band is not noise" {
    within [dict get [spectrum::sndr [tones 512 3 1.0 12 1e-3 40 0.5] 3 16] sndr_db] 59.9 60.1
} 1

test spectrum-5 "spectrum: DC is left out" {
    set samples [lmap x [tones 512 3 1.0 9 0.001] {expr {$x + 0.3}}]
    within [dict get [spectrum::sndr $samples 3 16] sndr_db] 59.9 60.1
} 1

test spectrum-6 "spectrum: noise bins counted, bin 1 among them" {
    dict get [spectrum::sndr [tones 512 3 1.0 10 0.01] 3 16] noise_bins
} 13

# The window leaves about 5/6 of a bin-1 tone's power in bins 1 and 2, and
# the rest in bin 0. Counting from bin 2 alone would read 47.8 dB.
test spectrum-7 "spectrum: a tone in bin 1 is noise" {
    within [dict get [spectrum::sndr [tones 512 5 1.0 1 0.01] 5 16] sndr_db] 40.8 41.3
} 1

test spectrum-8 "spectrum: a large offset does not leak into bin 1" {
    set samples [lmap x [tones 512 3 1.0 9 1e-4] {expr {$x + 2.0}}]
    within [dict get [spectrum::sndr $samples 3 16] sndr_db] 79.5 80.5
} 1

test spectrum-9 "spectrum: window is periodic" {
    set window [spectrum::hann 8]
    list [lindex $window 0] [lindex $window 4] [expr {[lindex $window 7] > 0.1}]
} {0.0 1.0 1}

# ------------------------------------------------------------------------------
# Bad records
# ------------------------------------------------------------------------------
test spectrum-10 "spectrum: text in the record fails" {
    fails {spectrum::sndr [lreplace [tones 64 3 1.0 5 0.1] 7 7 abc] 3 16}
} 1

test spectrum-11 "spectrum: NaN in the record fails" {
    fails {spectrum::sndr [lreplace [tones 64 3 1.0 5 0.1] 7 7 NaN] 3 16}
} 1

test spectrum-12 "spectrum: infinity in the record fails" {
    fails {spectrum::sndr [lreplace [tones 64 3 1.0 5 0.1] 7 7 Inf] 3 16}
} 1

test spectrum-13 "spectrum: short record fails" {
    fails {spectrum::sndr {1 2 3} 1 2}
} 1

test spectrum-14 "spectrum: length not a power of two fails" {
    fails {spectrum::sndr [lrange [tones 512 3 1.0 10 0.01] 0 499] 3 16}
} 1

test spectrum-15 "spectrum: a record without the tone reads far below zero" {
    expr {[dict get [spectrum::sndr [tones 512 10 0.01] 3 16] sndr_db] < -40.0}
} 1

test spectrum-16 "spectrum: a tone whose side bin is bin 1 fails" {
    fails {spectrum::sndr [tones 512 2 1.0] 2 16}
} 1

test spectrum-17 "spectrum: tone outside the band fails" {
    fails {spectrum::sndr [tones 512 20 1.0] 20 16}
} 1

cleanupTests
