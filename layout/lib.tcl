# ==============================================================================
# lib.tcl        Drawing helpers for the rotdsm layout scripts
# ==============================================================================
namespace eval lay {
    variable cache [dict create]
    variable buses [dict create]
    variable spans [dict create]
    variable kept
}

# ------------------------------------------------------------------------------
# Shapes
# ------------------------------------------------------------------------------
proc lay::um {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc lay::rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [um $x1]um [um $y1]um [um $x2]um [um $y2]um
    paint $layer
}

# Magic's label, getcell and identify fail inside a namespace, so they are
# called at the global level.

# Centred via of one type; vias stack without extra metal.
proc lay::via {type x y {w 0.3} {h 0.3}} {
    rect $type [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] \
        [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

# Via stack between two metal levels (1 = metal1 ... 5 = metal5).
proc lay::stack {from to x y {w 0.3} {h 0.3}} {
    for {set level $from} {$level < $to} {incr level} {
        via via$level $x $y $w $h
    }
}

proc lay::wire {layer x1 y1 x2 y2 {width 0.4}} {
    set half [expr {$width / 2.0}]
    if {$x1 == $x2} {
        rect $layer [expr {$x1 - $half}] $y1 [expr {$x1 + $half}] $y2
    } else {
        rect $layer $x1 [expr {$y1 - $half}] $x2 [expr {$y1 + $half}]
    }
}

proc lay::label {net layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box values [um $x1]um [um $y1]um [um $x2]um [um $y2]um
    uplevel #0 [list label $net c $layer]
    uplevel #0 {port make}
}

# Names an inner net on metal already drawn, without making it a port.
proc lay::name {net layer x y} {
    box values [um [expr {$x - 0.1}]]um [um [expr {$y - 0.1}]]um \
        [um [expr {$x + 0.1}]]um [um [expr {$y + 0.1}]]um
    uplevel #0 [list label $net c $layer]
}

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
# One generated cell for each parameter set, placed by its centre.
proc lay::device {generator args} {
    variable cache
    set key [list $generator {*}$args]
    if {![dict exists $cache $key]} {
        dict set cache $key [magic::gencell_makecell sg13g2::$generator {*}$args]
    }
    return [dict get $cache $key]
}

proc lay::place {cell instance x y {orient 0}} {
    box values [um $x]um [um $y]um [um $x]um [um $y]um
    uplevel #0 [list getcell $cell child 0 0 $orient]
    uplevel #0 [list identify $instance]
}

# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------
# A row of generated devices. Sources, drains and upper resistor ends reach
# metal3 buses in a channel above, gates and lower resistor ends reach buses in
# a channel below, each through a metal2 strap and a via2. A segment is a dict:
# gen, w, l, and for a transistor nf, regions (nf + 1 nets, left to right) and
# gates (nf nets); for a resistor, ends {lower upper}. Gates are contacted at
# the bottom only (topc 0), so the straps above never cross a gate contact.
proc lay::row {name x0 ybottom segments {tap vss} {gap 1.2}} {
    variable buses
    set pitch 1.0
    set lower {}
    foreach segment $segments {
        if {[dict exists $segment gates]} {
            set nets [dict get $segment gates]
        } else {
            set nets [lindex [dict get $segment ends] 0]
        }
        foreach net $nets {
            if {$net ni $lower} {lappend lower $net}
        }
    }
    set y0 [expr {$ybottom + 1.2 + [llength $lower] * $pitch}]
    set straps {}
    set lowpins {}
    set cursor $x0
    set top $y0
    set well 0
    set gaps [list [expr {$x0 - 0.6}]]

    # placement
    set index 0
    foreach segment $segments {
        set gen [dict get $segment gen]
        set w [dict get $segment w]
        set l [dict get $segment l]
        if {$gen in {rppd rhigh}} {
            set cell [device $gen w $w l $l bar 0 guard 0]
            set half [expr {$w / 2.0 + 0.25}]
            set xc [expr {$cursor + $half}]
            place $cell ${name}_$index $xc [expr {$y0 + $l / 2.0}]
            lassign [dict get $segment ends] end1 end2
            lappend lowpins $xc [expr {$y0 - 0.24}] $end1
            lappend straps $xc [expr {$y0 + $l + 0.24}] $end2
            set top [expr {max($top, $y0 + $l + 0.5)}]
        } else {
            set nf [dict get $segment nf]
            set options {}
            if {[dict exists $segment options]} {
                set options [dict get $segment options]
            }
            set cell [device $gen w $w l $l nf $nf topc 0 {*}$options]
            set pitchx [expr {$l + 0.38}]
            set half [expr {$nf * $pitchx / 2.0 + 0.15}]
            if {$gen eq "sg13_lv_pmos"} {
                set half [expr {$half + 0.35}]
                set well 1
            }
            set xc [expr {$cursor + $half}]
            place $cell ${name}_$index $xc [expr {$y0 + $w / 2.0 - 0.095}]
            set regions [dict get $segment regions]
            set gates [dict get $segment gates]
            for {set k 0} {$k <= $nf} {incr k} {
                set x [expr {$xc + ($k - $nf / 2.0) * $pitchx}]
                lappend straps $x [expr {$y0 + $w - 0.33}] [lindex $regions $k]
            }
            for {set f 0} {$f < $nf} {incr f} {
                set x [expr {$xc + ($f + 0.5 - $nf / 2.0) * $pitchx}]
                lappend lowpins $x [expr {$y0 - 0.12}] [lindex $gates $f]
            }
            set top [expr {max($top, $y0 + $w)}]
        }
        set cursor [expr {$xc + $half + $gap}]
        lappend gaps [expr {$cursor - $gap / 2.0}]
        incr index
    }
    set x1 [expr {$x0 - 1.2}]
    set x2 [expr {$cursor - $gap + 1.2}]
    lset gaps end [expr {$cursor - $gap + 0.6}]

    # substrate or well tap above the devices
    set upper {}
    if {$tap ne ""} {
        set ytap [expr {$top + 0.75}]
        box values [um [expr {$x0 - 0.8}]]um [um [expr {$ytap - 0.15}]]um \
            [um [expr {$x2 - 0.4}]]um [um [expr {$ytap + 0.15}]]um
        if {$well} {
            paint nsc
            rect nsd [expr {$x0 - 0.87}] [expr {$ytap - 0.22}] [expr {$x2 - 0.33}] [expr {$ytap + 0.22}]
            rect m1 [expr {$x0 - 0.85}] [expr {$ytap - 0.15}] [expr {$x2 - 0.35}] [expr {$ytap + 0.15}]
            rect nwell [expr {$x0 - 1.3}] [expr {$y0 - 0.45}] [expr {$x2 + 0.1}] [expr {$ytap + 0.65}]
        } else {
            sg13g2::subconn_draw
        }
        foreach x $gaps {
            lappend straps $x [expr {$ytap - 0.15}] $tap
            via via1 $x $ytap 0.2 0.2
        }
        lappend upper $tap
        set top [expr {$ytap + 0.3}]
    }

    # buses
    foreach {x y net} $straps {
        if {$net ni $upper} {lappend upper $net}
    }
    set list {}
    set k 0
    foreach net $upper {
        set y [expr {$top + 0.9 + $k * $pitch}]
        dict set ybus $net $y
        wire m3 $x1 $y $x2 $y 0.5
        lappend list [list $net $y $x1 $x2 m3]
        incr k
    }
    set k 0
    foreach net $lower {
        set y [expr {$y0 - 1.2 - $k * $pitch}]
        dict set ylow $net $y
        wire m3 $x1 $y $x2 $y 0.5
        lappend list [list $net $y $x1 $x2 m3]
        incr k
    }
    foreach {x y net} $straps {
        set yb [dict get $ybus $net]
        rect m2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] [expr {$yb + 0.25}]
        via via2 $x $yb 0.2 0.4
    }
    foreach {x y net} $lowpins {
        set yb [dict get $ylow $net]
        rect m2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] [expr {$yb - 0.25}]
        via via2 $x $yb 0.2 0.4
    }
    dict set buses $name $list
    return [list $x1 [expr {$y0 - 1.2 - [llength $lower] * $pitch}] $x2 \
        [expr {$top + 0.9 + [llength $upper] * $pitch}]]
}

