# ==============================================================================
# loop_design.tcl        Design point of the rotdsm loop and its parts
# ==============================================================================
# Usage: tclsh scripts/loop_design.tcl
package require Tcl 8.6
source [file join [file dirname [info script]] loop_point.tcl]
source [file join [file dirname [info script]] spectrum.tcl]

set design [point::design]
set circuit [dict get $design circuit]
set tt [point::at $circuit tt]
set coefficients [loop::coefficients $circuit]
set components [dict get $design components]

# ------------------------------------------------------------------------------
# Coefficients
# ------------------------------------------------------------------------------
dict with point::choices {}
puts "Fit at slow_hot's ota2 and opamp1: target NTF peak $target_peak, first $fit_samples"
puts "pulse-response samples at td $fit_delay, then refined for RC x0.75 to x1.35"
puts ""
puts "Loop coefficients (normalised to Ts)"
foreach name {tau1 tau2 kf kh r p ku kr} {
    puts [format "  %-6s %9.4f" $name [dict get $coefficients $name]]
}
puts [format "  local loop gain error %.1e" [dict get $coefficients gain_error]]

# ------------------------------------------------------------------------------
# Components
# ------------------------------------------------------------------------------
set unit $point::unit_cap
puts ""
puts "Components per side"
puts [format "  Rin   %8.2f kohm with the 50 ohm source, Ru1 %.2f kohm (input_network)" [expr {[dict get $circuit rin] / 1e3}] [expr {[dict get $circuit ru1] / 1e3}]]
puts [format "  C1    %8.3f pF (input_network)" [expr {[dict get $circuit c1] * 1e12}]]
puts [format "  C2    %8.3f pF, %d units of %.2f fF" [expr {[dict get $circuit c2] * 1e12}] $c2_units [expr {$unit * 1e15}]]
puts [format "  Cg    %8.3f pF, %d units" [expr {[dict get $circuit cg] * 1e12}] $cg_units]
puts [format "  Cu    %8.3f pF, %d units, INP to VG2P" [expr {[dict get $circuit cu] * 1e12}] $cu_units]
puts [format "  Cff   %8.3f pF, cap_cmim %.2f um square" [expr {[dict get $circuit cff] * 1e12}] [dict get $components cff side]]
foreach {name label note} {r2 R2 "" ra Ra "" ru Ru ", INN to VG2P"} {
    set entry [dict get $components $name]
    puts [format "  %-4s  %8.2f kohm in %d, rppd 0.5 um x %.2f um%s" $label \
        [expr {[dict get $entry resistance] / 1e3}] [dict get $entry segments] [dict get $entry length] $note]
}
foreach {name label bits} [list dac2 DAC2 [expr {[dict get $circuit dac2_sign] < 0 ? "swapped" : "direct"}] \
                                dac3 DAC3 [expr {[dict get $circuit dac3_sign] < 0 ? "swapped" : "direct"}]] {
    set entry [dict get $components $name]
    puts [format "  %-4s  unit weight %7.2f kohm = 7 x %.2f kohm shared in %d (0.5 um x %.2f um) + 35 kohm unit, bits %s" \
        $label [expr {[dict get $entry weight] / 1e3}] [expr {[dict get $entry shared] / 1e3}] \
        [dict get $entry segments] [dict get $entry length] $bits]
}
puts [format "  node g parasitic %.1f fF, VG2 %.1f fF (wires and rppd ends)" \
    [expr {[dict get $circuit cpg] * 1e15}] [expr {([dict get $circuit cvg]) * 1e15}]]

# ------------------------------------------------------------------------------
# ota2 against its deck
# ------------------------------------------------------------------------------
puts ""
puts "ota2 open loop with its real load, ota2_params against the model"
foreach corner {tt slow_hot} {
    set deck [dict get $point::ota2 $corner]
    set model [loop::ota2_open_loop [point::at $circuit $corner]]
    puts [format "  %-8s deck %5.1f dB %4.0f MHz, model %5.1f dB %4.0f MHz" $corner \
        [dict get $deck loaded_gain_db] [dict get $deck ugf_mhz] \
        [dict get $model gain_db] [expr {[dict get $model ugf_hz] / 1e6}]]
}

# ------------------------------------------------------------------------------
# Realised NTF and STF
# ------------------------------------------------------------------------------
puts ""
puts "Realised NTF (ota2 at tt) beside the ideal NTF of the same peak"
foreach {rc td} {1.0 0.07 1.0 0.1 1.22 0.1 0.75 0.2} {
    set figures [synthesize::circuit_ntf [dict replace $tt rc $rc td $td]]
    set peak [dict get $figures peak]
    set ideal [loop::ntf_figures [synthesize::target $peak 96] 0.0625 256]
    puts [format "  RC x%.2f  td %.2f  peak %.2f  in-band %6.1f dB, ideal %6.1f dB" $rc $td $peak \
        [expr {10.0 * log10([dict get $figures inband])}] [expr {10.0 * log10([dict get $ideal inband])}]]
}
set ntf [dict get [synthesize::circuit_ntf $tt] ntf]
set gains {}
foreach frequency {0.5e6 1e6 1.5e6 2e6 4e6 8e6 16e6} {
    lappend gains [format %.2f [synthesize::circuit_stf $tt $ntf $frequency]]
}
puts "  |STF| at 0.5 1 1.5 2 4 8 16 MHz: [join $gains { }]"

# ------------------------------------------------------------------------------
# Behaviour at -6 dBFS
# ------------------------------------------------------------------------------
# bin 47 of 8192 is 367 kHz; the quantizer range is +-0.25 V differential
proc sqnr_line {circuit rc td} {
    set run [loop::circuit_run [dict replace $circuit rc $rc td $td] \
        [dict create clocks 8192 settle 64 amplitude 0.25 frequency [expr {47 * 64e6 / 8192}]]]
    if {[dict get $run diverged]} {
        return [format "  RC x%.2f  td %.2f  diverged" $rc $td]
    }
    set sqnr [dict get [spectrum::sndr [dict get $run codes] 47 256] sndr_db]
    return [format "  RC x%.2f  td %.2f  %5.1f dB  peak x1 %.3f V  peak v %.3f V  beyond 0.25 V %5.2f %%" \
        $rc $td $sqnr [dict get $run peak_x1] [dict get $run peak_v] [expr {100.0 * [dict get $run overload]}]]
}

set conditions {1.0 0.07  1.0 0.1  1.0 0.05  1.0 0.2  0.85 0.1  1.15 0.1  1.22 0.1
                0.75 0.05  0.75 0.2  1.35 0.05  1.35 0.2}
foreach {label corner} {"ota2 and opamp1 as measured at tt" tt
                        "ota2 and opamp1 as measured at slow_hot, RC nominal" slow_hot} {
    puts ""
    puts "SQNR at -6 dBFS, 8192 clocks, tone in bin 47, $label"
    set trial [point::at $circuit $corner]
    foreach {rc td} $conditions {
        puts [sqnr_line $trial $rc $td]
    }
}
puts ""
puts "SQNR at -6 dBFS, 8192 clocks, tone in bin 47, ideal ota2 and opamp1"
set ideal [loop::ideal_amplifiers $tt]
foreach {rc td} {1.0 0.07 1.22 0.1} {
    puts [sqnr_line $ideal $rc $td]
}
