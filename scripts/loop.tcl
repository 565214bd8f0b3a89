# ==============================================================================
# loop.tcl        Behavioural loop of rotdsm as difference equations
# ==============================================================================
package require Tcl 8.6

namespace eval loop {}

# ------------------------------------------------------------------------------
# Small matrix algebra
# ------------------------------------------------------------------------------
proc loop::matmul {a b} {
    set columns [llength [lindex $b 0]]
    set result {}
    foreach row $a {
        set out {}
        for {set j 0} {$j < $columns} {incr j} {
            set sum 0.0
            foreach x $row brow $b {
                set sum [expr {$sum + $x * [lindex $brow $j]}]
            }
            lappend out $sum
        }
        lappend result $out
    }
    return $result
}

proc loop::matscale {a factor} {
    set result {}
    foreach row $a {
        set out {}
        foreach x $row { lappend out [expr {$x * $factor}] }
        lappend result $out
    }
    return $result
}

proc loop::matadd {a b} {
    set result {}
    foreach arow $a brow $b {
        set out {}
        foreach x $arow y $brow { lappend out [expr {$x + $y}] }
        lappend result $out
    }
    return $result
}

proc loop::identity {size} {
    set result {}
    for {set i 0} {$i < $size} {incr i} {
        set row {}
        for {set j 0} {$j < $size} {incr j} { lappend row [expr {$i == $j ? 1.0 : 0.0}] }
        lappend result $row
    }
    return $result
}

# Scaling and squaring with a 14-term Taylor series.
proc loop::expm {a} {
    set norm 0.0
    foreach row $a {
        set sum 0.0
        foreach x $row { set sum [expr {$sum + abs($x)}] }
        if {$sum > $norm} { set norm $sum }
    }
    set squarings [expr {$norm > 0.5 ? int(ceil(log($norm / 0.5) / log(2.0))) : 0}]
    set scaled [matscale $a [expr {1.0 / (2.0 ** $squarings)}]]
    set size [llength $a]
    set result [identity $size]
    set term [identity $size]
    for {set k 1} {$k <= 14} {incr k} {
        set term [matscale [matmul $term $scaled] [expr {1.0 / $k}]]
        set result [matadd $result $term]
    }
    for {set k 0} {$k < $squarings} {incr k} {
        set result [matmul $result $result]
    }
    return $result
}

# ------------------------------------------------------------------------------
# Loop description
# ------------------------------------------------------------------------------
# Differential volts, time in clock periods. States x1 (opamp1 output),
# x2 (charge on C2 from R2 and DAC2), g (node g of G1), v (ota2 output).
# Inputs u (input), ya (DAC1 and DAC3 level), yb (DAC2 level, retimed).
#   x1' = (u - ya) / tau1
#   x2' = x1 / tau2 - kh * yb
#   g'  = p * (a * v - b * ya - g)            a = 1/(1+|r|), b = r/(1+|r|)
#   v'  = wc * (x2 + kf * x1 + K * g - v)     K = 1 + |r|
# r is Gb/Ga of G1 with the sign of DAC3; a negative r is DAC3 with its bits
# swapped.
# With wc large, v = x2 + kf*x1 + K*g and g integrates a*(x2 + kf*x1) - b*ya,
# which is the third integrator made by the unity positive loop through G1.
# gain_error scales K to model a local loop gain of 1 - epsilon.
proc loop::defaults {} {
    return [dict create tau1 1.0 tau2 1.0 kf 0.5 kh 0.5 r 0.5 p 3.5 wc 20.0 \
                td 0.1 td2 0.05 rc 1.0 gain_error 0.0 fs 64e6 \
                full_scale 0.5 quantizer_range 0.25 levels 8]
}