# ------------------------------------------------------------------------------
# Trunks
# ------------------------------------------------------------------------------
# Vertical metal4 trunks at the given x, one a net, tied to every bus of the
# named rows that carries the net.
proc lay::trunks {places rows} {
    variable buses
    variable spans
    foreach {net x} $places {
        set low {}
        set high {}
        foreach row $rows {
            foreach bus [dict get $buses $row] {
                lassign $bus name y x1 x2 layer
                if {$name ne $net} continue
                if {$x < $x1} {
                    wire $layer [expr {$x - 0.3}] $y $x1 $y 0.5
                } elseif {$x > $x2} {
                    wire $layer $x2 $y [expr {$x + 0.3}] $y 0.5
                }
                if {$layer eq "m3"} {
                    via via3 $x $y 0.3 0.3
                } else {
                    via via4 $x $y 0.4 0.4
                }
                if {$low eq "" || $y < $low} {set low $y}
                if {$high eq "" || $y > $high} {set high $y}
            }
        }
        if {$low ne ""} {
            wire m4 $x [expr {$low - 0.4}] $x [expr {$high + 0.4}] 0.6
            dict set spans $net [list $x $low $high]
        }
    }
}

# Trunk spans of a finished cell, for the level above.
proc lay::keep {cell} {
    variable spans
    variable kept
    set kept($cell) $spans
    set spans [dict create]
}

