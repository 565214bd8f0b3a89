# ==============================================================================
# loop_sweep.tcl        Design-point and tone sweeps of the rotdsm loop
# ==============================================================================
# Usage: tclsh scripts/loop_sweep.tcl points|tones
package require Tcl 8.6
source [file join [file dirname [info script]] loop_point.tcl]
source [file join [file dirname [info script]] spectrum.tcl]

# -6 dBFS run from rest; returns {sndr peak_v overload} or {X}
proc screen {circuit bin clocks {phase ""}} {
    set options [dict create clocks $clocks settle 64 amplitude 0.25 \
        frequency [expr {$bin * [dict get $circuit fs] / $clocks}]]
    if {$phase ne ""} { dict set options phase $phase }
    set run [loop::circuit_run $circuit $options]
    if {[dict get $run diverged]} { return X }
    set sndr [dict get [spectrum::sndr [dict get $run codes] $bin [expr {$clocks / 32}]] sndr_db]
    return [list $sndr [dict get $run peak_v] [dict get $run overload]]
}

# ------------------------------------------------------------------------------
# Design points
# ------------------------------------------------------------------------------
# Each point is fitted and refined as the chosen one, with ota2 and opamp1
# at slow_hot, and judged with them at tt.
proc sweep_points {} {
    set conditions {1.0 0.07  1.22 0.1  0.85 0.1  1.15 0.1}
    set screens {0.75 0.2 63  0.75 0.2 31  0.75 0.05 63  1.35 0.2 63  1.35 0.05 63}
    puts "Design points: SQNR at -6 dBFS (8192 clocks, bin 47, ota2 at tt) and stability screens"
    puts "(2048 clocks from rest, tone in bin 63 = 1.97 MHz or 31 = 0.97 MHz: SNDR/peak |v|, X = diverged)"
    puts [format "%-5s %-3s %-4s %-5s  %-6s %-6s %-7s  %-5s  %-23s  %s" peak Cg kf limit \
        tau2 kf kh ntf_pk "SQNR 1.0 1.22 0.85 1.15" \
        "x0.75/0.2/2M x0.75/0.2/1M x0.75/0.05/2M x1.35/0.2/2M x1.35/0.05/2M"]
    foreach peak {2.0 2.2} {
        foreach cg_units {15 16 17} {
            foreach kf {2.0} {
                foreach limit {3.5 4.0} {
                    set choices [dict merge $point::choices [dict create target_peak $peak \
                        cg_units $cg_units kf $kf limits [list {1.0 0.1 3.0} \
                        [list 0.75 0.2 $limit] [list 0.75 0.05 $limit] \
                        [list 1.35 0.2 $limit] [list 1.35 0.05 $limit]]]]
                    set circuit [point::at [dict get [point::design $choices] circuit] tt]
                    set coefficients [loop::coefficients $circuit]
                    set figures [synthesize::circuit_ntf [dict replace $circuit td 0.07]]
                    set sqnr {}
                    foreach {rc td} $conditions {
                        set result [screen [dict replace $circuit rc $rc td $td] 47 8192]
                        lappend sqnr [expr {$result eq "X" ? "  X " : [format %4.1f [lindex $result 0]]}]
                    }
                    set stability {}
                    foreach {rc td bin} $screens {
                        set result [screen [dict replace $circuit rc $rc td $td] $bin 2048]
                        lappend stability [expr {$result eq "X" ? "     X     " \
                            : [format "%4.1f/%.3f" {*}[lrange $result 0 1]]}]
                    }
                    puts [format "%-5.1f %-3d %-4.1f %-5.1f  %-6.3f %-6.3f %-7.3f  %-5.2f  %-23s  %s" \
                        $peak $cg_units $kf $limit [dict get $coefficients tau2] \
                        [dict get $coefficients kf] [dict get $coefficients kh] \
                        [dict get $figures peak] [join $sqnr { }] [join $stability { }]]
                    flush stdout
                }
            }
        }
    }
}

# ------------------------------------------------------------------------------
# Tone frequencies
# ------------------------------------------------------------------------------
# The chosen point from rest, the -6 dBFS tone switched on at its zero
# crossing (as in the transistor bench) and at its peak. These are 2048-clock
# stability screens; their SNDR scatters by a few dB.
proc sweep_tones {} {
    set circuit [point::at [dict get [point::design] circuit] tt]
    set pi [expr {acos(-1.0)}]
    puts "Chosen point, ota2 at tt: -6 dBFS tone from rest, 2048 clocks, quantizer range +-0.25 V"
    puts "Each entry: SNDR dB / peak |v| V / share of clocks beyond 0.25 V in %; X = diverged"
    set bins {3 8 16 24 32 40 48 56 63}
    puts [format "%-5s %-5s %-5s  %s" RC td start [join [lmap bin $bins {
        format %-16s "[format %.2f [expr {$bin * 64e6 / 2048 / 1e6}]] MHz"}] {}]]
    set worst_peak 0.0
    set worst_share 0.0
    set diverged 0
    foreach rc {0.75 0.85 1.0 1.22 1.35} {
        foreach td {0.05 0.1 0.2} {
            foreach {start phase} [list zero "" peak [expr {$pi / 2.0}]] {
                set entries {}
                foreach bin $bins {
                    set result [screen [dict replace $circuit rc $rc td $td] $bin 2048 $phase]
                    if {$result eq "X"} {
                        incr diverged
                        lappend entries [format %-16s X]
                        continue
                    }
                    lassign $result sndr peak share
                    set worst_peak [expr {max($worst_peak, $peak)}]
                    set worst_share [expr {max($worst_share, $share)}]
                    lappend entries [format %-16s [format "%.1f/%.3f/%.2f" $sndr $peak [expr {100.0 * $share}]]]
                }
                puts [format "%-5.2f %-5.2f %-5s  %s" $rc $td $start [join $entries {}]]
                flush stdout
            }
        }
    }
    puts [format "Diverged runs: %d. Largest peak |v| %.3f V, largest share beyond 0.25 V %.2f %%." \
        $diverged $worst_peak [expr {100.0 * $worst_share}]]
}

switch -- [lindex $argv 0] {
    points  { sweep_points }
    tones   { sweep_tones }
    default {
        puts stderr "usage: tclsh scripts/loop_sweep.tcl points|tones"
        exit 2
    }
}