# Continuous matrices at an RC scale. Every loop time constant is an RC
# product, so the scale stretches tau1, tau2, 1/p and 1/kh alike.
proc loop::matrices {design} {
    dict with design {
        set t1 [expr {$tau1 * $rc}]
        set t2 [expr {$tau2 * $rc}]
        set pp [expr {$p / $rc}]
        set hh [expr {$kh / $rc}]
        set a  [expr {1.0 / (1.0 + abs($r))}]
        set b  [expr {$r / (1.0 + abs($r))}]
        set gain [expr {(1.0 + abs($r)) * (1.0 - $gain_error)}]
    }
    set A [list \
        [list 0.0 0.0 0.0 0.0] \
        [list [expr {1.0 / $t2}] 0.0 0.0 0.0] \
        [list 0.0 0.0 [expr {-$pp}] [expr {$pp * $a}]] \
        [list [expr {$wc * $kf}] $wc [expr {$wc * $gain}] [expr {-$wc}]]]
    set B [list \
        [list [expr {1.0 / $t1}] [expr {-1.0 / $t1}] 0.0] \
        [list 0.0 0.0 [expr {-$hh}]] \
        [list 0.0 [expr {-$pp * $b}] 0.0] \
        [list 0.0 0.0 0.0]]
    return [list $A $B]
}

# Exact hold-equivalent of one interval: x(T) = Phi x(0) + Gamma w.
proc loop::discretize {A B length} {
    set augmented {}
    foreach arow $A brow $B {
        lappend augmented [concat $arow $brow]
    }
    for {set i 0} {$i < 3} {incr i} {
        lappend augmented [lrepeat 7 0.0]
    }
    set exponential [expm [matscale $augmented $length]]
    set phi {}
    set gamma {}
    for {set i 0} {$i < 4} {incr i} {
        set row [lindex $exponential $i]
        lappend phi [lrange $row 0 3]
        lappend gamma [lrange $row 4 6]
    }
    return [list $phi $gamma]
}

# The three intervals of a period: DAC1 and DAC3 switch at td, DAC2 at
# half a period plus td2.
proc loop::intervals {design} {
    lassign [matrices $design] A B
    set td  [dict get $design td]
    set mid [expr {0.5 + [dict get $design td2]}]
    if {$td <= 0.0 || $td >= $mid || $mid >= 1.0} {
        error "loop: delays td=$td and DAC2 edge $mid out of order"
    }
    return [list [discretize $A $B $td] \
                 [discretize $A $B [expr {$mid - $td}]] \
                 [discretize $A $B [expr {1.0 - $mid}]]]
}

proc loop::advance {state step w} {
    lassign $step phi gamma
    set next {}
    foreach prow $phi grow $gamma {
        set sum 0.0
        foreach p $prow x $state { set sum [expr {$sum + $p * $x}] }
        foreach g $grow input $w { set sum [expr {$sum + $g * $input}] }
        lappend next $sum
    }
    return $next
}

# ------------------------------------------------------------------------------
# Quantizer and DAC levels
# ------------------------------------------------------------------------------
proc loop::quantize {v design} {
    set levels [dict get $design levels]
    set step [expr {2.0 * [dict get $design quantizer_range] / ($levels - 1)}]
    set ones 0
    for {set k 0} {$k < $levels - 1} {incr k} {
        set threshold [expr {($k - ($levels - 2) / 2.0) * $step}]
        if {$v > $threshold} { incr ones }
    }
    return $ones
}

proc loop::dac_level {ones design} {
    set levels [dict get $design levels]
    return [expr {(2.0 * $ones - ($levels - 1)) / ($levels - 1) * [dict get $design full_scale]}]
}

