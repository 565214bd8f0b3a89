# ==============================================================================
# loop_sweep.tcl        Design-point sweep of the rotdsm loop
# ==============================================================================
# Usage: tclsh scripts/loop_sweep.tcl ?p? ?td? ?peaks? ?ratios? > doc/loop_sweep.txt
package require Tcl 8.6
source [file join [file dirname [info script]] synthesize.tcl]
source [file join [file dirname [info script]] spectrum.tcl]

lassign [concat $argv [lrange {3.5 0.1 {1.8 2.0 2.2 2.4} {0.05 0.1 0.15 0.2}} [llength $argv] end]] p td peaks ratios
set design [dict replace [loop::defaults] p $p td $td]
set conditions {1.0 0.1  1.0 0.05  1.0 0.2  0.72 0.05  0.72 0.2  0.8 0.1  1.22 0.1  1.4 0.05  1.4 0.2}
set swing 0.25

# ------------------------------------------------------------------------------
# Sweep
# ------------------------------------------------------------------------------
puts [format "%-5s %-5s %-5s %-5s  %-7s %-7s %-7s  %-6s %-6s  %s" \
          p td peak r c1 c2 kh tau1 ntf_pk "SQNR dB at RC/td: [join [lmap {a b} $conditions {string cat $a / $b}] { }]"]
foreach peak $peaks {
    set target [synthesize::loop_of_ntf [synthesize::target $peak 25] 25]
    foreach r $ratios {
        set fit [synthesize::fit_at [dict set design r $r] $target 24]
        dict set fit r $r
        set trial [synthesize::apply $design $fit 1.0]

        # tau1 from the x1 swing at nominal RC
        set run [loop::run $trial 1024 0.25 5 1024]
        if {[dict get $run diverged]} {
            set tau1 3.0
        } else {
            set tau1 [expr {[dict get $run peak_x1] / $swing}]
        }
        set trial [synthesize::apply $design $fit $tau1]

        set results {}
        foreach {rc delay} $conditions {
            set run [loop::run [dict merge $trial [dict create rc $rc td $delay]] 2048 0.25 11 2048]
            if {[dict get $run diverged]} {
                lappend results "  X "
            } else {
                lappend results [format %4.1f [dict get [spectrum::sndr [dict get $run codes] 11 64] sndr_db]]
            }
        }
        set figures [lindex [synthesize::linear_figures $trial {1.0 0.1}] 0]
        puts [format "%-5.2f %-5.2f %-5.2f %-5.2f  %-7.4f %-7.3f %-7.3f  %-6.2f %-6.2f  %s" \
                  $p $td $peak $r [dict get $fit c1] [dict get $fit c2] [dict get $fit kh] \
                  $tau1 [dict get $figures peak] [join $results { }]]
        flush stdout
    }
}
