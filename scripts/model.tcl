# ==============================================================================
# model.tcl        Builds and runs of the SystemVerilog loop model
# ==============================================================================
package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] loop.tcl]
source [file join [file dirname [file normalize [info script]]] spectrum.tcl]

namespace eval model {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # every name of a parameter file, in the order a copy is written
    variable names {
        fs full_scale quantizer_range levels
        rin ru1 c1 cp1 a1 gbw1
        r2 cff c2 cvg ru2 dac2_sign
        ra cg cpg ru3 dac3_sign
        cu cu_sign ru ru_sign
        gm go cin cout fnd fnd2 cq cv
        td td3 td2 rc
        weights weights2 weights3 thresholds
        offset_v noise_v_rthz swing1_v swing2_v rc_corner seed
    }
    variable lists {weights weights2 weights3 thresholds}

    # tone record
    variable tone_settle 256
    variable tone_clocks 16384
    variable tone_bin    97
    variable band_hz     2e6

    # DC and test mode, as the transistor testbenches count them
    variable dc_settle   32
    variable test_wait   64
    variable test_sum    4096
    variable test_margin 128
}

# ------------------------------------------------------------------------------
# Parameter files
# ------------------------------------------------------------------------------
# model::read_parameters path
#   Reads a parameter file and returns a dict of name and value (a list of
#   seven for the unit weights and thresholds). Fails on a missing, repeated,
#   unknown, garbled or non-finite entry, and on values loop.tcl refuses.
proc model::read_parameters {path} {
    variable names
    variable lists
    if {![file readable $path]} {
        error "model: cannot read parameter file $path"
    }
    set file [open $path r]
    set text [read $file]
    close $file

    set parameters [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || [string index [lindex $words 0] 0] eq "#"} continue
        set values [lassign $words name]
        if {$name ni $names} {
            error "model: $path line $number: unknown parameter $name"
        }
        if {[dict exists $parameters $name]} {
            error "model: $path line $number: $name given twice"
        }
        set count [expr {$name in $lists ? 7 : 1}]
        if {[llength $values] != $count} {
            error "model: $path line $number: $name takes $count values, [llength $values] given"
        }
        foreach value $values {
            if {![regexp {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$} $value]} {
                error "model: $path line $number: $name = '$value' is not a number"
            }
            if {abs(double($value)) > 1e300} {
                error "model: $path line $number: $name = '$value' is not finite"
            }
        }
        dict set parameters $name [expr {$count == 1 ? [lindex $values 0] : $values}]
    }
    foreach name $names {
        if {![dict exists $parameters $name]} {
            error "model: $path: parameter $name is missing"
        }
    }
    check_parameters $parameters $path
    return $parameters
}

proc model::check_parameters {parameters path} {
    if {[catch {loop::check_circuit [circuit $parameters]} message]} {
        error "model: $path: $message"
    }
    dict with parameters {}
    if {$levels != 8} {
        error "model: $path: levels must be 8 for seven comparators"
    }
    foreach weight [concat $weights $weights2 $weights3] {
        if {$weight < 0.0} { error "model: $path: unit weight $weight is negative" }
    }
    if {$swing1_v <= 0.0 || $swing2_v <= 0.0 || $noise_v_rthz < 0.0} {
        error "model: $path: swings must be positive and the noise density not negative"
    }
    if {$seed < 0 || $seed != round($seed)} {
        error "model: $path: seed $seed is not a whole number"
    }
}

# The loop.tcl circuit of a parameter set (DAC1's weights only).
proc model::circuit {parameters} {
    return [dict filter $parameters script {name value} {
        dict exists [loop::circuit_defaults] $name
    }]
}

# Writes a parameter set to path, with a first comment line.
proc model::write_parameters {parameters path comment} {
    variable names
    set file [open $path w]
    puts $file "# $comment"
    foreach name $names {
        puts $file [format "%-16s %s" $name [dict get $parameters $name]]
    }
    close $file
}

# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------
# model::build folder ?logic?
#   Verilates and compiles model_run, rotdsm_model and the logic (by default
#   rtl/rotdsm_logic.sv) into folder/obj from scratch, and returns the binary.
proc model::build {folder {logic ""}} {
    variable root
    set folder [file normalize $folder]
    if {$logic eq ""} { set logic [file join $root rtl rotdsm_logic.sv] }
    set sources [list [file join $root model rotdsm_model.sv] [file join $root model model_run.sv] $logic]
    foreach source $sources {
        if {![file readable $source]} { error "model: source $source is missing" }
    }
    foreach name {CFLAGS CXXFLAGS CPPFLAGS OPT OPT_FAST OPT_SLOW OPT_GLOBAL} {
        if {[info exists ::env($name)] && [string match *-march* $::env($name)]} {
            error "model: $name in the environment sets -march"
        }
    }
    set objects [file join $folder obj]
    file delete -force $objects
    file mkdir $objects

    # Verilated first and compiled after the makefiles are checked
    if {[catch {exec verilator --main --exe --timing -j 2 --timescale 1ps/1fs \
            --top-module model_run -Mdir $objects {*}$sources 2>@1} message]} {
        error "model: verilator failed\n$message"
    }
    foreach makefile [glob -directory $objects *.mk] {
        set file [open $makefile r]
        set text [read $file]
        close $file
        if {[string match *-march* $text]} {
            error "model: [file tail $makefile] sets -march"
        }
    }
    if {[catch {exec make -C $objects -f Vmodel_run.mk -j 2 OBJCACHE= 2>@1} message]} {
        error "model: compiling the model failed\n$message"
    }
    set binary [file join $objects Vmodel_run]
    if {![file executable $binary]} { error "model: no binary after the build" }
    return $binary
}

# ------------------------------------------------------------------------------
# One run
# ------------------------------------------------------------------------------
# Runs the binary of folder on vectors ({vin test rst} a clock) in a new
# subfolder named after kind, with the parameter set as model.params.
# Returns a dict: run, lines ({q code v x1 rst} a clock), offset_word,
# valid, pass.
proc model::run {folder parameters vectors kind comment} {
    set folder [file normalize $folder]
    set binary [file join $folder obj Vmodel_run]
    if {![file executable $binary]} {
        error "model: no model binary in $folder, model::build makes it"
    }
    set index 1
    while {[file exists [file join $folder $kind$index]]} { incr index }
    set run [file join $folder $kind$index]
    file mkdir $run
    write_parameters $parameters [file join $run model.params] $comment

    set file [open [file join $run in.txt] w]
    foreach vector $vectors {
        lassign $vector vin test rst
        puts $file [format "%.9e %d %d" $vin $test $rst]
    }
    close $file

    set here [pwd]
    cd $run
    try {
        set status [catch {exec $binary +in=in.txt +out=out.txt 2>@1} log]
    } finally {
        cd $here
    }
    if {$status} {
        error "model: the model run in $run failed\n$log"
    }
    set summary [dict create]
    foreach line [split $log \n] {
        if {[regexp {^(clocks|offset_word|valid|pass) = (-?[0-9]+)$} $line -> name value]} {
            dict set summary $name $value
        }
    }
    foreach name {clocks offset_word valid pass} {
        if {![dict exists $summary $name]} {
            error "model: the run in $run printed no $name\n$log"
        }
    }
    set lines [read_output [file join $run out.txt]]
    if {[llength $lines] != [llength $vectors] || [dict get $summary clocks] != [llength $vectors]} {
        error "model: [llength $vectors] vectors gave [llength $lines] output lines in $run"
    }
    return [dict merge $summary [dict create run $run lines $lines]]
}

proc model::read_output {path} {
    set file [open $path r]
    set text [string trimright [read $file] \n]
    close $file
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        lassign $fields bits code v x1 rst
        if {[llength $fields] != 5 || ![regexp {^[01]{7}$} $bits] || ![string is integer -strict $code]
                || ![string is double -strict $v] || ![string is double -strict $x1]
                || $v != $v || $x1 != $x1 || abs($v) > 1e30 || abs($x1) > 1e30 || $rst ni {0 1}} {
            error "model: $path line $number is garbled: '$line'"
        }
        lappend lines [list $bits $code $v $x1 $rst]
    }
    return $lines
}

