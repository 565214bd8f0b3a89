# ==============================================================================
# synthesize.tcl        Loop coefficients from a target NTF
# ==============================================================================
package require Tcl 8.6
source [file join [file dirname [info script]] loop.tcl]

namespace eval synthesize {}

# ------------------------------------------------------------------------------
# Target NTF
# ------------------------------------------------------------------------------
# NTF(z) = (1 - z^-1)^3 / ((1 - P z^-1) D(z)), P = exp(Sp). D(z) is a
# second-order highpass Butterworth through the bilinear map, so the loop
# is a plain second-order loop enhanced by G1. The cutoff is searched until
# the peak gain is peak_target.
proc synthesize::poles {cutoff} {
    set pi [expr {acos(-1.0)}]
    set poles {}
    foreach angle [list $pi [expr {2.0 * $pi / 3.0}] [expr {-2.0 * $pi / 3.0}]] {
        set sre [expr {$cutoff * cos($angle)}]
        set sim [expr {$cutoff * sin($angle)}]
        # z = (2 + s) / (2 - s)
        set nre [expr {2.0 + $sre}]
        set dre [expr {2.0 - $sre}]
        set dim [expr {-$sim}]
        set den [expr {$dre * $dre + $dim * $dim}]
        lappend poles [list [expr {($nre * $dre + $sim * $dim) / $den}] \
                            [expr {($sim * $dre - $nre * $dim) / $den}]]
    }
    return $poles
}

# Denominator coefficients 1, d1, d2, d3 in powers of z^-1.
proc synthesize::denominator {poles} {
    set coefficients {{1.0 0.0}}
    foreach pole $poles {
        lassign $pole pre pim
        set next {}
        set previous {0.0 0.0}
        foreach c [concat $coefficients {{0.0 0.0}}] {
            lassign $c cre cim
            lassign $previous qre qim
            lappend next [list [expr {$cre - ($pre * $qre - $pim * $qim)}] \
                               [expr {$cim - ($pre * $qim + $pim * $qre)}]]
            set previous $c
        }
        set coefficients $next
    }
    set real {}
    foreach c $coefficients { lappend real [lindex $c 0] }
    return $real
}

proc synthesize::target_impulse {denominator count} {
    set numerator {1.0 -3.0 3.0 -1.0}
    set h {}
    for {set n 0} {$n < $count} {incr n} {
        set value [expr {$n < 4 ? [lindex $numerator $n] : 0.0}]
        for {set k 1} {$k <= 3 && $k <= $n} {incr k} {
            set value [expr {$value - [lindex $denominator $k] * [lindex $h [expr {$n - $k}]]}]
        }
        lappend h $value
    }
    return $h
}

proc synthesize::target {peak_target count} {
    set low 0.05
    set high 1.95
    for {set i 0} {$i < 40} {incr i} {
        set cutoff [expr {0.5 * ($low + $high)}]
        set h [target_impulse [denominator [poles $cutoff]] $count]
        set peak [dict get [loop::ntf_figures $h 0.0625 256] peak]
        if {$peak > $peak_target} { set high $cutoff } else { set low $cutoff }
    }
    return $h
}

# Loop filter of an NTF: l = 1/NTF - 1, by series division.
proc synthesize::loop_of_ntf {ntf count} {
    set inverse {1.0}
    for {set n 1} {$n < $count} {incr n} {
        set sum 0.0
        for {set k 1} {$k <= $n} {incr k} {
            set sum [expr {$sum + [lindex $ntf $k] * [lindex $inverse [expr {$n - $k}]]}]
        }
        lappend inverse [expr {-$sum}]
    }
    return [lreplace $inverse 0 0 0.0]
}