# ------------------------------------------------------------------------------
# Time-domain run
# ------------------------------------------------------------------------------
# Runs the loop from rest for settle + count clocks. The tone starts at zero
# phase at rest, as in the transistor testbench, and is held over each period
# (a hold on the input only filters the signal).
# Returns a dict: codes (levels of DAC1 in volts), peak x1, peak v, diverged.
proc loop::run {design count amplitude bin record {settle 64} {dc 0.0}} {
    set steps [intervals $design]
    set state {0.0 0.0 0.0 0.0}
    set previous [expr {[dict get $design levels] / 2}]
    set previous_level [dac_level $previous $design]
    set pi [expr {acos(-1.0)}]
    set codes {}
    set peak_x1 0.0
    set peak_v 0.0
    set diverged 0
    set quantizer_range [dict get $design quantizer_range]
    for {set n [expr {-$settle}]} {$n < $count} {incr n} {
        set ones [quantize [lindex $state 3] $design]
        set level [dac_level $ones $design]
        set u [expr {$dc + $amplitude * sin(2.0 * $pi * $bin * ($n + $settle + 0.5) / $record)}]
        set state [advance $state [lindex $steps 0] [list $u $previous_level $previous_level]]
        set state [advance $state [lindex $steps 1] [list $u $level $previous_level]]
        set state [advance $state [lindex $steps 2] [list $u $level $level]]
        set previous_level $level
        if {$n >= 0} {
            lappend codes $level
            set x1 [expr {abs([lindex $state 0])}]
            set v [expr {abs([lindex $state 3])}]
            if {$x1 > $peak_x1} { set peak_x1 $x1 }
            if {$v > $peak_v} { set peak_v $v }
        }
        if {abs([lindex $state 3]) > 4.0 * $quantizer_range || abs([lindex $state 0]) > 10.0} {
            set diverged 1
            break
        }
    }
    return [dict create codes $codes peak_x1 $peak_x1 peak_v $peak_v diverged $diverged]
}

# ------------------------------------------------------------------------------
# Pulse response and NTF
# ------------------------------------------------------------------------------
# Quantizer-referred loop filter: v sampled after one DAC pulse of one
# quantizer step of full scale, in units of the quantizer range.
proc loop::pulse_response {design count} {
    set steps [intervals $design]
    set state {0.0 0.0 0.0 0.0}
    set fs_level [dict get $design full_scale]
    set range [dict get $design quantizer_range]
    set response {0.0}
    set previous 0.0
    for {set n 0} {$n < $count} {incr n} {
        set ya [expr {$n == 0 ? $fs_level : 0.0}]
        set state [advance $state [lindex $steps 0] [list 0.0 $previous $previous]]
        set state [advance $state [lindex $steps 1] [list 0.0 $ya $previous]]
        set state [advance $state [lindex $steps 2] [list 0.0 $ya $ya]]
        set previous $ya
        lappend response [expr {-[lindex $state 3] / $range}]
    }
    return $response
}

# NTF impulse response from the loop filter: ntf + l * ntf = delta.
proc loop::ntf_impulse {loop_response count} {
    set ntf {1.0}
    for {set n 1} {$n < $count} {incr n} {
        set sum 0.0
        for {set k 1} {$k <= $n && $k < [llength $loop_response]} {incr k} {
            set sum [expr {$sum + [lindex $loop_response $k] * [lindex $ntf [expr {$n - $k}]]}]
        }
        lappend ntf [expr {-$sum}]
    }
    return $ntf
}

# Peak gain and in-band power (relative to white quantization noise) of an
# NTF impulse response, on a grid of points.
proc loop::ntf_figures {ntf band_fraction {points 512}} {
    set pi [expr {acos(-1.0)}]
    set peak 0.0
    set inband 0.0
    set inband_points 0
    for {set i 0} {$i <= $points} {incr i} {
        set w [expr {$pi * $i / $points}]
        set re 0.0
        set im 0.0
        set n 0
        foreach h $ntf {
            set re [expr {$re + $h * cos($w * $n)}]
            set im [expr {$im - $h * sin($w * $n)}]
            incr n
        }
        set power [expr {$re * $re + $im * $im}]
        if {sqrt($power) > $peak} { set peak [expr {sqrt($power)}] }
        if {$w <= $pi * $band_fraction} {
            set inband [expr {$inband + $power}]
            incr inband_points
        }
    }
    set tail 0.0
    foreach h [lrange $ntf end-15 end] { set tail [expr {$tail + abs($h)}] }
    return [dict create peak $peak \
                inband [expr {$inband / $points}] \
                settled [expr {$tail < 1e-3 * 16}]]
}