# Signed code of a thermometer word written q6 first (-7 to +7).
proc model::thermometer_code {bits} {
    return [expr {2 * [regexp -all 1 $bits] - 7}]
}

# Parameter set of a file with overrides (a dict of name and value).
proc model::parameters_with {params_path overrides} {
    set parameters [read_parameters $params_path]
    dict for {name value} $overrides {
        if {![dict exists $parameters $name]} { error "model: no parameter $name to set" }
        dict set parameters $name $value
    }
    check_parameters $parameters "$params_path with $overrides"
    return $parameters
}

# ------------------------------------------------------------------------------
# Tone
# ------------------------------------------------------------------------------
# model::tone folder params_path ?option value ...?
#   A coherent tone from rest, recorded after a settling count, with options
#     -rc          RC scale in place of the file's rc
#     -set         dict of other parameters to replace
#     -level_dbfs  tone level, default -6 dBFS
#     -bin         tone bin of the record, default 97 (379 kHz)
#     -clocks      recorded clocks, default 16384
#     -settle      settling clocks, default 256
#     -reset       clocks of RST_N low at the start, default 1
#     -phase       tone phase at the first clock, radians, default 0
#   Returns a dict: codes (-7..+7 from Q), sndr_db (2 MHz band, bin 1 counted
#   as noise), peak_v, peak_x1, full_scale_clocks and reset_clocks (codes of
#   +-7 and clocks with rst high in the record), run.
proc model::tone {folder params_path args} {
    variable tone_settle
    variable tone_clocks
    variable tone_bin
    variable band_hz
    set options [dict create -rc "" -set {} -level_dbfs -6.0 -bin $tone_bin \
        -clocks $tone_clocks -settle $tone_settle -reset 1 -phase 0.0]
    if {[llength $args] % 2 != 0} { error "model: tone options come in pairs" }
    foreach {name value} $args {
        if {![dict exists $options $name]} { error "model: unknown tone option $name" }
        dict set options $name $value
    }
    set overrides [dict get $options -set]
    if {[dict get $options -rc] ne ""} { dict set overrides rc [dict get $options -rc] }
    set level  [dict get $options -level_dbfs]
    set bin    [dict get $options -bin]
    set clocks [dict get $options -clocks]
    set settle [dict get $options -settle]
    set reset  [dict get $options -reset]
    set phase  [dict get $options -phase]
    set parameters [parameters_with $params_path $overrides]

    set band_bin [expr {$clocks * $band_hz / [dict get $parameters fs]}]
    if {abs($band_bin - round($band_bin)) > 1e-9} {
        error "model: the 2 MHz band is not a whole bin of $clocks clocks"
    }
    set band_bin [expr {int(round($band_bin))}]
    set amplitude [expr {[dict get $parameters full_scale] * 10.0 ** ($level / 20.0)}]
    set pi [expr {acos(-1.0)}]
    set vectors {}
    for {set n 0} {$n < 1 + $settle + $clocks} {incr n} {
        set vin [expr {$n == 0 ? 0.0 : $amplitude * sin(2.0 * $pi * $bin * $n / $clocks + $phase)}]
        lappend vectors [list $vin 0 [expr {$n < $reset}]]
    }
    set result [run $folder $parameters $vectors tone \
        "Copy of $params_path for a tone at $level dBFS, overrides: $overrides"]

    set codes {}
    set peak_v 0.0
    set peak_x1 0.0
    set resets 0
    set full_scale_clocks 0
    foreach line [lrange [dict get $result lines] [expr {1 + $settle}] end] {
        lassign $line bits code v x1 rst
        set level [thermometer_code $bits]
        lappend codes $level
        set peak_v  [expr {max($peak_v, abs($v))}]
        set peak_x1 [expr {max($peak_x1, abs($x1))}]
        incr resets $rst
        if {abs($level) == 7} { incr full_scale_clocks }
    }
    set figures [spectrum::sndr $codes $bin $band_bin]
    return [dict create codes $codes sndr_db [dict get $figures sndr_db] peak_v $peak_v \
        peak_x1 $peak_x1 full_scale_clocks $full_scale_clocks reset_clocks $resets \
        run [dict get $result run]]
}