# ------------------------------------------------------------------------------
# Fit of the loop coefficients
# ------------------------------------------------------------------------------
# For a fixed r the loop filter is linear in 1/(tau1 tau2), kf/tau1 and kh,
# so those come from least squares on the first samples of the pulse
# response. r is then searched for the smallest residual.
proc synthesize::solve3 {m y} {
    lassign $m r0 r1 r2
    set det [expr {[lindex $r0 0] * ([lindex $r1 1] * [lindex $r2 2] - [lindex $r1 2] * [lindex $r2 1])
                 - [lindex $r0 1] * ([lindex $r1 0] * [lindex $r2 2] - [lindex $r1 2] * [lindex $r2 0])
                 + [lindex $r0 2] * ([lindex $r1 0] * [lindex $r2 1] - [lindex $r1 1] * [lindex $r2 0])}]
    if {abs($det) < 1e-300} { error "synthesize: singular fit" }
    set solution {}
    for {set c 0} {$c < 3} {incr c} {
        set mc {}
        foreach row $m value $y {
            lappend mc [lreplace $row $c $c $value]
        }
        lassign $mc s0 s1 s2
        lappend solution [expr {([lindex $s0 0] * ([lindex $s1 1] * [lindex $s2 2] - [lindex $s1 2] * [lindex $s2 1])
                               - [lindex $s0 1] * ([lindex $s1 0] * [lindex $s2 2] - [lindex $s1 2] * [lindex $s2 0])
                               + [lindex $s0 2] * ([lindex $s1 0] * [lindex $s2 1] - [lindex $s1 1] * [lindex $s2 0])) / $det}]
    }
    return $solution
}

proc synthesize::fit_at {design target count} {
    set base [dict merge $design [dict create tau1 1.0 tau2 1e30 kf 0.0 kh 0.0]]
    set l0 [loop::pulse_response $base $count]
    set basis {}
    foreach change [list {tau2 1.0} {kf 1.0} {kh 1.0}] {
        set response [loop::pulse_response [dict merge $base $change] $count]
        set column {}
        foreach a $response b $l0 { lappend column [expr {$a - $b}] }
        lappend basis $column
    }
    set m {}
    set y {}
    for {set i 0} {$i < 3} {incr i} {
        set row {}
        for {set j 0} {$j < 3} {incr j} {
            set sum 0.0
            foreach a [lrange [lindex $basis $i] 1 end] b [lrange [lindex $basis $j] 1 end] {
                set sum [expr {$sum + $a * $b}]
            }
            lappend row $sum
        }
        lappend m $row
        set sum 0.0
        foreach a [lrange [lindex $basis $i] 1 end] t [lrange $target 1 $count] z [lrange $l0 1 end] {
            set sum [expr {$sum + $a * ($t - $z)}]
        }
        lappend y $sum
    }
    lassign [solve3 $m $y] c1 c2 kh
    set residual 0.0
    for {set n 1} {$n <= $count} {incr n} {
        set value [expr {[lindex $l0 $n] + $c1 * [lindex $basis 0 $n] + $c2 * [lindex $basis 1 $n] + $kh * [lindex $basis 2 $n]}]
        set residual [expr {$residual + ($value - [lindex $target $n]) ** 2}]
    }
    return [dict create c1 $c1 c2 $c2 kh $kh residual $residual]
}

proc synthesize::fit {design peak_target {count 24}} {
    set ntf [target $peak_target [expr {$count + 1}]]
    set target [loop_of_ntf $ntf [expr {$count + 1}]]
    set best {}
    foreach r {-2.0 -1.5 -1.0 -0.8 -0.6 -0.5 -0.4 -0.3 -0.2 -0.1 0.0 0.1 0.2 0.3 0.5 0.8 1.2 2.0} {
        set result [fit_at [dict set design r $r] $target $count]
        if {$best eq "" || [dict get $result residual] < [dict get $best residual]} {
            set best [dict set result r $r]
        }
    }
    # golden-section refinement around the best grid point
    set low  [expr {[dict get $best r] - 0.2}]
    set high [expr {[dict get $best r] + 0.2}]
    set ratio [expr {(sqrt(5.0) - 1.0) / 2.0}]
    for {set i 0} {$i < 24} {incr i} {
        set a [expr {$high - $ratio * ($high - $low)}]
        set b [expr {$low + $ratio * ($high - $low)}]
        set fa [dict get [fit_at [dict set design r $a] $target $count] residual]
        set fb [dict get [fit_at [dict set design r $b] $target $count] residual]
        if {$fa < $fb} { set high $b } else { set low $a }
    }
    set r [expr {0.5 * ($low + $high)}]
    set result [fit_at [dict set design r $r] $target $count]
    dict set result r $r
    return $result
}

# Design dictionary for a fit, with tau1 set for the x1 swing.
proc synthesize::apply {design result tau1} {
    dict with result {}
    return [dict merge $design [dict create tau1 $tau1 \
        tau2 [expr {1.0 / ($c1 * $tau1)}] kf [expr {$c2 * $tau1}] kh $kh r $r]]
}

