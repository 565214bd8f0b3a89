# ==============================================================================
# logic.tcl        Logic testbench around the model, and reset test
# ==============================================================================
package require Tcl 8.6

namespace eval logic {
    variable root       [file dirname [file dirname [file normalize [info script]]]]
    variable offsets_uv {-30000 -4200 550 3300 30000}
    variable frames_uv  1000
}

# ------------------------------------------------------------------------------
# Parameter file with its offset replaced
# ------------------------------------------------------------------------------
proc logic::with_offset {text offset_v} {
    if {![string is double -strict $offset_v]} {
        error "logic: offset '$offset_v' is not a number"
    }
    set found 0
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^\s*offset_v(\s|$)} $line]} {
            incr found
            set line [format "offset_v %.7f" $offset_v]
        }
        lappend lines $line
    }
    if {$found != 1} {
        error "logic: the parameter file holds offset_v $found times"
    }
    return [join $lines \n]
}

# ------------------------------------------------------------------------------
# Figures and failures from a run's output
# ------------------------------------------------------------------------------
# Exactly one line "NAME = INTEGER" must be present.
proc logic::figure {text name} {
    set values {}
    foreach line [split $text \n] {
        if {[regexp "^\\s*[string map {. \\.} $name]\\s*=\\s*(.*?)\\s*$" $line -> value]} {
            lappend values $value
        }
    }
    if {[llength $values] != 1} {
        error "logic: $name printed [llength $values] times"
    }
    set value [lindex $values 0]
    if {![string is integer -strict $value] || $value < 0} {
        error "logic: $name = '$value' is not a count"
    }
    return $value
}

proc logic::failure_lines {text} {
    return [lsearch -all -inline -regexp [split $text \n] {^FAIL }]
}

# ------------------------------------------------------------------------------
# Commands in a folder
# ------------------------------------------------------------------------------
# Runs a command in a folder with its output in LOG; an exit status other
# than zero is an error that names the log.
proc logic::run {folder log args} {
    set here [pwd]
    cd $folder
    set status [catch {exec {*}$args >& $log} message]
    cd $here
    if {$status} {
        error "logic: '[lindex $args 0]' failed in $folder (see $log): $message"
    }
    set handle [open [file join $folder $log] r]
    set text [read $handle]
    close $handle
    return $text
}

proc logic::write_file {path text} {
    set handle [open $path w]
    puts $handle $text
    close $handle
}

proc logic::read_file {path} {
    if {![file exists $path]} {
        error "logic: $path is missing"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
proc logic::main {} {
    variable root
    variable offsets_uv
    variable frames_uv

    if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
        error "logic: SIGNOFF_DIR is not set"
    }
    set folder [file normalize [file join $::env(SIGNOFF_DIR) logic]]
    file delete -force $folder
    file mkdir $folder
    set parameters [read_file [file join $root model nominal.params]]

    # Verilator testbench
    set binary [file join $folder verilator Vlogic_bench]
    run $folder verilator.log verilator --binary --timing -j 2 -Wno-ZERODLY --timescale 1ns/1ps \
        --top-module logic_bench -Mdir [file join $folder verilator] \
        -MAKEFLAGS "OBJCACHE=" -y [file join $root model] \
        [file join $root tests logic logic_bench.sv] \
        [file join $root model rotdsm_model.sv] \
        [file join $root rtl rotdsm_logic.sv]

    set failures 0
    set failed {}
    set runs [list [list frames $frames_uv frames {}]]
    foreach offset_uv $offsets_uv {
        lappend runs [list offset_$offset_uv $offset_uv offset first] \
                     [list offset_$offset_uv $offset_uv offset second]
    }
    foreach item $runs {
        lassign $item name offset_uv sequence pass
        set run_folder [file join $folder $name]
        file mkdir $run_folder
        write_file [file join $run_folder model.params] \
            "# Copy of model/nominal.params with offset_v set by the logic testbench\n[with_offset $parameters [expr {$offset_uv * 1e-6}]]"
        set arguments [list +case=$sequence +offset_uv=$offset_uv]
        switch -- $pass {
            first  { lappend arguments +record=words.txt }
            second { lappend arguments +words=words.txt }
        }
        set log [expr {$pass eq "" ? "bench.log" : "bench_$pass.log"}]
        set text [run $run_folder $log $binary {*}$arguments]
        incr failures [figure $text failures]
        lappend failed {*}[failure_lines $text]
    }

    # Icarus reset test
    run $folder iverilog.log iverilog -g2012 -o [file join $folder reset_test] \
        [file join $root tests logic logic_reset_test.sv] \
        [file join $root rtl rotdsm_logic.sv]
    set text [run $folder reset_test.log vvp -n [file join $folder reset_test]]
    set unknown [figure $text unknown_outputs]

    foreach line $failed {
        puts $line
    }
    puts "failures = $failures"
    puts "unknown_outputs = $unknown"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {logic::main} message]} {
        puts stderr $message
        exit 1
    }
}