# ------------------------------------------------------------------------------
# Test mode
# ------------------------------------------------------------------------------
# model::test_word folder params_path
#   RST_N low for one clock, TEST high from clock 4 for the logic's 64 + 4096
#   clocks and 128 more. Returns the logic's offset word in mV; fails unless
#   the logic has set valid.
proc model::test_word {folder params_path} {
    variable test_wait
    variable test_sum
    variable test_margin
    set parameters [read_parameters $params_path]
    set vectors [list {0.0 0 1} {0.0 0 0} {0.0 0 0} {0.0 0 0}]
    for {set n 0} {$n < $test_wait + $test_sum + $test_margin} {incr n} {
        lappend vectors {0.0 1 0}
    }
    set result [run $folder $parameters $vectors test "Copy of $params_path for the test mode"]
    if {[dict get $result valid] != 1} {
        error "model: the logic set no valid offset word in [dict get $result run]"
    }
    return [expr {0.01 * [dict get $result offset_word]}]
}

# model::test_level folder params_path clocks
#   RST_N low for one clock, then TEST high with the pins at zero, the
#   logic's 64 waiting clocks, and the mean output in volts (code times FS/7
#   from Q) over clocks clocks. The TEST short raises opamp1's offset by the
#   test-mode gain, which this level carries and the logic's word divides
#   out.
proc model::test_level {folder params_path clocks} {
    variable test_wait
    if {![string is integer -strict $clocks] || $clocks < 1} {
        error "model: test clock count '$clocks' is not a positive whole number"
    }
    set parameters [read_parameters $params_path]
    set vectors [list {0.0 1 1}]
    for {set n 0} {$n < $test_wait + $clocks} {incr n} {
        lappend vectors {0.0 1 0}
    }
    set result [run $folder $parameters $vectors level "Copy of $params_path for the test-mode level"]
    set sum 0
    foreach line [lrange [dict get $result lines] [expr {1 + $test_wait}] end] {
        incr sum [thermometer_code [lindex $line 0]]
    }
    return [expr {double($sum) / $clocks * [dict get $parameters full_scale] / 7.0}]
}

# ------------------------------------------------------------------------------
# DC input
# ------------------------------------------------------------------------------
# model::dc_mean folder params_path level clocks
#   A DC input of level volts (differential) from rest, RST_N low for the
#   first clock, 32 settling clocks, then the mean output in volts (code
#   times FS/7 from Q) over clocks clocks.
proc model::dc_mean {folder params_path level clocks} {
    variable dc_settle
    if {![string is double -strict $level] || $level != $level || abs($level) > 1e30} {
        error "model: DC level '$level' is not a finite number"
    }
    if {![string is integer -strict $clocks] || $clocks < 1} {
        error "model: DC clock count '$clocks' is not a positive whole number"
    }
    set parameters [read_parameters $params_path]
    set vectors [list [list $level 0 1]]
    for {set n 0} {$n < $dc_settle + $clocks} {incr n} {
        lappend vectors [list $level 0 0]
    }
    set result [run $folder $parameters $vectors dc "Copy of $params_path for a DC input of $level V"]
    set sum 0
    foreach line [lrange [dict get $result lines] [expr {1 + $dc_settle}] end] {
        incr sum [thermometer_code [lindex $line 0]]
    }
    return [expr {double($sum) / $clocks * [dict get $parameters full_scale] / 7.0}]
}

