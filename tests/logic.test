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

# ------------------------------------------------------------------------------
# Scaled word at known sums
# ------------------------------------------------------------------------------
# The logic alone in Icarus, with Q held at one code through a whole test.
# 4096 codes of c give round(c * 4096 * 3125/2688), the sum in volts with
# the test mode's gain of 3/2 divided out: 4762 for +1 and -1 (an ideal
# short of the input would need 7143), 14286 for +3 and -3, and saturation
# at +7 and -7.
set word_folder [exec mktemp -d /tmp/logic_word.XXXXXX]
set handle [open [file join $word_folder word_test.sv] w]
puts $handle {
`timescale 1ns / 1ps
module word_test;
    logic       clk   = 1'b0;
    logic       rst_n = 1'b0;
    logic       test  = 1'b0;
    logic [6:0] q     = 7'b0001111;
    int         ones;
    rotdsm_logic dut (.clk(clk), .rst_n(rst_n), .q(q), .test(test), .sclk(1'b0),
                      .cs_n(1'b1), .sdi(1'b0), .sdo(), .code(), .rst());
    always #7.8125 clk = ~clk;
    initial begin
        if (!$value$plusargs("ones=%d", ones)) $fatal(1, "word_test: +ones=N is missing");
        for (int k = 0; k < 7; k++) q[k] = k < ones;
        repeat (4) @(posedge clk);
        rst_n = 1'b1;
        repeat (8) @(posedge clk);
        test = 1'b1;
        repeat (4200) @(posedge clk);
        $display("valid = %0d", dut.valid);
        $display("offset_word = %0d", dut.offset_word);
        $finish;
    end
endmodule
}
close $handle
exec iverilog -g2012 -o [file join $word_folder word_test] [file join $word_folder word_test.sv] \
    [file join $root rtl rotdsm_logic.sv]

# Word of a test with Q at the given count of ones; fails without valid.
proc held_word {ones} {
    global word_folder
    set text [exec vvp -n [file join $word_folder word_test] +ones=$ones]
    if {![regexp -line {^valid = 1$} $text]} {
        error "word_test: no valid word for $ones ones"
    }
    if {![regexp -line {^offset_word = (-?[0-9]+)$} $text -> word]} {
        error "word_test: no offset word in '$text'"
    }
    return $word
}

test logic-13 "logic: codes of +1 and -1 read 4762 and -4762" {
    list [held_word 4] [held_word 3]
} {4762 -4762}

test logic-14 "logic: codes of +3 and -3 read 14286 and -14286" {
    list [held_word 5] [held_word 2]
} {14286 -14286}

test logic-15 "logic: full-scale codes saturate at both ends" {
    list [held_word 7] [held_word 0]
} {32767 -32768}

file delete -force $word_folder

cleanupTests
