# ==============================================================================
# spectrum.tcl        In-band SNDR of a coherent tone record
# ==============================================================================
package require Tcl 8.6
package require math::fourier

namespace eval spectrum {
    namespace export sndr hann
}

# ------------------------------------------------------------------------------
# Periodic Hann window
# ------------------------------------------------------------------------------
# The periodic form (divide by N, not N-1) keeps a coherent tone in three bins.
# The symmetric form leaks the tone over the whole band and caps a 512-point
# record near 64 dB.
proc spectrum::hann {count} {
    set window {}
    set pi [expr {acos(-1.0)}]
    for {set i 0} {$i < $count} {incr i} {
        lappend window [expr {0.5 - 0.5 * cos(2.0 * $pi * $i / $count)}]
    }
    return $window
}

proc spectrum::check_samples {samples} {
    set count [llength $samples]
    if {$count < 16} {
        error "spectrum: only $count samples"
    }
    if {($count & ($count - 1)) != 0} {
        error "spectrum: $count samples is not a power of two"
    }
    foreach value $samples {
        if {![string is double -strict $value]} {
            error "spectrum: sample '$value' is not a number"
        }
        if {$value != $value || abs($value) > 1e30} {
            error "spectrum: sample '$value' is not finite"
        }
    }
}

# ------------------------------------------------------------------------------
# SNDR in a band
# ------------------------------------------------------------------------------
# samples   output record, one value per clock, length a power of two
# tone_bin  bin of the coherent input tone (cycles per record)
# band_bin  last bin of the signal band
# Returns a dict: sndr_db, signal, noise, noise_bins.
# The window-weighted mean is removed before the FFT, which clears DC from
# bin 0 and from its window leakage into bin 1, so bin 1 counts as noise.
# Slow leaks after the start and a displaced NTF zero show there. The tone
# takes its bin and one either side.
proc spectrum::sndr {samples tone_bin band_bin} {
    check_samples $samples
    set count [llength $samples]
    if {$tone_bin < 3 || $tone_bin + 1 > $band_bin || $band_bin >= $count / 2} {
        error "spectrum: tone bin $tone_bin or band bin $band_bin out of range for $count samples"
    }

    set window [hann $count]
    set weighted 0.0
    foreach value $samples weight $window {
        set weighted [expr {$weighted + $value * $weight}]
    }
    set mean [expr {$weighted / [tcl::mathop::+ {*}$window]}]
    set windowed {}
    foreach value $samples weight $window {
        lappend windowed [expr {($value - $mean) * $weight}]
    }
    set bins [math::fourier::dft $windowed]

    set signal 0.0
    set noise  0.0
    set noise_bins 0
    for {set k 1} {$k <= $band_bin} {incr k} {
        lassign [lindex $bins $k] re im
        set power [expr {$re * $re + $im * $im}]
        if {abs($k - $tone_bin) <= 1} {
            set signal [expr {$signal + $power}]
        } else {
            set noise [expr {$noise + $power}]
            incr noise_bins
        }
    }
    if {$signal <= 0.0} {
        error "spectrum: no tone in bin $tone_bin"
    }
    if {$noise <= 0.0} {
        error "spectrum: no noise in band, record is not a converter output"
    }
    return [dict create sndr_db [expr {10.0 * log10($signal / $noise)}] \
                signal $signal noise $noise noise_bins $noise_bins]
}
