# ==============================================================================
# model_sv.test        SystemVerilog loop model against known answers
# ==============================================================================
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root scripts model.tcl]

set folder [exec mktemp -d /tmp/model_sv.XXXXXX]
set nominal [file join $root model nominal.params]
set quiet [file join $folder quiet.params]
model::write_parameters [model::parameters_with $nominal {noise_v_rthz 0}] $quiet \
    "nominal without noise, for the tests"

# Runs the binary on a parameter file written verbatim; returns its error.
proc raw_run {text} {
    global folder
    set run [file join $folder raw[incr ::raw_runs]]
    file mkdir $run
    set file [open [file join $run model.params] w]
    puts -nonewline $file $text
    close $file
    set file [open [file join $run in.txt] w]
    puts $file "0.0 0 0"
    close $file
    set here [pwd]
    cd $run
    set status [catch {exec [file join $folder obj Vmodel_run] +in=in.txt +out=out.txt 2>@1} log]
    cd $here
    return [expr {$status ? $log : "no error"}]
}
set raw_runs 0
set offsets 0

proc nominal_text {} {
    set file [open $::nominal r]
    set text [read $file]
    close $file
    return $text
}

proc edited {pattern replacement} {
    regsub -line $pattern [nominal_text] $replacement text
    return $text
}

proc write_file {name text} {
    set path [file join $::folder $name]
    set file [open $path w]
    puts -nonewline $file $text
    close $file
    return $path
}

proc mean {values} {
    return [expr {[tcl::mathop::+ 0.0 {*}$values] / [llength $values]}]
}

# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------
test model_sv-1 "model_sv: model, runner and logic build without -march" {
    file executable [model::build $folder]
} 1

# ------------------------------------------------------------------------------
# Against loop.tcl
# ------------------------------------------------------------------------------
# Same DC input from rest in both models: every sample of v agrees, which
# checks the node equations, the DAC timing, the weights and the RC scale.
proc dc_against_tcl {overrides} {
    global folder quiet
    set parameters [model::parameters_with $quiet $overrides]
    set run [loop::circuit_run [model::circuit $parameters] [dict create clocks 64 settle 0 dc 0.1]]
    set vectors [lrepeat 64 {0.1 0 0}]
    set lines [dict get [model::run $folder $parameters $vectors compare "test"] lines]
    set worst 0.0
    set codes 0
    foreach line $lines v [dict get $run v] level [dict get $run codes] {
        set worst [expr {max($worst, abs([lindex $line 2] - $v))}]
        if {[model::thermometer_code [lindex $line 0]] != round($level * 14.0)} { incr codes }
    }
    return [list [expr {$worst < 1e-5}] $codes]
}

test model_sv-2 "model_sv: v follows loop.tcl clock by clock at nominal" {
    dc_against_tcl {}
} {1 0}

test model_sv-3 "model_sv: v follows loop.tcl with unequal DAC1 units, RC x1.3 and gm -20 %" {
    dc_against_tcl {weights {1.03 0.98 1.0 0.97 1.02 1.0 1.01} rc 1.3 gm 2.16e-3}
} {1 0}

# The model takes vin once a clock and interpolates, loop.tcl carries an
# exact sinusoid, so the records part after a few clocks and each lands on
# its own periodic orbit. Single records then scatter by about 1.5 dB, and
# the mean of eight phases is compared.
test model_sv-4 "model_sv: SNDR within 1 dB of loop.tcl, 8 records of 16384 clocks" {
    set pi [expr {acos(-1.0)}]
    set parameters [model::read_parameters $quiet]
    set frequency [expr {97 * [dict get $parameters fs] / 16384}]
    set step [expr {2.0 * $pi * 97 / 16384}]
    set differences {}
    set clipped 0
    foreach phase {0.0 0.7 1.4 2.1 2.8 3.5 4.2 4.9} {
        set sv [model::tone $folder $quiet -reset 0 -phase $phase]
        set tcl [loop::circuit_run [model::circuit $parameters] [dict create clocks 16384 \
            settle 257 amplitude 0.25 frequency $frequency phase [expr {$phase - $step}]]]
        set tcl_sndr [dict get [spectrum::sndr [dict get $tcl codes] 97 512] sndr_db]
        lappend differences [expr {[dict get $sv sndr_db] - $tcl_sndr}]
        if {[dict get $sv peak_x1] >= [dict get $parameters swing1_v]
                || [dict get $sv peak_v] >= [dict get $parameters swing2_v]
                || [dict get $tcl overload] > 0.0} { incr clipped }
    }
    set worst [tcl::mathfunc::max {*}[lmap x $differences {expr {abs($x)}}]]
    list [expr {abs([mean $differences]) < 1.0}] [expr {$worst < 2.5}] $clipped
} {1 1 0}

