# ==============================================================================
# plot.tcl        Line plots written as PNG through ImageMagick
# ==============================================================================
package require Tcl 8.6

namespace eval plot {
    variable width  640
    variable height 400
    variable left   70
    variable right  20
    variable top    36
    variable bottom 52
    variable font   DejaVu-Sans
    variable colours {#1f5fa8 #c0392b #2e8b57 #8e44ad #d4810f}
}

# ------------------------------------------------------------------------------
# Axes
# ------------------------------------------------------------------------------
# A plot is a dict: title, xlabel, ylabel, xmin, xmax, ymin, ymax, xlog (0/1),
# series (a list of {label points}), marks (horizontal limit lines {y label}).
proc plot::create {title xlabel ylabel xmin xmax ymin ymax {xlog 0}} {
    if {$xmax <= $xmin || $ymax <= $ymin} {
        error "plot: empty range x $xmin..$xmax, y $ymin..$ymax"
    }
    if {$xlog && $xmin <= 0.0} {
        error "plot: a log axis needs a positive minimum, got $xmin"
    }
    return [dict create title $title xlabel $xlabel ylabel $ylabel \
        xmin $xmin xmax $xmax ymin $ymin ymax $ymax xlog $xlog series {} marks {}]
}

proc plot::add_series {plot label points} {
    if {[llength $points] % 2 != 0 || [llength $points] < 4} {
        error "plot: series '$label' needs x y pairs, at least two points"
    }
    foreach value $points {
        if {![string is double -strict $value] || $value != $value || abs($value) > 1e300} {
            error "plot: series '$label' holds '$value', not a finite number"
        }
    }
    dict lappend plot series [list $label $points]
    return $plot
}

proc plot::add_mark {plot y label} {
    dict lappend plot marks [list $y $label]
    return $plot
}

# Pixel position of a data point, clipped to the frame.
proc plot::pixel {plot x y} {
    variable width
    variable height
    variable left
    variable right
    variable top
    variable bottom
    dict with plot {}
    if {$xlog} {
        set fx [expr {(log10(max($x, $xmin * 1e-3)) - log10($xmin)) / (log10($xmax) - log10($xmin))}]
    } else {
        set fx [expr {($x - $xmin) / double($xmax - $xmin)}]
    }
    set fy [expr {($y - $ymin) / double($ymax - $ymin)}]
    set fx [expr {min(max($fx, 0.0), 1.0)}]
    set fy [expr {min(max($fy, 0.0), 1.0)}]
    set px [expr {$left + $fx * ($width - $left - $right)}]
    set py [expr {$height - $bottom - $fy * ($height - $top - $bottom)}]
    return [list [format %.1f $px] [format %.1f $py]]
}

# Tick values: decades on a log axis, about six round steps on a linear one.
proc plot::ticks {low high log} {
    set result {}
    if {$log} {
        for {set e [expr {int(floor(log10($low)))}]} {$e <= int(ceil(log10($high)))} {incr e} {
            set value [expr {pow(10.0, $e)}]
            if {$value >= $low * 0.999 && $value <= $high * 1.001} { lappend result $value }
        }
        return $result
    }
    set raw [expr {($high - $low) / 6.0}]
    set magnitude [expr {pow(10.0, floor(log10($raw)))}]
    foreach factor {1 2 5 10} {
        set step [expr {$factor * $magnitude}]
        if {$step >= $raw} break
    }
    for {set value [expr {ceil($low / $step) * $step}]} {$value <= $high + 1e-9 * $step} \
            {set value [expr {$value + $step}]} {
        lappend result [expr {abs($value) < 1e-12 * $step ? 0.0 : $value}]
    }
    return $result
}

proc plot::label {value} {
    if {abs($value) >= 1e4 || (abs($value) < 1e-2 && $value != 0.0)} {
        return [format %g $value]
    }
    return [string trimright [string trimright [format %.2f $value] 0] .]
}

# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------
# Returns the ImageMagick vector-graphics text of the plot.
proc plot::mvg {plot} {
    variable width
    variable height
    variable left
    variable right
    variable top
    variable bottom
    variable font
    variable colours
    set x0 $left
    set x1 [expr {$width - $right}]
    set y0 $top
    set y1 [expr {$height - $bottom}]
    set out [list "viewbox 0 0 $width $height" \
        "fill white stroke none rectangle 0,0 $width,$height"]

    # grid and tick labels
    lappend out "stroke #d0d0d0 stroke-width 1 fill none"
    set xticks [ticks [dict get $plot xmin] [dict get $plot xmax] [dict get $plot xlog]]
    set yticks [ticks [dict get $plot ymin] [dict get $plot ymax] 0]
    foreach x $xticks {
        lassign [pixel $plot $x [dict get $plot ymin]] px
        lappend out "line $px,$y0 $px,$y1"
    }
    foreach y $yticks {
        lassign [pixel $plot [dict get $plot xmin] $y] - py
        lappend out "line $x0,$py $x1,$py"
    }
    lappend out "stroke black stroke-width 1 fill none rectangle $x0,$y0 $x1,$y1"
    lappend out "stroke none fill black font $font font-size 12"
    foreach x $xticks {
        lassign [pixel $plot $x [dict get $plot ymin]] px
        lappend out "text [expr {$px - 10}],[expr {$y1 + 16}] '[label $x]'"
    }
    foreach y $yticks {
        lassign [pixel $plot [dict get $plot xmin] $y] - py
        lappend out "text [expr {$x0 - 44}],[expr {$py + 4}] '[label $y]'"
    }
    lappend out "text [expr {($x0 + $x1) / 2 - 60}],[expr {$height - 12}] '[dict get $plot xlabel]'"
    lappend out "push graphic-context" "translate 16,[expr {($y0 + $y1) / 2 + 50}]" "rotate -90" \
        "text 0,0 '[dict get $plot ylabel]'" "pop graphic-context"
    lappend out "font-size 14 text $x0,[expr {$top - 12}] '[dict get $plot title]'"

    # limit lines
    foreach mark [dict get $plot marks] {
        lassign $mark y text
        lassign [pixel $plot [dict get $plot xmin] $y] - py
        lappend out "push graphic-context" \
            "stroke #808080 stroke-width 1 stroke-dasharray 6 4 fill none line $x0,$py $x1,$py" \
            "pop graphic-context" \
            "stroke none fill #606060 font-size 11 text [expr {$x1 - 150}],[expr {$py - 4}] '$text'"
    }

    # series and legend
    set index 0
    foreach entry [dict get $plot series] {
        lassign $entry name points
        set colour [lindex $colours [expr {$index % [llength $colours]}]]
        set path {}
        foreach {x y} $points {
            lassign [pixel $plot $x $y] px py
            lappend path "$px,$py"
        }
        lappend out "stroke $colour stroke-width 1.5 fill none polyline [join $path { }]"
        set ly [expr {$y0 + 16 + 16 * $index}]
        lappend out "line [expr {$x1 - 170}],[expr {$ly - 4}] [expr {$x1 - 150}],[expr {$ly - 4}]" \
            "stroke none fill black font-size 11 text [expr {$x1 - 144}],$ly '$name'"
        incr index
    }
    return [join $out \n]
}

# Writes the plot as a PNG with ImageMagick, through a vector file beside it.
proc plot::write {plot path} {
    set vector [file rootname $path].mvg
    set handle [open $vector w]
    puts $handle [mvg $plot]
    close $handle
    try {
        exec magick mvg:$vector -strip $path
    } finally {
        file delete $vector
    }
    return $path
}