# Port label on the lower end of a net's trunk.
proc lay::pin {net} {
    variable spans
    lassign [dict get $spans $net] x low high
    label $net m4 [expr {$x - 0.3}] [expr {$low - 0.4}] [expr {$x + 0.3}] [expr {$low + 0.4}]
}

# ------------------------------------------------------------------------------
# Matched strips
# ------------------------------------------------------------------------------
# Regions and gates of two devices of n fingers each (n even) in one diffusion,
# drains shared in pairs as A BB AA ... BB A, so both centroids are the
# strip's centre.
proc lay::interdigit {n drainA gateA drainB gateB source} {
    set regions {}
    for {set k 0} {$k <= 2 * $n} {incr k} {
        if {$k % 2} {
            lappend regions $source
        } elseif {($k / 2) % 2} {
            lappend regions $drainB
        } else {
            lappend regions $drainA
        }
    }
    set gates {}
    for {set f 0} {$f < 2 * $n} {incr f} {
        set drain [lindex $regions [expr {$f % 2 ? $f + 1 : $f}]]
        lappend gates [expr {$drain eq $drainA ? $gateA : $gateB}]
    }
    return [list regions $regions gates $gates]
}

# Regions and gates of a strip of paired fingers around shared drains, with a
# shorted dummy finger at each end. drains lists one net per drain pair.
proc lay::paired {drains gate source} {
    set regions [list $source $source]
    set gates [list $source]
    foreach drain $drains {
        lappend regions $drain $source
        lappend gates $gate $gate
    }
    lappend regions $source
    lappend gates $source
    return [list regions $regions gates $gates nf [expr {2 * [llength $drains] + 2}]]
}

# A shorted dummy of one finger, tied to the rail.
proc lay::dummy {gen w l rail} {
    return [dict create gen $gen w $w l $l nf 1 regions [list $rail $rail] gates [list $rail]]
}