# The signal transfer is linear, so the tone's own bin agrees closely where
# the noise does not. At the band edge it carries the feedforward through
# Cu and Ru, and the interpolation's droop there is 0.3 %.
proc tone_amplitude {codes bin} {
    set pi [expr {acos(-1.0)}]
    set count [llength $codes]
    set re 0.0
    set im 0.0
    set n 0
    foreach code $codes {
        set angle [expr {2.0 * $pi * $bin * $n / $count}]
        set re [expr {$re + $code * cos($angle)}]
        set im [expr {$im - $code * sin($angle)}]
        incr n
    }
    return [expr {2.0 * hypot($re, $im) / $count}]
}

test model_sv-5 "model_sv: band-edge tone amplitude within 1 % of loop.tcl" {
    set parameters [model::read_parameters $quiet]
    set frequency [expr {480 * [dict get $parameters fs] / 16384}]
    set sv [model::tone $folder $quiet -bin 480 -reset 0]
    set tcl [loop::circuit_run [model::circuit $parameters] [dict create clocks 16384 \
        settle 257 amplitude 0.25 frequency $frequency]]
    set sv_amplitude [expr {[tone_amplitude [dict get $sv codes] 480] * 0.5 / 7}]
    set tcl_amplitude [tone_amplitude [dict get $tcl codes] 480]
    within [expr {$sv_amplitude / $tcl_amplitude}] 0.99 1.01
} 1

# ------------------------------------------------------------------------------
# DC transfer
# ------------------------------------------------------------------------------
# The input sees Rin with the 50 ohm source against DAC1's Ru1/7, so 0.2 V
# reads 0.2 * 10 k / 10.05 k, within the 256-clock residual.
test model_sv-6 "model_sv: +40 % of full scale" {
    set mean [model::dc_mean $folder $nominal 0.2 256]
    within $mean [expr {0.2 * 10e3 / 10.05e3 - 0.0015}] [expr {0.2 * 10e3 / 10.05e3 + 0.0015}]
} 1

test model_sv-7 "model_sv: -40 % of full scale" {
    set mean [model::dc_mean $folder $nominal -0.2 256]
    within $mean [expr {-0.2 * 10e3 / 10.05e3 - 0.0015}] [expr {-0.2 * 10e3 / 10.05e3 + 0.0015}]
} 1

# ------------------------------------------------------------------------------
# Parameter file faults, in the model and in the Tcl reader
# ------------------------------------------------------------------------------
set faults [dict create \
    missing  [list [edited {^gm .*$} ""] "*parameter gm is missing*"] \
    repeated [list "[nominal_text]gm 2.7e-3\n" "*gm given twice*"] \
    garbled  [list [edited {^gm .*$} "gm 2.7e-3x"] "*gm = '2.7e-3x' is not a number*"] \
    nan      [list [edited {^gm .*$} "gm nan"] "*gm = 'nan' is not a number*"] \
    infinite [list [edited {^gm .*$} "gm 1e999"] "*gm = '1e999' is not finite*"] \
    unknown  [list "[nominal_text]gain 2.7e-3\n" "*unknown parameter gain*"] \
    count    [list [edited {^weights .*$} "weights 1 1 1 1 1 1"] "*weights takes 7 values, 6 given*"]]

set number 7
dict for {name fault} $faults {
    lassign $fault text pattern
    test model_sv-[incr number] "model_sv: the model stops on a $name entry" {
        string match $pattern [raw_run $text]
    } 1
    test model_sv-[incr number] "model_sv: the Tcl reader fails on a $name entry" {
        catch {model::read_parameters [write_file $name.params $text]} message
        string match $pattern $message
    } 1
}

test model_sv-[incr number] "model_sv: the nominal file runs" {
    raw_run [nominal_text]
} "no error"

