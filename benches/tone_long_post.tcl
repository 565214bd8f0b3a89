# ==============================================================================
# tone_long_post.tcl        SNDR and in-band floor of the long tone record
# ==============================================================================
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts bitstream.tcl]
source [file join $root scripts spectrum.tcl]

namespace eval floor {
    variable record    2048
    variable tone_bin  12
    variable band_bin  64
    # 0.625 MHz to 1.5 MHz in 31.25 kHz bins
    variable first_bin 20
    variable last_bin  48
}

# ------------------------------------------------------------------------------
# Floor between two bins
# ------------------------------------------------------------------------------
# Mean power per bin from first_bin to last_bin, in dB against the tone (its
# bin and one either side), with the bins of harmonics 2 to 5 and one either
# side left out. Also gives hd2_dbc and hd3_dbc, each over three bins, and
# the number of bins averaged. The record is windowed as for the SNDR.
proc floor::floor {samples tone_bin first_bin last_bin} {
    spectrum::check_samples $samples
    set count [llength $samples]
    if {$tone_bin < 2 || $first_bin <= $tone_bin + 1 || $last_bin < $first_bin || $last_bin + 1 >= $count / 2} {
        error "floor: tone bin $tone_bin, bins $first_bin to $last_bin out of range for $count samples"
    }
    set mean [expr {[tcl::mathop::+ {*}$samples] / double($count)}]
    set windowed {}
    foreach value $samples weight [spectrum::hann $count] {
        lappend windowed [expr {($value - $mean) * $weight}]
    }
    set bins [math::fourier::dft $windowed]
    set power {}
    foreach bin [lrange $bins 0 [expr {$count / 2}]] {
        lassign $bin re im
        lappend power [expr {$re * $re + $im * $im}]
    }

    set tone [tcl::mathop::+ {*}[lrange $power [expr {$tone_bin - 1}] [expr {$tone_bin + 1}]]]
    if {$tone <= 0.0} {
        error "floor: no tone in bin $tone_bin"
    }
    set result [dict create]
    foreach harmonic {2 3} {
        set centre [expr {$harmonic * $tone_bin}]
        if {$centre + 1 > $count / 2} {
            error "floor: harmonic $harmonic lies beyond the record's bins"
        }
        set sum [tcl::mathop::+ {*}[lrange $power [expr {$centre - 1}] [expr {$centre + 1}]]]
        dict set result hd${harmonic}_dbc [expr {$sum > 0.0 ? 10.0 * log10($sum / $tone) : -300.0}]
    }

    set sum 0.0
    set used 0
    for {set k $first_bin} {$k <= $last_bin} {incr k} {
        set harmonic_bin 0
        for {set harmonic 2} {$harmonic <= 5} {incr harmonic} {
            if {abs($k - $harmonic * $tone_bin) <= 1} { set harmonic_bin 1 }
        }
        if {$harmonic_bin} continue
        set sum [expr {$sum + [lindex $power $k]}]
        incr used
    }
    if {$used == 0} {
        error "floor: every bin from $first_bin to $last_bin is a harmonic"
    }
    # Rounding alone leaves about -300 dBc; a converter output never does.
    if {$sum <= 1e-20 * $tone} {
        error "floor: no power between bins $first_bin and $last_bin, record is not a converter output"
    }
    dict set result floor_dbc [expr {10.0 * log10($sum / $used / $tone)}]
    dict set result bins $used
    return $result
}

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------
proc floor::log_figure {text name} {
    if {![regexp -line "^$name = (\\S+)\$" $text -> value] || ![string is double -strict $value]} {
        error "tone_long: no $name in the log"
    }
    return $value
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set folder [bitstream::run_folder]
    set supply [bitstream::run_supply]
    set text [bitstream::run_log $folder tone_long]
    set settle [floor::log_figure $text settle_clocks]
    if {![string is integer -strict $settle] || $settle < 0} {
        error "tone_long: settle_clocks '$settle' is not a count"
    }

    set levels [bitstream::levels [bitstream::read_table [file join $folder tone_long_q.txt]] $supply]
    set expected [expr {$settle + $floor::record + 1}]
    if {[llength $levels] != $expected} {
        error "tone_long: [llength $levels] samples, $expected expected"
    }
    set record [lrange $levels [expr {$settle + 1}] end]
    set sndr [spectrum::sndr $record $floor::tone_bin $floor::band_bin]
    set floor [floor::floor $record $floor::tone_bin $floor::first_bin $floor::last_bin]
    puts [format "sndr_db = %.2f" [dict get $sndr sndr_db]]
    puts [format "floor_dbc = %.2f" [dict get $floor floor_dbc]]
    puts [format "hd2_dbc = %.2f" [dict get $floor hd2_dbc]]
    puts [format "hd3_dbc = %.2f" [dict get $floor hd3_dbc]]
    puts [format "power_mw = %.3f" [expr {[floor::log_figure $text supply_ma] * $supply}]]
    bitstream::print_cpu $folder
}
