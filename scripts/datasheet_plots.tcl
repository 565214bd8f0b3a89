# ==============================================================================
# datasheet_plots.tcl        The datasheet's curves as PNG plots
# ==============================================================================
# Usage: tclsh scripts/datasheet_plots.tcl SWEEP_RECORD TONE_RUN_FOLDER OUT_FOLDER
package require Tcl 8.6
package require math::fourier

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts plot.tcl]
source [file join $root scripts bitstream.tcl]
source [file join $root scripts spectrum.tcl]

namespace eval sheet {}

# ------------------------------------------------------------------------------
# Model sweep record
# ------------------------------------------------------------------------------
# Reads the two tables of doc/model_sweep.txt. Returns a dict: gm (column
# headings in %), rc (dict of RC scale to its row of SNDR values) and level
# (dict of input level in dBFS to SNDR).
proc sheet::read_sweep {path} {
    if {![file exists $path]} {
        error "sheet: $path is missing"
    }
    set handle [open $path r]
    set lines [split [read $handle] \n]
    close $handle
    set gm {}
    set rc [dict create]
    set level [dict create]
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {[regexp {^RC\s+(gm .*)$} $line -> heading]} {
            set gm [regexp -all -inline {[-+][0-9]+} $heading]
            continue
        }
        if {[regexp {^x([0-9.]+)\s+(.*)$} $line -> scale values]} {
            set values [regexp -all -inline {\S+} $values]
            if {[llength $gm] == 0} {
                error "sheet: $path line $number has an RC row before the gm heading"
            }
            if {[llength $values] != [llength $gm]} {
                error "sheet: $path line $number has [llength $values] values for [llength $gm] gm columns"
            }
            foreach value $values {
                if {![string is double -strict $value]} {
                    error "sheet: $path line $number holds '$value'"
                }
            }
            dict set rc $scale $values
            continue
        }
        if {[regexp {^(-?[0-9.]+) dBFS\s+(\S+)} $line -> dbfs value]} {
            if {![string is double -strict $value]} {
                error "sheet: $path line $number holds '$value'"
            }
            dict set level $dbfs $value
        }
    }
    if {[dict size $rc] < 2 || [dict size $level] < 2} {
        error "sheet: $path holds [dict size $rc] RC rows and [dict size $level] levels"
    }
    return [dict create gm $gm rc $rc level $level]
}

# ------------------------------------------------------------------------------
# Output spectrum
# ------------------------------------------------------------------------------
# Power per bin in dBFS from 1 to fs/2, periodic Hann window, full scale the
# code range of +-7. Returns x y pairs with x in MHz.
proc sheet::spectrum_points {levels fs} {
    spectrum::check_samples $levels
    set count [llength $levels]
    set window [spectrum::hann $count]
    set mean [expr {[tcl::mathop::+ {*}$levels] / double($count)}]
    set windowed [lmap value $levels weight $window {expr {($value - $mean) * $weight}}]
    set bins [math::fourier::dft $windowed]
    # a coherent full-scale sine (amplitude 7) reads 0 dBFS in its own bin
    set reference [expr {(7.0 * $count / 4.0) ** 2}]
    set points {}
    for {set k 1} {$k < $count / 2} {incr k} {
        lassign [lindex $bins $k] re im
        set power [expr {max($re * $re + $im * $im, 1e-30)}]
        lappend points [expr {$k * $fs / $count / 1e6}] [expr {10.0 * log10($power / $reference)}]
    }
    return $points
}

# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------
proc sheet::plot_spectrum {levels fs title out} {
    set figure [plot::create $title "Frequency (MHz)" "Power per bin (dBFS)" 0.01 32 -140 0 1]
    set figure [plot::add_series $figure "output" [spectrum_points $levels $fs]]
    plot::write $figure $out
}

proc sheet::plot_level {sweep out} {
    set points {}
    dict for {dbfs value} [dict get $sweep level] {
        lappend points $dbfs $value
    }
    set figure [plot::create "SNDR against input level (model, nominal parameters)" \
        "Input level (dBFS)" "SNDR in 2 MHz (dB)" -60 0 0 80]
    set figure [plot::add_series $figure "model, tone at 379 kHz" $points]
    set figure [plot::add_mark $figure 62 "62 dB at -6 dBFS"]
    plot::write $figure $out
}

proc sheet::plot_rc {sweep out} {
    set figure [plot::create "SNDR against RC scale (model, -6 dBFS)" \
        "RC scale" "SNDR in 2 MHz (dB)" 0.65 1.45 50 75]
    set gm [dict get $sweep gm]
    foreach wanted {-30 +0 +30} {
        set column [lsearch -exact $gm $wanted]
        if {$column < 0} {
            error "sheet: the sweep has no gm $wanted % column"
        }
        set points {}
        dict for {scale values} [dict get $sweep rc] {
            lappend points $scale [lindex $values $column]
        }
        set figure [plot::add_series $figure "ota2 gm $wanted %" $points]
    }
    set figure [plot::add_mark $figure 56 "56 dB at x0.85 and x1.15"]
    plot::write $figure $out
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh scripts/datasheet_plots.tcl SWEEP_RECORD TONE_RUN_FOLDER OUT_FOLDER"
        exit 2
    }
    lassign $argv sweep_path tone_folder out
    set sweep [sheet::read_sweep $sweep_path]
    sheet::plot_level $sweep [file join $out sndr_level.png]
    sheet::plot_rc $sweep [file join $out sndr_rc.png]

    # the long tone record of make floor, first 32 clocks left out
    set table [bitstream::read_table [file join $tone_folder tone_long_q.txt]]
    set levels [bitstream::levels $table 1.2]
    set record [lrange $levels end-2047 end]
    sheet::plot_spectrum $record 64e6 \
        "Output spectrum, transistors at tt, -6 dBFS at 375 kHz, 2048 clocks" \
        [file join $out spectrum_tt.png]
}
