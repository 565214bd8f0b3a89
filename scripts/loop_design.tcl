# ==============================================================================
# loop_design.tcl        Design point of the rotdsm loop and its parts
# ==============================================================================
# Usage: tclsh scripts/loop_design.tcl
package require Tcl 8.6
source [file join [file dirname [info script]] synthesize.tcl]
source [file join [file dirname [info script]] spectrum.tcl]

# ------------------------------------------------------------------------------
# Chosen point
# ------------------------------------------------------------------------------
set sp_magnitude 3.5
set design_delay 0.2
set ntf_peak     2.2
set dac3_ratio   [expr {1.0 / 13.0}]
set tau1         6.0

set fs           64e6
set rin          10e3
set c2           0.65e-12
set cpar_g       0.015e-12

# ota2's closed-loop corner (about 100 MHz) and DAC2's 1.4 ns from the
# integrator2 benches are part of the fit.
set ota2_corner  10.0
set dac2_delay   0.09

set design [dict replace [loop::defaults] p $sp_magnitude td $design_delay \
                wc $ota2_corner td2 $dac2_delay]
set target [synthesize::loop_of_ntf [synthesize::target $ntf_peak 25] 25]
set fit [synthesize::fit_at [dict set design r $dac3_ratio] $target 24]
dict set fit r $dac3_ratio
set point [synthesize::apply $design $fit $tau1]

# ------------------------------------------------------------------------------
# Coefficients
# ------------------------------------------------------------------------------
puts "Loop coefficients (normalised to Ts)"
foreach name {tau1 tau2 kf kh r p} {
    puts [format "  %-6s %9.4f" $name [dict get $point $name]]
}
set figures [lindex [synthesize::linear_figures $point {1.0 0.1}] 0]
puts [format "  NTF peak at td 0.1   %.2f" [dict get $figures peak]]
puts [format "  fit residual         %.2e" [dict get $fit residual]]

# ------------------------------------------------------------------------------
# Components
# ------------------------------------------------------------------------------
set ts [expr {1.0 / $fs}]
set gain [expr {1.0 + abs($dac3_ratio)}]
set c1  [expr {$tau1 * $ts / $rin}]
set r2  [expr {[dict get $point tau2] * $ts / $c2}]
set cff [expr {[dict get $point kf] * $c2}]
set ru2 [expr {7.0 / (abs([dict get $point kh]) * $fs * $c2)}]
set cg  [expr {$gain * $c2}]
set gsum [expr {$sp_magnitude * $fs * ($cg + $cpar_g)}]
set ra  [expr {$gain / $gsum}]
set ru3 [expr {7.0 / (abs($dac3_ratio) / $ra)}]

puts ""
puts "Components per side"
puts [format "  Rin  %8.2f kohm" [expr {$rin / 1e3}]]
puts [format "  Ru1  %8.2f kohm" [expr {7.0 * $rin / 1e3}]]
puts [format "  C1   %8.3f pF" [expr {$c1 * 1e12}]]
puts [format "  R2   %8.2f kohm" [expr {$r2 / 1e3}]]
puts [format "  C2   %8.3f pF" [expr {$c2 * 1e12}]]
puts [format "  Cff  %8.3f pF" [expr {$cff * 1e12}]]
puts [format "  Ru2  %8.2f kohm (DAC2 bits %s)" [expr {$ru2 / 1e3}] \
          [expr {[dict get $point kh] < 0 ? "swapped" : "direct"}]]
puts [format "  Cg   %8.3f pF" [expr {$cg * 1e12}]]
puts [format "  Ra   %8.2f kohm (node g parasitic %.0f fF)" [expr {$ra / 1e3}] [expr {$cpar_g * 1e15}]]
puts [format "  Ru3  %8.2f kohm (DAC3 bits %s)" [expr {$ru3 / 1e3}] \
          [expr {$dac3_ratio < 0 ? "swapped" : "direct"}]]

# ------------------------------------------------------------------------------
# Behaviour at -6 dBFS
# ------------------------------------------------------------------------------
# ota2 as designed (wc 10, exact local loop), then as measured at tt
# (wc 9, 2 % local-loop shortfall)
foreach {label corner shortfall} {"ota2 as fitted" 10.0 0.0  "ota2 as measured" 9.0 0.02} {
puts ""
puts "SQNR at -6 dBFS, 8192 clocks, tone in bin 47, $label"
foreach {rc delay} {1.0 0.1  1.0 0.05  1.0 0.2  0.72 0.05  0.72 0.2  0.8 0.1  0.85 0.1  1.15 0.1  1.22 0.1  1.4 0.05  1.4 0.2} {
    set run [loop::run [dict merge $point [dict create rc $rc td $delay wc $corner gain_error $shortfall]] 8192 0.25 47 8192]
    if {[dict get $run diverged]} {
        puts [format "  RC x%.2f  td %.2f  diverged" $rc $delay]
        continue
    }
    set sqnr [dict get [spectrum::sndr [dict get $run codes] 47 256] sndr_db]
    puts [format "  RC x%.2f  td %.2f  %5.1f dB  peak x1 %.3f V  peak v %.3f V" \
              $rc $delay $sqnr [dict get $run peak_x1] [dict get $run peak_v]]
}
}