# ------------------------------------------------------------------------------
# Robust optimisation
# ------------------------------------------------------------------------------
# Linear figures of a design at a list of RC scales and delays: in-band NTF
# power at the first, peak gain at all.
proc synthesize::linear_figures {design conditions} {
    set figures {}
    foreach {rc td} $conditions {
        set trial [dict merge $design [dict create rc $rc td $td]]
        set ntf [loop::ntf_impulse [loop::pulse_response $trial 64] 64]
        lappend figures [loop::ntf_figures $ntf 0.0625 128]
    }
    return $figures
}

proc synthesize::cost {design vector conditions peak_limit} {
    lassign $vector c1 c2 kh r
    if {$c1 <= 0.0} { return 1e9 }
    set trial [apply $design [dict create c1 $c1 c2 $c2 kh $kh r $r] 1.0]
    set figures [linear_figures $trial $conditions]
    set cost [expr {10.0 * log10([dict get [lindex $figures 0] inband])}]
    foreach figure $figures {
        if {![dict get $figure settled]} { set cost [expr {$cost + 100.0}] }
        set excess [expr {[dict get $figure peak] - $peak_limit}]
        if {$excess > 0.0} { set cost [expr {$cost + 200.0 * $excess * $excess}] }
    }
    return $cost
}

# Nelder-Mead with a fixed number of evaluations.
proc synthesize::optimize {design start conditions peak_limit {evaluations 160}} {
    set simplex [list $start]
    for {set i 0} {$i < 4} {incr i} {
        set point $start
        set value [lindex $point $i]
        lset point $i [expr {$value == 0.0 ? 0.05 : 1.2 * $value}]
        lappend simplex $point
    }
    set costs {}
    foreach point $simplex { lappend costs [cost $design $point $conditions $peak_limit] }
    set count 5
    while {$count < $evaluations} {
        set order [lsort -real -indices $costs]
        set simplex [lmap i $order {lindex $simplex $i}]
        set costs [lmap i $order {lindex $costs $i}]
        set centroid {0.0 0.0 0.0 0.0}
        foreach point [lrange $simplex 0 end-1] {
            set centroid [lmap c $centroid x $point {expr {$c + $x / 4.0}}]
        }
        set worst [lindex $simplex end]
        set reflected [lmap c $centroid w $worst {expr {2.0 * $c - $w}}]
        set reflected_cost [cost $design $reflected $conditions $peak_limit]
        incr count
        if {$reflected_cost < [lindex $costs 0]} {
            set expanded [lmap c $centroid w $worst {expr {3.0 * $c - 2.0 * $w}}]
            set expanded_cost [cost $design $expanded $conditions $peak_limit]
            incr count
            if {$expanded_cost < $reflected_cost} {
                lset simplex end $expanded
                lset costs end $expanded_cost
            } else {
                lset simplex end $reflected
                lset costs end $reflected_cost
            }
        } elseif {$reflected_cost < [lindex $costs end-1]} {
            lset simplex end $reflected
            lset costs end $reflected_cost
        } else {
            set contracted [lmap c $centroid w $worst {expr {0.5 * ($c + $w)}}]
            set contracted_cost [cost $design $contracted $conditions $peak_limit]
            incr count
            if {$contracted_cost < [lindex $costs end]} {
                lset simplex end $contracted
                lset costs end $contracted_cost
            } else {
                set best [lindex $simplex 0]
                for {set i 1} {$i < 5} {incr i} {
                    lset simplex $i [lmap b $best x [lindex $simplex $i] {expr {0.5 * ($b + $x)}}]
                    lset costs $i [cost $design [lindex $simplex $i] $conditions $peak_limit]
                    incr count
                }
            }
        }
    }
    set order [lsort -real -indices $costs]
    return [list [lindex $simplex [lindex $order 0]] [lindex $costs [lindex $order 0]]]
}

# ------------------------------------------------------------------------------
# Fit of the circuit model
# ------------------------------------------------------------------------------
# Coefficients of a circuit point: tau1, p, r, ku and kr are held, and
# c1 = 1/(tau1 tau2), c2 = kf/tau1 and kh are fitted.
proc synthesize::circuit_point {base held c1 c2 kh} {
    set tau1 [dict get $held tau1]
    set coefficients [dict merge $held [dict create \
        tau2 [expr {1.0 / ($c1 * $tau1)}] kf [expr {$c2 * $tau1}] kh $kh]]
    return [loop::circuit_from_coefficients $coefficients $base]
}

