# ==============================================================================
# logic.test        Parameter copy and figures of the logic bench
# ==============================================================================
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root benches logic.tcl]

set parameters "# nominal\nfs 64e6\noffset_v 0.0\nseed 7"

# ------------------------------------------------------------------------------
# Offset in the parameter copy
# ------------------------------------------------------------------------------
test logic-1 "logic: offset line replaced, others kept" {
    logic::with_offset $parameters 0.0033
} "# nominal\nfs 64e6\noffset_v 0.0033000\nseed 7"

test logic-2 "logic: negative offset keeps its sign" {
    lindex [split [logic::with_offset $parameters -30e-3] \n] 2
} "offset_v -0.0300000"

test logic-3 "logic: a name that only starts with offset_v is left alone" {
    logic::with_offset "offset_vx 1\noffset_v 2" 1e-3
} "offset_vx 1\noffset_v 0.0010000"

test logic-4 "logic: a file without offset_v fails" {
    fails {logic::with_offset "fs 64e6\nseed 7" 0.001}
} 1

test logic-5 "logic: a repeated offset_v fails" {
    fails {logic::with_offset "offset_v 0\noffset_v 1" 0.001}
} 1

test logic-6 "logic: an offset that is not a number fails" {
    fails {logic::with_offset $parameters 3mV}
} 1

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
set output "FAIL frames: pass 0\nrst_misses = 0\nfailures = 2\n- S i m u l a t i o n"

test logic-7 "logic: count read by its own name" {
    list [logic::figure $output failures] [logic::figure $output rst_misses]
} {2 0}

test logic-8 "logic: a longer name holding the name is not read" {
    logic::figure "code_failures = 5\nfailures = 1" failures
} 1

test logic-9 "logic: a missing figure fails" {
    fails {logic::figure "rst_misses = 0" failures}
} 1

test logic-10 "logic: a figure printed twice fails" {
    fails {logic::figure "failures = 0\nfailures = 0" failures}
} 1

test logic-11 "logic: a garbled or negative count fails" {
    list [fails {logic::figure "failures = x" failures}] \
         [fails {logic::figure "failures = nan" failures}] \
         [fails {logic::figure "failures = 1.5" failures}] \
         [fails {logic::figure "failures = -1" failures}] \
         [fails {logic::figure "failures =" failures}]
} {1 1 1 1 1}

test logic-12 "logic: failure lines picked out" {
    logic::failure_lines "FAIL a: one\nrst_misses = 0\n FAIL b\nFAIL c: two"
} {{FAIL a: one} {FAIL c: two}}

cleanupTests
