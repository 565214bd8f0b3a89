# ==============================================================================
# input_network.tcl        Input resistors, TEST short, DAC1 and C1
# ==============================================================================

# ------------------------------------------------------------------------------
# Resistor array
# ------------------------------------------------------------------------------
# Every column holds seven rppd segments stacked in series, so each DAC1 unit
# spans the whole height and sees the same vertical gradient. A column is
# {U head side} for a DAC1 unit, {R - side} for an input resistor branch
# (pin to tap to virtual ground in the two upper rows, dummies below) or {D}
# for a dummy column. Dummy segments have both ends on vss.
proc draw_resistor_array {name x0 ybottom columns} {
    set pitch 2.5
    set rows 7
    set length 42.5
    set rowpitch [expr {$length + 3.85}]
    set cell [lay::device rppd w 1.1 l $length bar 0 guard 0]

    # bottom channel: vss and the unit heads
    set lower {vss}
    foreach column $columns {
        if {[lindex $column 0] eq "U"} {lappend lower [lindex $column 1]}
    }
    set y0 [expr {$ybottom + 1.0 + [llength $lower] + 0.425}]
    set x1 [expr {$x0 - 1.2}]
    set x2 [expr {$x0 + ([llength $columns] - 1) * $pitch + 1.2}]
    set bottom [expr {$y0 - 0.24}]
    set top [expr {$y0 + ($rows - 1) * $rowpitch + $length + 0.24}]

    set list {}
    set k 0
    foreach net $lower {
        set y [expr {$y0 - 0.425 - 1.0 - $k}]
        dict set ybus $net $y
        lay::wire m3 $x1 $y $x2 $y 0.5
        lappend list [list $net $y $x1 $x2 m3]
        incr k
    }
    set k 0
    foreach net {vgp vgn} {
        set y [expr {$top + 1.4 + $k}]
        dict set ybus $net $y
        lay::wire m3 $x1 $y $x2 $y 0.5
        lappend list [list $net $y $x1 $x2 m3]
        incr k
    }

    # pin and tap buses in the gaps below the two upper rows
    set gap4 [expr {$y0 + 5 * $rowpitch - 0.24 - 0.185 - 3.0}]
    set gap5 [expr {$gap4 + $rowpitch}]
    foreach {net y} [list inp [expr {$gap4 + 0.8}] inn [expr {$gap4 + 1.9}] \
                         tapp [expr {$gap5 + 0.8}] tapn [expr {$gap5 + 1.9}]] {
        dict set ybus $net $y
        lay::wire m3 $x1 $y $x2 $y 0.5
        lappend list [list $net $y $x1 $x2 m3]
    }

    # columns
    set c 0
    foreach column $columns {
        lassign $column kind net side
        set x [expr {$x0 + $c * $pitch}]
        for {set j 0} {$j < $rows} {incr j} {
            lay::place $cell ${name}_${c}_$j $x [expr {$y0 + $j * $rowpitch + $length / 2.0}]
        }
        set pad0 $bottom
        set pad4 [expr {$y0 + 4 * $rowpitch + $length + 0.24}]
        set pad5 [expr {$y0 + 5 * $rowpitch - 0.24}]
        set pad5top [expr {$pad5 + $length + 0.48}]
        set pad6 [expr {$pad5 + $rowpitch}]
        switch $kind {
            U {
                for {set j 0} {$j < $rows - 1} {incr j} {
                    set ya [expr {$y0 + $j * $rowpitch + $length + 0.24}]
                    lay::wire m2 $x $ya $x [expr {$ya + $rowpitch - $length - 0.48}] 0.5
                }

                # The joint below the top segment is named as in the
                # schematic, so quantizer_delay can read the unit's current
                # at its virtual-ground end in the extracted netlist.
                lay::name ${net}_6 m2 $x [expr {$ya + 0.5 * ($rowpitch - $length - 0.48)}]
                set heads [list $pad0 $net $top $side]
            }
            R {
                lay::wire m2 $x $pad0 $x $pad4 0.5
                lay::wire m2 $x $pad5top $x $pad6 0.5
                set heads [list $pad0 vss $top $side]
                set pin [expr {$side eq "vgp" ? "inp" : "inn"}]
                set tap [expr {$side eq "vgp" ? "tapp" : "tapn"}]
                lappend heads $pad5 $pin $pad5top $tap
            }
            D {
                lay::wire m2 $x $pad0 $x $top 0.5
                set heads [list $pad0 vss]
            }
        }
        foreach {ypad bus} $heads {
            set yb [dict get $ybus $bus]
            set end [expr {$yb > $ypad ? $yb + 0.25 : $yb - 0.25}]
            lay::rect m2 [expr {$x - 0.15}] $ypad [expr {$x + 0.15}] $end
            lay::via via2 $x $yb 0.3 0.3
        }
        incr c
    }
    dict set lay::buses $name $list
    return [list $x1 $ybottom $x2 [expr {$top + 2.9}]]
}