# Weighted least squares of the circuit's pulse response on the target
# loop filter. The pulse response is nearly linear in c1, c2 and kh, so a
# few damped Gauss-Newton steps from the ideal-amplifier fit converge. Each
# sample n = 1..count is weighted by weights(n-1) (1 where the list ends).
# A kf in held keeps Cff fixed, which opamp1's load allows no larger.
# Returns a dict: c1 c2 kh residual (weighted) and circuit.
proc synthesize::circuit_fit {base held target count weights {iterations 30}} {
    if {$count < 3 || [llength $target] <= $count} {
        error "synthesize: target of [llength $target] samples for a fit of $count"
    }
    set design [dict merge [loop::defaults] [dict create \
        p [dict get $held p] r [dict get $held r] wc 1e4 \
        td [dict get $base td] td2 [dict get $base td2]]]
    set start [fit_at [dict merge $design [dict create tau1 1.0]] $target $count]
    set vector [list [dict get $start c1] [dict get $start c2] [dict get $start kh]]
    set free {0 1 2}
    if {[dict exists $held kf]} {
        lset vector 1 [expr {[dict get $held kf] / [dict get $held tau1]}]
        set free {0 2}
    }

    set weight_of [lambda_weights $weights $count]
    set residual [circuit_residual $base $held $vector $target $count $weight_of]
    set cost [sum_squares $residual]
    set damping 1e-3
    for {set iteration 0} {$iteration < $iterations} {incr iteration} {
        set jacobian {}
        foreach i $free {
            set trial $vector
            set step [expr {1e-4 * max(abs([lindex $vector $i]), 1e-3)}]
            lset trial $i [expr {[lindex $vector $i] + $step}]
            set shifted [circuit_residual $base $held $trial $target $count $weight_of]
            lappend jacobian [lmap a $shifted b $residual {expr {($a - $b) / $step}}]
        }
        set m {}
        set y {}
        foreach ci $jacobian {
            set row {}
            foreach cj $jacobian {
                set sum 0.0
                foreach a $ci b $cj { set sum [expr {$sum + $a * $b}] }
                lappend row $sum
            }
            lappend m $row
            set sum 0.0
            foreach a $ci r $residual { set sum [expr {$sum - $a * $r}] }
            lappend y $sum
        }
        # Levenberg-Marquardt: raise the damping until a step lowers the cost
        # and keeps c1 and c2 positive
        set accepted 0
        while {$damping < 1e8} {
            set damped $m
            for {set i 0} {$i < [llength $free]} {incr i} {
                lset damped $i $i [expr {[lindex $m $i $i] * (1.0 + $damping)}]
            }
            set delta [lmap row [loop::inverse $damped] {
                set sum 0.0
                foreach a $row b $y { set sum [expr {$sum + $a * $b}] }
                set sum
            }]
            set trial $vector
            foreach i $free d $delta { lset trial $i [expr {[lindex $vector $i] + $d}] }
            if {[lindex $trial 0] > 0.2 * [lindex $vector 0] && [lindex $trial 1] > 0.0} {
                set trial_residual [circuit_residual $base $held $trial $target $count $weight_of]
                set trial_cost [sum_squares $trial_residual]
                if {$trial_cost < $cost} {
                    set accepted 1
                    break
                }
            }
            set damping [expr {$damping * 10.0}]
        }
        if {!$accepted} break
        set improvement [expr {($cost - $trial_cost) / $cost}]
        set vector $trial
        set residual $trial_residual
        set cost $trial_cost
        set damping [expr {max($damping / 10.0, 1e-6)}]
        if {$improvement < 1e-6} break
    }
    lassign $vector c1 c2 kh
    return [dict create c1 $c1 c2 $c2 kh $kh residual $cost \
        circuit [circuit_point $base $held $c1 $c2 $kh]]
}

proc synthesize::sum_squares {values} {
    set sum 0.0
    foreach value $values { set sum [expr {$sum + $value * $value}] }
    return $sum
}

