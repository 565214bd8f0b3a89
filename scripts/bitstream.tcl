# ==============================================================================
# bitstream.tcl        Reading sampled modulator outputs from ngspice
# ==============================================================================
package require Tcl 8.6

namespace eval bitstream {}

# ------------------------------------------------------------------------------
# Table from wrdata
# ------------------------------------------------------------------------------
# Reads a file written with wr_singlescale and wr_vecnames set. Returns a dict:
# names (column names) and rows (lists of numbers).
proc bitstream::read_table {path} {
    if {![file exists $path]} {
        error "bitstream: $path is missing"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set lines [lmap line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        set line
    }]
    if {[llength $lines] < 2} {
        error "bitstream: $path holds no samples"
    }
    set names [lindex $lines 0]
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[llength $line] != [llength $names]} {
            error "bitstream: $path line $number has [llength $line] fields, expected [llength $names]"
        }
        foreach value $line {
            if {![string is double -strict $value] || $value != $value || abs($value) > 1e30} {
                error "bitstream: $path line $number holds '$value'"
            }
        }
        lappend rows $line
    }
    return [dict create names $names rows $rows]
}

proc bitstream::column {table name} {
    set index [lsearch -exact [dict get $table names] $name]
    if {$index < 0} {
        error "bitstream: no column $name"
    }
    return [lmap row [dict get $table rows] {lindex $row $index}]
}

# ------------------------------------------------------------------------------
# Output levels
# ------------------------------------------------------------------------------
# Thermometer bits q0..q6 to the odd level 2*ones - 7 (-7 .. 7). A bit is
# high above half the supply.
proc bitstream::levels {table supply} {
    set columns {}
    for {set bit 0} {$bit < 7} {incr bit} {
        set index [lsearch -regexp [dict get $table names] "^v?\\(?q$bit\\)?$"]
        if {$index < 0} {
            error "bitstream: no column for q$bit"
        }
        lappend columns $index
    }
    set threshold [expr {0.5 * $supply}]
    set levels {}
    foreach row [dict get $table rows] {
        set ones 0
        foreach index $columns {
            if {[lindex $row $index] > $threshold} { incr ones }
        }
        lappend levels [expr {2 * $ones - 7}]
    }
    return $levels
}

# Mean of levels as a differential voltage, with full_scale the DAC's peak.
proc bitstream::mean_volts {levels full_scale} {
    if {[llength $levels] == 0} {
        error "bitstream: no levels to average"
    }
    set sum 0
    foreach level $levels { incr sum $level }
    return [expr {double($sum) / [llength $levels] / 7.0 * $full_scale}]
}

# ------------------------------------------------------------------------------
# Testbench run folder
# ------------------------------------------------------------------------------
# Post scripts run in the project's root with the run's folder and supply in
# the environment; by hand they default to the current folder at 1.2 V.
proc bitstream::run_folder {} {
    global env
    return [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
}

proc bitstream::run_supply {} {
    global env
    set supply [expr {[info exists env(SIGNOFF_VDD)] ? $env(SIGNOFF_VDD) : 1.2}]
    if {![string is double -strict $supply] || $supply <= 0.0} {
        error "bitstream: supply '$supply' is not a voltage"
    }
    return $supply
}

# Text of the run's ngspice log; a missing log is an error naming the bench.
proc bitstream::run_log {folder bench} {
    set log [file join $folder run.log]
    if {![file exists $log]} {
        error "$bench: $log is missing"
    }
    set handle [open $log r]
    set text [read $handle]
    close $handle
    return $text
}

# Prints cpu_s from the run's ngspice log when the log carries it.
proc bitstream::print_cpu {folder} {
    set seconds [analysis_seconds [file join $folder run.log]]
    if {$seconds ne ""} {
        puts "cpu_s = $seconds"
    }
}

# Analysis time from the 'rusage everything' lines of an ngspice log, or "".
proc bitstream::analysis_seconds {log_path} {
    if {![file exists $log_path]} { return "" }
    set handle [open $log_path r]
    set text [read $handle]
    close $handle
    if {[regexp {Total analysis time \(seconds\) = ([0-9.eE+-]+)} $text -> seconds]} {
        return $seconds
    }
    return ""
}

# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------
# First index from which every running mean over window levels, to the end
# of the record, lies within tolerance of target (all in level units).
# Returns -1 when the record never settles.
proc bitstream::settle_index {levels target tolerance window} {
    set count [llength $levels]
    if {$window < 1 || $count < $window} {
        error "bitstream: $count levels for a window of $window"
    }
    set settled -1
    set sum 0
    for {set i 0} {$i < $count} {incr i} {
        incr sum [lindex $levels $i]
        if {$i >= $window} {
            incr sum [expr {-[lindex $levels [expr {$i - $window}]]}]
        }
        if {$i < $window - 1} continue
        set mean [expr {double($sum) / $window}]
        if {abs($mean - $target) <= $tolerance} {
            if {$settled < 0} { set settled [expr {$i - $window + 1}] }
        } else {
            set settled -1
        }
    }
    return $settled
}