proc draw_input_network {{pins 1}} {
    set x0 72.0
    set nmos sg13_lv_nmos
    set pmos sg13_lv_pmos

    # --------------------------------------------------------------------------
    # DAC1 switches, then the TEST short
    # --------------------------------------------------------------------------
    set order {p0 n0 n1 p1 p2 n2 n3 p3 p4 n4 n5 p5 p6 n6}
    set psegments {}
    set nsegments {}
    foreach unit $order {
        set side [string index $unit 0]
        set k [string index $unit 1]
        set dac dac$unit
        set gate [expr {$side eq "p" ? "q$k" : "qb$k"}]
        lappend psegments [dict create gen $pmos w 4 l 0.13 nf 4 options {conn_gates 1} \
            regions [list vrefp $dac vrefp $dac vrefp] gates [lrepeat 4 $gate]]
        lappend nsegments [dict create gen $nmos w 3 l 0.13 nf 4 options {conn_gates 1} \
            regions [list vrefn $dac vrefn $dac vrefn] gates [lrepeat 4 $gate]]
    }
    set regions {}
    for {set k 0} {$k <= 20} {incr k} {
        lappend regions [expr {$k % 2 ? "tapn" : "tapp"}]
    }
    lappend nsegments [dict create gen $nmos w 10 l 1 nf 20 regions $regions \
        gates [lrepeat 20 test]]
    lappend nsegments [dict create gen $nmos w 1 l 0.13 nf 1 regions {vss testb} gates {test}]
    # integrator reset: C1 shorted from x1 to the virtual ground, one per side
    lappend nsegments [dict create gen $nmos w 8 l 0.5 nf 2 regions {x1n vgp x1n} gates {rst rst}]
    lappend nsegments [dict create gen $nmos w 8 l 0.5 nf 2 regions {x1p vgn x1p} gates {rst rst}]
    lappend psegments [dict create gen $pmos w 10 l 1 nf 4 \
        regions {tapp tapn tapp tapn tapp} gates [lrepeat 4 testb]]
    lappend psegments [dict create gen $pmos w 2 l 0.13 nf 1 regions {vdd testb} gates {test}]

    set box [lay::row nswitches $x0 0 $nsegments]
    set right [lindex $box 2]
    set box [lay::row pswitches $x0 [expr {[lindex $box 3] + 2.5}] $psegments vdd]
    set right [expr {max($right, [lindex $box 2])}]

    # --------------------------------------------------------------------------
    # Resistor array
    # --------------------------------------------------------------------------
    set columns {{D}}
    lappend columns {R - vgp} {R - vgn}
    foreach unit $order {
        set side [expr {[string index $unit 0] eq "p" ? "vgp" : "vgn"}]
        lappend columns [list U dac$unit $side]
    }
    lappend columns {R - vgn} {R - vgp} {D}
    set box [draw_resistor_array array [expr {$x0 + 2.0}] [expr {[lindex $box 3] + 2.0}] $columns]

    # --------------------------------------------------------------------------
    # C1, eight units a side in a common-centroid 4 x 4, in a ring of dummies
    # --------------------------------------------------------------------------
    set side 27.95
    set a [list $side $side vgp x1n]
    set b [list $side $side vgn x1p]
    set ring [list 5 5 vss vss]
    set edge [list $side 5 vss vss]
    set end [list 5 $side vss vss]
    set rowlist [list \
        [list $ring $edge $edge $edge $edge $ring] \
        [list $end $a $b $b $a $end] \
        [list $end $b $a $a $b $end] \
        [list $end $b $a $a $b $end] \
        [list $end $a $b $b $a $end] \
        [list $ring $edge $edge $edge $edge $ring]]
    set x [expr {max($right, [lindex $box 2]) + 6.0}]
    set y 0.0
    set rows {}

    # Buses at a 3.5 um pitch. At 1 um, vgp and vgn coupled by 154 fF and
    # x1p and x1n by 127 fF.
    set k 0
    foreach caps $rowlist {
        set cbox [lay::caprow c1_$k $x $y $caps m5 2.0 3.5]
        set y [expr {[lindex $cbox 3] + 1.0}]
        lappend rows c1_$k
        incr k
    }

    # --------------------------------------------------------------------------
    # Trunks
    # --------------------------------------------------------------------------
    set nets {vss vdd vrefp vrefn test testb rst tapp tapn inp inn vgp vgn x1p x1n}
    foreach unit $order {lappend nets dac$unit}
    foreach k {0 1 2 3 4 5 6} {lappend nets q$k qb$k}
    set places {}
    set x 1.0
    foreach net $nets {
        lappend places $net $x
        set x [expr {$x + 1.6}]
    }
    lay::trunks $places [concat {nswitches pswitches array} $rows]

    if {$pins} {
        foreach net {inp inn vgp vgn x1p x1n test rst vrefp vrefn vdd vss} {
            lay::pin $net
        }
        foreach k {0 1 2 3 4 5 6} {
            lay::pin q$k
            lay::pin qb$k
        }
    }
    lay::keep input_network
}