proc synthesize::lambda_weights {weights count} {
    set result {}
    for {set n 0} {$n < $count} {incr n} {
        set weight [expr {$n < [llength $weights] ? [lindex $weights $n] : 1.0}]
        if {![string is double -strict $weight] || $weight < 0.0} {
            error "synthesize: weight '$weight' is not a non-negative number"
        }
        lappend result $weight
    }
    return $result
}

proc synthesize::circuit_residual {base held vector target count weights} {
    lassign $vector c1 c2 kh
    if {$c1 <= 0.0} { error "synthesize: fit left c1 = $c1" }
    set response [loop::circuit_pulse_response [circuit_point $base $held $c1 $c2 $kh] $count]
    set residual {}
    for {set n 1} {$n <= $count} {incr n} {
        lappend residual [expr {[lindex $weights $n-1] * ([lindex $response $n] - [lindex $target $n])}]
    }
    return $residual
}

# ------------------------------------------------------------------------------
# Realised NTF and STF of a circuit
# ------------------------------------------------------------------------------
# Returns a dict: peak and inband (as loop::ntf_figures), ntf (impulse).
proc synthesize::circuit_ntf {circuit {count 96}} {
    set ntf [loop::ntf_impulse [loop::circuit_pulse_response $circuit $count] $count]
    return [dict merge [loop::ntf_figures $ntf 0.0625 256] [dict create ntf $ntf]]
}

# |STF| at a frequency: the quantizer gain times the input-to-v transfer,
# times the NTF at the same frequency.
proc synthesize::circuit_stf {circuit ntf frequency} {
    lassign [loop::circuit_response $circuit $frequency] hre him
    set w [expr {2.0 * acos(-1.0) * $frequency / [dict get $circuit fs]}]
    set nre 0.0
    set nim 0.0
    set n 0
    foreach h $ntf {
        set nre [expr {$nre + $h * cos($w * $n)}]
        set nim [expr {$nim - $h * sin($w * $n)}]
        incr n
    }
    set gain [expr {[dict get $circuit full_scale] / [dict get $circuit quantizer_range]}]
    return [expr {$gain * hypot($hre, $him) * hypot($nre, $nim)}]
}

# ------------------------------------------------------------------------------
# Input feedforward
# ------------------------------------------------------------------------------
# ku = Cu/C2 and kr = 1/(Ru C2 fs) are chosen for a flat STF: the largest
# departure of |STF| from one in the band, plus any out-of-band |STF| above
# the in-band one, is minimised by a simplex search.
proc synthesize::stf_flatness {circuit {band 2e6}} {
    set ntf [dict get [circuit_ntf $circuit] ntf]
    set inband 0.0
    foreach fraction {0.1 0.3 0.5 0.7 0.85 1.0} {
        set gain [circuit_stf $circuit $ntf [expr {$fraction * $band}]]
        set inband [expr {max($inband, abs($gain - 1.0))}]
    }
    set outband 0.0
    foreach frequency {3e6 4e6 6e6 8e6 12e6 16e6 24e6 31e6} {
        set outband [expr {max($outband, [circuit_stf $circuit $ntf $frequency])}]
    }
    return [dict create inband $inband outband $outband]
}

proc synthesize::feedforward {circuit start {evaluations 60}} {
    set cost [list ::apply {{circuit vector} {
        lassign $vector ku kr
        if {$ku < 0.0} { return 1e6 }
        set coefficients [dict merge [loop::coefficients $circuit] [dict create ku $ku kr $kr]]
        set trial [loop::circuit_from_coefficients $coefficients $circuit]
        if {[catch {synthesize::stf_flatness $trial} flatness]} { return 1e6 }
        return [expr {[dict get $flatness inband] + 0.3 * max([dict get $flatness outband] - 1.0, 0.0)}]
    }} $circuit]
    lassign [simplex $cost $start {0.1 0.1} $evaluations] best
    return $best
}