# ------------------------------------------------------------------------------
# MIM capacitors
# ------------------------------------------------------------------------------
# A row of cap_cmim, lower metal5 plates aligned. Each cap is a list
# {w l top bottom}. The bottom plate leaves by a metal5 tab below, the top
# plate by a TopMetal2 strap above, from a TopVia2 on the plate to a pad clear
# of it; both reach buses on metal3 or metal5 through metal4 straps, one bus
# a net at the given pitch. Via4 must keep 0.81 um from the MIM, so the tabs
# end 2 um out.
#
# The top plate is never led out on TopMetal1. Magic's full rules (MIM.e)
# take any TopMetal1 that crosses the MIM edge for unrelated metal, even in
# the generated cell's own arrays, so the lead runs one level higher.
proc lay::caprow {name x0 ybottom caps {layer m3} {gap 2.0} {pitch 1.0}} {
    variable buses
    set lower {}
    foreach cap $caps {
        if {[lindex $cap 3] ni $lower} {lappend lower [lindex $cap 3]}
    }
    set y0 [expr {$ybottom + 4.0 + [llength $lower] * $pitch}]
    set cursor $x0
    set ups {}
    set downs {}
    set top $y0
    set index 0
    foreach cap $caps {
        lassign $cap w l net1 net2
        set xc [expr {$cursor + $w / 2.0 + 0.6}]
        set yc [expr {$y0 + $l / 2.0 + 0.6}]
        place [device cap_cmim w $w l $l] ${name}_$index $xc $yc

        # bottom plate
        set yb [expr {$y0 - 2.2}]
        rect m5 [expr {$xc - 0.6}] [expr {$yb - 0.5}] [expr {$xc + 0.6}] $y0
        via via4 $xc $yb 0.4 0.4
        lappend downs $xc $yb $net2

        # top plate, the pad 2 um clear of the plate's TopMetal1 (TM1.b)
        set edge [expr {$yc + $l / 2.0 + 0.6}]
        set yp [expr {$yc + $l / 2.0 - 1.2}]
        set yt [expr {$edge + 2.2}]
        via via6 $xc $yp 1.9 1.9
        rect m7 [expr {$xc - 1.0}] [expr {$yp - 1.0}] [expr {$xc + 1.0}] [expr {$yt + 1.0}]
        via via6 $xc $yt 1.9 1.9
        rect m6 [expr {$xc - 1.0}] [expr {$yt - 1.0}] [expr {$xc + 1.0}] [expr {$yt + 1.0}]
        rect m5 [expr {$xc - 1.0}] [expr {$yt - 1.0}] [expr {$xc + 1.0}] [expr {$yt + 1.0}]
        via via5 $xc $yt 0.9 0.9
        via via4 $xc $yt 0.4 0.4
        lappend ups $xc $yt $net1
        set top [expr {max($top, $yt + 1.0)}]

        set cursor [expr {$xc + $w / 2.0 + 0.6 + $gap}]
        incr index
    }
    set x1 [expr {$x0 - 1.2}]
    set x2 [expr {$cursor - $gap + 1.2}]
    set via [expr {$layer eq "m3" ? "via3" : "via4"}]
    set size [expr {$layer eq "m3" ? 0.3 : 0.4}]

    set upper {}
    foreach {x y net} $ups {
        if {$net ni $upper} {lappend upper $net}
    }
    set list {}
    set k 0
    foreach net $upper {
        set y [expr {$top + 1.5 + $k * $pitch}]
        dict set ybus $net $y
        wire $layer $x1 $y $x2 $y 0.5
        lappend list [list $net $y $x1 $x2 $layer]
        incr k
    }
    set k 0
    foreach net $lower {
        set y [expr {$y0 - 4.0 - $k * $pitch}]
        dict set ylow $net $y
        wire $layer $x1 $y $x2 $y 0.5
        lappend list [list $net $y $x1 $x2 $layer]
        incr k
    }
    foreach {x y net} $ups {
        set yb [dict get $ybus $net]
        wire m4 $x [expr {$y - 0.3}] $x [expr {$yb + 0.3}] 0.6
        via $via $x $yb $size $size
    }
    foreach {x y net} $downs {
        set yb [dict get $ylow $net]
        wire m4 $x [expr {$y + 0.3}] $x [expr {$yb - 0.3}] 0.6
        via $via $x $yb $size $size
    }
    dict set buses $name $list
    return [list $x1 [expr {$y0 - 4.0 - [llength $lower] * $pitch}] $x2 \
        [expr {$top + 1.5 + [llength $upper] * $pitch}]]
}