# ==============================================================================
# Sweeps
# ==============================================================================
# Returns the text of the RC and gm sweep and the level sweep at the
# parameters of params_path, with the model built into folder.
proc model::sweep {folder params_path} {
    variable tone_bin
    variable tone_clocks
    variable tone_settle
    variable root
    set parameters [read_parameters $params_path]
    set gm [dict get $parameters gm]
    set name [file normalize $params_path]
    if {[string first $root/ $name] == 0} { set name [string range $name [string length $root/] end] }
    set scales {0.65 0.70 0.75 0.80 0.85 0.90 0.95 1.00 1.05 1.10 1.15 1.20 1.25 1.30 1.35 1.40 1.45}
    set gm_steps {-30 -20 -10 0 10 20 30}
    set lines {}
    set failures {}

    lappend lines "SNDR in 2 MHz (dB) against the RC scale and ota2's gm (its GBW moves with gm)."
    lappend lines "Tone at -6 dBFS in bin $tone_bin of $tone_clocks recorded clocks ([format %.0f [expr {$tone_bin * [dict get $parameters fs] / $tone_clocks / 1e3}]] kHz),"
    lappend lines "$tone_settle settling clocks from rest, parameters of $name,"
    lappend lines "input noise [format %.1f [expr {[dict get $parameters noise_v_rthz] * 1e9}]] nV/rtHz, an estimate from .noise as that file gives it, seed [dict get $parameters seed]."
    lappend lines ""
    set header [format "  %-8s" "RC"]
    foreach step $gm_steps { append header [format " %8s" [format "gm %+d%%" $step]] }
    lappend lines $header
    foreach scale $scales {
        set row [format "  x%-7.2f" $scale]
        foreach step $gm_steps {
            set value [expr {$gm * (1.0 + $step / 100.0)}]
            set result [tone $folder $params_path -rc $scale -set [dict create gm $value]]
            set sndr [dict get $result sndr_db]
            append row [format " %8.1f" $sndr]
            set notes {}
            if {[dict get $result reset_clocks] > 0} { lappend notes "overload reset" }
            if {$sndr < 56.0} { lappend notes "SNDR under 56 dB" }
            if {[llength $notes] > 0} {
                lappend failures [format "  RC x%.2f gm %+d %%  %5.1f dB  peak |v| %.3f V  peak |x1| %.3f V  full-scale codes %d  reset clocks %d  (%s)" \
                    $scale $step $sndr [dict get $result peak_v] [dict get $result peak_x1] \
                    [dict get $result full_scale_clocks] [dict get $result reset_clocks] [join $notes ", "]]
            }
        }
        lappend lines $row
    }
    lappend lines ""
    if {[llength $failures] == 0} {
        lappend lines "Failures (an overload reset by the logic, or SNDR under 56 dB): none."
    } else {
        lappend lines "Failures (an overload reset by the logic, or SNDR under 56 dB): [llength $failures] of [expr {[llength $scales] * [llength $gm_steps]}]."
        lappend lines {*}$failures
    }

    lappend lines ""
    lappend lines "SNDR in 2 MHz against the input level, same tone and record, nominal RC and gm."
    lappend lines ""
    lappend lines [format "  %-10s %8s %10s %10s %12s %12s" "Level" "SNDR" "Peak |v|" "Peak |x1|" "Full-scale" "Reset"]
    for {set level -60} {$level <= 0} {incr level 6} {
        set result [tone $folder $params_path -level_dbfs $level]
        lappend lines [format "  %-10s %8.1f %10.3f %10.3f %12d %12d" "$level dBFS" \
            [dict get $result sndr_db] [dict get $result peak_v] [dict get $result peak_x1] \
            [dict get $result full_scale_clocks] [dict get $result reset_clocks]]
    }
    lappend lines ""
    lappend lines "Peak |v| and |x1| are differential, in V; full-scale and reset count the record's codes of +-7 and its clocks with rst high."
    return [join $lines \n]
}

# tclsh scripts/model.tcl sweep FOLDER ?PARAMETERS?
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lassign $argv command folder params_path
    if {$command ne "sweep" || $folder eq ""} {
        puts stderr "usage: tclsh scripts/model.tcl sweep FOLDER ?PARAMETERS?"
        exit 2
    }
    if {$params_path eq ""} { set params_path [file join $model::root model nominal.params] }
    file mkdir $folder
    model::build $folder
    puts [model::sweep $folder $params_path]
}