# Nelder-Mead simplex with a fixed number of evaluations.
proc synthesize::simplex {cost start steps evaluations} {
    set size [llength $start]
    set points [list $start]
    for {set i 0} {$i < $size} {incr i} {
        set point $start
        lset point $i [expr {[lindex $point $i] + [lindex $steps $i]}]
        lappend points $point
    }
    set costs [lmap point $points {{*}$cost $point}]
    set count [llength $points]
    while {$count < $evaluations} {
        set order [lsort -real -indices $costs]
        set points [lmap i $order {lindex $points $i}]
        set costs [lmap i $order {lindex $costs $i}]
        set centroid [lrepeat $size 0.0]
        foreach point [lrange $points 0 end-1] {
            set centroid [lmap c $centroid x $point {expr {$c + $x / double($size)}}]
        }
        set worst [lindex $points end]
        set reflected [lmap c $centroid w $worst {expr {2.0 * $c - $w}}]
        set reflected_cost [{*}$cost $reflected]
        incr count
        if {$reflected_cost < [lindex $costs 0]} {
            set expanded [lmap c $centroid w $worst {expr {3.0 * $c - 2.0 * $w}}]
            set expanded_cost [{*}$cost $expanded]
            incr count
            if {$expanded_cost < $reflected_cost} {
                lset points end $expanded
                lset costs end $expanded_cost
            } else {
                lset points end $reflected
                lset costs end $reflected_cost
            }
        } elseif {$reflected_cost < [lindex $costs end-1]} {
            lset points end $reflected
            lset costs end $reflected_cost
        } else {
            set contracted [lmap c $centroid w $worst {expr {0.5 * ($c + $w)}}]
            set contracted_cost [{*}$cost $contracted]
            incr count
            if {$contracted_cost < [lindex $costs end]} {
                lset points end $contracted
                lset costs end $contracted_cost
            } else {
                set best [lindex $points 0]
                for {set i 1} {$i <= $size} {incr i} {
                    lset points $i [lmap b $best x [lindex $points $i] {expr {0.5 * ($b + $x)}}]
                    lset costs $i [{*}$cost [lindex $points $i]]
                    incr count
                }
            }
        }
    }
    set order [lsort -real -indices $costs]
    return [list [lindex $points [lindex $order 0]] [lindex $costs [lindex $order 0]]]
}

# ------------------------------------------------------------------------------
# Robust refinement
# ------------------------------------------------------------------------------
# The fit holds only the first samples, and the NTF it leaves is sensitive
# to c1 and kh. A simplex search from the fit then minimises the worse of the
# in-band NTF power at nominal RC (plus margin, dB) and at the slow RC, while
# every corner of RC and delay must stay linearly stable and below its peak.
# limits: list of {rc td peak}; inband: list of {rc td margin_db}.
proc synthesize::robust_cost {base held vector inband limits kf_max} {
    lassign $vector c1 c2 kh
    if {$c1 <= 0.0 || $c2 <= 0.0 || $c2 * [dict get $held tau1] > $kf_max} { return 1e6 }
    if {[catch {circuit_point $base $held $c1 $c2 $kh} circuit]} { return 1e6 }
    set cost -1e9
    foreach condition $inband {
        lassign $condition rc td margin
        set figures [circuit_ntf [dict replace $circuit rc $rc td $td]]
        if {![dict get $figures settled]} { return [unsettled_cost $figures] }
        set cost [expr {max($cost, 10.0 * log10([dict get $figures inband]) + $margin)}]
    }
    foreach condition $limits {
        lassign $condition rc td peak
        set figures [circuit_ntf [dict replace $circuit rc $rc td $td]]
        if {![dict get $figures settled]} { return [unsettled_cost $figures] }
        set excess [expr {[dict get $figures peak] - $peak}]
        if {$excess > 0.0} { set cost [expr {$cost + 100.0 * $excess * $excess}] }
    }
    return $cost
}

# An unstable loop costs more the faster its NTF impulse grows, which leaves
# the simplex a slope back to stable ground.
proc synthesize::unsettled_cost {figures} {
    set tail 0.0
    foreach h [lrange [dict get $figures ntf] end-15 end] { set tail [expr {$tail + abs($h)}] }
    return [expr {1e3 + 10.0 * log10(max($tail, 1e-3))}]
}

proc synthesize::refine {base held start inband limits kf_max {evaluations 90}} {
    set cost [list ::apply {{base held inband limits kf_max vector} {
        synthesize::robust_cost $base $held $vector $inband $limits $kf_max
    }} $base [dict remove $held kf] $inband $limits $kf_max]
    set steps [lmap value $start {expr {0.1 * max(abs($value), 0.01)}}]
    return [simplex $cost $start $steps $evaluations]
}