# ------------------------------------------------------------------------------
# Test mode
# ------------------------------------------------------------------------------
# Worked by hand from the nominal network (Rin of 10 k with the 50 ohm
# source, DAC1's seven 70 k units): opamp1's offset is the input-referred
# one times g_in/(g_in + g1), and with Rin/2 from the shorted taps it
# reaches the code (2 g_in + g1)/g1 times over, so the code level reads
# 1.4913 times the input-referred offset. An ideal short of the input would
# read 0.995 times it, and the logic's word, with 3/2 divided out, reads
# 0.9942 times it.
set g_in [expr {1.0 / 10.05e3}]
set g1 [expr {7.0 / 70e3}]
set test_gain [expr {$g_in / ($g_in + $g1) * (2.0 * $g_in + $g1) / $g1}]

test model_sv-[incr number] "model_sv: hand-worked test-mode gain" {
    format %.4f $test_gain
} 1.4913

foreach offset {3.00e-3 -1.70e-3} {
    set path [write_file offset[incr offsets].params \
        "# nominal with an offset\n[edited {^offset_v .*$} "offset_v $offset"]"]
    test model_sv-[incr number] "model_sv: test-mode code level for an offset of [expr {$offset * 1e3}] mV" {
        set level [expr {1e3 * [model::test_level $folder $path 4096]}]
        set expected [expr {$offset * 1e3 * $test_gain}]
        within $level [expr {$expected - 0.1}] [expr {$expected + 0.1}]
    } 1
    test model_sv-[incr number] "model_sv: test-mode word for an offset of [expr {$offset * 1e3}] mV" {
        set word [model::test_word $folder $path]
        set expected [expr {$offset * 1e3 * $test_gain * 2.0 / 3.0}]
        within $word [expr {$expected - 0.1}] [expr {$expected + 0.1}]
    } 1
}

test model_sv-[incr number] "model_sv: the test-mode level needs a clock count" {
    list [fails {model::test_level $folder $nominal 0}] [fails {model::test_level $folder $nominal x}]
} {1 1}

test model_sv-[incr number] "model_sv: TEST shorts 0.2 V at the input" {
    set vectors [concat [list {0.2 0 1}] [lrepeat 1056 {0.2 1 0}]]
    set lines [dict get [model::run $folder [model::read_parameters $nominal] $vectors short "test"] lines]
    set codes [lmap line [lrange $lines 33 end] {model::thermometer_code [lindex $line 0]}]
    within [expr {[mean $codes] * 0.5 / 7}] -0.002 0.002
} 1

# ------------------------------------------------------------------------------
# Reset and clipping
# ------------------------------------------------------------------------------
proc peaks {vectors} {
    global folder nominal
    set lines [dict get [model::run $folder [model::read_parameters $nominal] $vectors peaks "test"] lines]
    set x1 0.0
    set v 0.0
    foreach line $lines {
        set v  [expr {max($v, abs([lindex $line 2]))}]
        set x1 [expr {max($x1, abs([lindex $line 3]))}]
    }
    return [list $x1 $v]
}

# 5 V clips both amplifiers before the logic's overload reset can act.
test model_sv-[incr number] "model_sv: x1 and v stop at their swings" {
    lassign [peaks [lrepeat 16 {5.0 0 0}]] x1 v
    list [within $x1 0.999 1.0] [within $v 1.0 1.14]
} {1 1}

test model_sv-[incr number] "model_sv: rst holds the integrators at 160 % of full scale" {
    lassign [peaks [lrepeat 64 {0.8 0 1}]] x1 v
    list [expr {$x1 < 0.15}] [expr {$v < 0.15}]
} {1 1}

# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------
# 1 uV/rtHz over 2 MHz against a 0.25 V tone is 41.9 dB, far below the
# quantization noise, so a factor of 2 in density shows as 6 dB.
test model_sv-[incr number] "model_sv: input noise density sets the in-band noise" {
    set result [model::tone $folder $nominal -set {noise_v_rthz 1e-6}]
    within [dict get $result sndr_db] 40.9 42.9
} 1

test model_sv-[incr number] "model_sv: noise repeats with its seed and changes with another" {
    set first  [dict get [model::tone $folder $nominal -clocks 1024 -bin 7 -set {seed 5}] codes]
    set second [dict get [model::tone $folder $nominal -clocks 1024 -bin 7 -set {seed 5}] codes]
    set other  [dict get [model::tone $folder $nominal -clocks 1024 -bin 7 -set {seed 6}] codes]
    list [expr {$first eq $second}] [expr {$first eq $other}]
} {1 0}

file delete -force $folder
cleanupTests