# ------------------------------------------------------------------------------
# Design point
# ------------------------------------------------------------------------------
# choices: target_peak, fit_delay, fit_samples (early samples weighted 1,
# later ones 0), tau1, p, c2_units, cg_units (r = cg_units/c2_units - 1), kf
# (held in the fit, the most the refinement may use), cu_units (of C2's unit)
# and kr for the feedforward, and the refinement's inband and limits. The fit
# runs at the fit corner's amplifiers in base; the result keeps base's delays.
proc synthesize::design {base choices} {
    dict with choices {}
    set r [expr {double($cg_units) / $c2_units - 1.0}]
    set ku [expr {double($cu_units) / $c2_units}]
    set held [dict create tau1 $tau1 p $p r $r kf $kf ku $ku kr $kr]
    # the target's cutoff is searched on a long impulse, then cut to the fit
    set target [loop_of_ntf [target $target_peak 64] [expr {$fit_samples + 1}]]
    set fit [circuit_fit [dict replace $base td $fit_delay] $held $target $fit_samples {}]
    set start [list [dict get $fit c1] [dict get $fit c2] [dict get $fit kh]]
    lassign [refine $base $held $start $inband $limits $kf $evaluations] vector cost
    lassign $vector c1 c2 kh
    set circuit [circuit_point $base [dict remove $held kf] $c1 $c2 $kh]
    return [dict create circuit $circuit fit $start refined $vector cost $cost r $r]
}

# ------------------------------------------------------------------------------
# Components
# ------------------------------------------------------------------------------
# rppd of the kit at tt: 260 ohm/sq over w + 12 nm, plus 35 ohm um / w at
# each head. Each end carries 0.09 fF/um2 over half the body and head and
# 0.025 fF/um of their perimeter. cap_cmim: 1.5 fF/um2 and 0.04 fF/um.
proc synthesize::rppd_length {resistance width} {
    set heads [expr {2.0 * 35.0 / $width}]
    return [expr {($resistance - $heads) * ($width + 0.012) / 260.0}]
}

proc synthesize::rppd_end_capacitance {length width} {
    set area [expr {0.5 * ($length + 0.86) * $width}]
    set perimeter [expr {$length + 0.86 + $width}]
    return [expr {(0.09 * $area + 0.025 * $perimeter) * 1e-15}]
}

proc synthesize::cmim_side {capacitance} {
    # 1.5 w^2 + 0.16 w = C in fF
    set c [expr {$capacitance * 1e15}]
    return [expr {(-0.16 + sqrt(0.0256 + 6.0 * $c)) / 3.0}]
}

# Netlist values of a circuit point, per side. DAC units are unit_resistance
# each, and the shared resistor makes up the weight (7 Rshared + Runit).
# Resistors are split into segments of at most segment_max.
proc synthesize::components {circuit {unit_resistance 35e3} {width 0.5} {segment_max 50e3}} {
    dict with circuit {}
    set result [dict create]
    foreach {name value} [list r2 $r2 ra $ra ru $ru] {
        if {$value <= 0.0} continue
        set segments [expr {max(1, int(ceil($value / $segment_max)))}]
        dict set result $name [dict create resistance $value segments $segments \
            length [rppd_length [expr {$value / $segments}] $width]]
    }
    foreach {name weight} [list dac2 $ru2 dac3 $ru3] {
        set shared [expr {($weight - $unit_resistance) / 7.0}]
        if {$shared <= 0.0} { error "synthesize: $name weight [expr {$weight / 1e3}] k is below one unit" }
        set segments [expr {max(1, int(ceil($shared / $segment_max)))}]
        dict set result $name [dict create weight $weight shared $shared segments $segments \
            length [rppd_length [expr {$shared / $segments}] $width] \
            unit_length [rppd_length [expr {$unit_resistance / 6.0}] $width]]
    }
    dict set result cff [dict create capacitance $cff side [cmim_side $cff]]
    return $result
}

# Parasitic capacitance the resistors add at VG2, v and node g (one end each).
proc synthesize::resistor_parasitics {components {width 0.5}} {
    set end [dict create]
    foreach name {r2 ra ru dac2 dac3} {
        if {[dict exists $components $name]} {
            dict set end $name [rppd_end_capacitance [dict get $components $name length] $width]
        } else {
            dict set end $name 0.0
        }
    }
    dict with end {}
    return [dict create vg [expr {$r2 + $ru + $dac2}] v $ra g [expr {$ra + $dac3}]]
}
