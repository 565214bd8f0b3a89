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

# ==============================================================================
# Circuit model
# ==============================================================================
# The same loop written node by node in physical units, one side of the
# differential circuit with differential volts. opamp1 is a one-pole voltage
# amplifier, ota2 a transconductor with output conductance, capacitances and
# an optional non-dominant pole, and every DAC is a Thevenin source (level
# and unit-weight conductance) switching at its own delay. The input is an
# exact sinusoid (two oscillator states), so a capacitor fed from it sees a
# continuous signal.
#
# Node equations (C' = d/dt, G = 1/R):
#   x1  : x1' = w1*vg1 - w1/a1*x1                                  opamp1
#   vg1 : (C1+Cp1) vg1' + C1 x1' = (u - vg1)/Rin + G1 (-y1 - vg1)
#   vg  : (C2+Cff+Cg+Cu+Cvg) vg' + C2 v' - Cff x1' - Cg g' - su Cu u'
#         = (x1 - vg)/R2 + G2 (-s2 y2 - vg) + Gu (su u - vg)
#   v   : (C2+Cout+Cq+Cv) v' + C2 vg' = gm vx - (go + Ga) v + Ga g
#   g   : (Cg+Cpg) g' - Cg vg' = Ga (v - g) + G3 (-s3 y3 - g)
#   vx  : vx' = wnd (vg - vx), vy' = wnd2 (vx - vy); gm acts on the last
# C2 and Cg return to the other side, so they enter with -v and -vg. The
# signs s2, s3 and su (cu_sign, ru_sign) are -1 where the p side takes the
# other side's bit or pin.

proc loop::circuit_defaults {} {
    return [dict create \
        fs 64e6 full_scale 0.5 quantizer_range 0.25 levels 8 \
        rin 10.05e3 ru1 70e3 c1 9.375e-12 cp1 40e-15 a1 316.0 gbw1 157e6 \
        r2 86.4e3 cff 2.06e-12 c2 0.65e-12 cvg 10e-15 \
        ru2 427.3e3 dac2_sign -1 \
        ra 6.72e3 cg 0.70e-12 cpg 15e-15 ru3 611.9e3 dac3_sign 1 \
        cu 0.0 cu_sign 1 ru 0.0 ru_sign 1 \
        gm 2.70e-3 go 6.06e-6 cin 241e-15 cout 60.6e-15 fnd 1043e6 fnd2 1639e6 \
        cq 188e-15 cv 10e-15 \
        td 0.06 td3 0.022 td2 0.09 rc 1.0 \
        weights {1 1 1 1 1 1 1}]
}

# Every parameter must be present and finite; resistors and the loop
# capacitors must be positive. cu and ru may be 0, which leaves the input
# feedforward out, and fnd or fnd2 0 leaves out a pole of gm.
proc loop::check_circuit {circuit} {
    foreach name [dict keys [circuit_defaults]] {
        if {![dict exists $circuit $name]} {
            error "loop: parameter $name is missing"
        }
    }
    dict for {name value} $circuit {
        if {$name eq "weights"} {
            if {[llength $value] != 7} {
                error "loop: 7 DAC1 unit weights expected, got [llength $value]"
            }
            foreach weight $value {
                if {![string is double -strict $weight] || $weight != $weight || abs($weight) > 1e30} {
                    error "loop: DAC1 unit weight '$weight' is not a finite number"
                }
            }
            continue
        }
        if {![string is double -strict $value] || $value != $value || abs($value) > 1e300} {
            error "loop: parameter $name = '$value' is not a finite number"
        }
    }
    foreach name {rin ru1 c1 a1 gbw1 r2 c2 ru2 ra cg ru3 gm fs rc} {
        if {[dict get $circuit $name] <= 0.0} {
            error "loop: parameter $name must be positive"
        }
    }
    foreach name {dac2_sign dac3_sign cu_sign ru_sign} {
        if {abs([dict get $circuit $name]) != 1} {
            error "loop: parameter $name must be 1 or -1"
        }
    }
    foreach name {cp1 cff cvg cpg cu ru go cin cout fnd fnd2 cq cv} {
        if {[dict get $circuit $name] < 0.0} {
            error "loop: parameter $name must not be negative"
        }
    }
    dict with circuit {
        if {$td <= 0.0 || $td + $td3 <= 0.0 || $td + $td3 >= 1.0 || $td >= 1.0
                || 0.5 + $td2 <= 0.0 || 0.5 + $td2 >= 1.0} {
            error "loop: DAC delays td=$td td3=$td3 td2=$td2 leave the clock period"
        }
    }
}

# Gauss-Jordan inverse with partial pivoting.
proc loop::inverse {a} {
    set size [llength $a]
    set work {}
    set i 0
    foreach row $a {
        set unit [lrepeat $size 0.0]
        lset unit $i 1.0
        lappend work [concat $row $unit]
        incr i
    }
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set r [expr {$column + 1}]} {$r < $size} {incr r} {
            if {abs([lindex $work $r $column]) > abs([lindex $work $pivot $column])} { set pivot $r }
        }
        set value [lindex $work $pivot $column]
        if {abs($value) < 1e-300} { error "loop: singular node matrix" }
        set swap [lindex $work $pivot]
        lset work $pivot [lindex $work $column]
        set swap [lmap x $swap {expr {$x / $value}}]
        lset work $column $swap
        for {set r 0} {$r < $size} {incr r} {
            if {$r == $column} continue
            set factor [lindex $work $r $column]
            if {$factor == 0.0} continue
            lset work $r [lmap x [lindex $work $r] p $swap {expr {$x - $factor * $p}}]
        }
    }
    return [lmap row $work {lrange $row $size end}]
}

# Node equations E x' = F x + H w in physical units (seconds), with the
# states x1 vg1 vg v g [vx] and the inputs u du y1 y3 y2 (du = u').
proc loop::circuit_system {circuit} {
    check_circuit $circuit
    set names {x1 vg1 vg v g}
    set poles {}
    foreach name {fnd fnd2} {
        if {[dict get $circuit $name] > 0.0} { lappend poles [dict get $circuit $name] }
    }
    if {[llength $poles] > 0} { lappend names vx }
    if {[llength $poles] > 1} { lappend names vy }
    set size [llength $names]
    set index [dict create]
    set i 0
    foreach name $names { dict set index $name $i; incr i }
    set input [dict create u 0 du 1 y1 2 y3 3 y2 4]
    set E [lrepeat $size [lrepeat $size 0.0]]
    set F [lrepeat $size [lrepeat $size 0.0]]
    set H [lrepeat $size [lrepeat 5 0.0]]

    # Resistors and capacitors follow the RC scale half each, so every
    # RC product moves by rc while gm/C and gm*R move by its square root.
    set scale [expr {sqrt([dict get $circuit rc])}]
    dict with circuit {}
    set pi [expr {acos(-1.0)}]
    foreach name {rin ru1 r2 ru2 ra ru3 ru} { set $name [expr {[set $name] * $scale}] }
    foreach name {c1 cp1 cff c2 cvg cg cpg cu cv} { set $name [expr {[set $name] * $scale}] }
    set w1 [expr {2.0 * $pi * $gbw1}]
    set g1 [expr {[tcl::mathop::+ {*}$weights] / $ru1}]
    set g2 [expr {7.0 / $ru2}]
    set g3 [expr {7.0 / $ru3}]
    set ga [expr {1.0 / $ra}]
    set gu [expr {$ru > 0.0 ? 1.0 / $ru : 0.0}]
    set transconductor [lindex {vg vx vy} [llength $poles]]

    set entries {
        E x1  x1  1.0
        F x1  vg1 {$w1}
        F x1  x1  {-$w1 / $a1}
        E vg1 vg1 {$c1 + $cp1}
        E vg1 x1  {$c1}
        F vg1 vg1 {-1.0 / $rin - $g1}
        H vg1 u   {1.0 / $rin}
        H vg1 y1  {-7.0 / $ru1}
        E vg  vg  {$c2 + $cff + $cg + $cu + $cvg + $cin}
        E vg  v   {$c2}
        E vg  x1  {-$cff}
        E vg  g   {-$cg}
        F vg  x1  {1.0 / $r2}
        F vg  vg  {-1.0 / $r2 - $g2 - $gu}
        H vg  u   {$ru_sign * $gu}
        H vg  du  {$cu_sign * $cu}
        H vg  y2  {-$dac2_sign * $g2}
        E v   v   {$c2 + $cout + $cq + $cv}
        E v   vg  {$c2}
        F v   $transconductor {$gm}
        F v   v   {-$go - $ga}
        F v   g   {$ga}
        E g   g   {$cg + $cpg}
        E g   vg  {-$cg}
        F g   v   {$ga}
        F g   g   {-$ga - $g3}
        H g   y3  {-$dac3_sign * $g3}
    }
    set previous vg
    foreach pole $poles state [lrange {vx vy} 0 [llength $poles]-1] {
        set w [expr {2.0 * $pi * $pole}]
        lappend entries E $state $state 1.0 F $state $previous $w F $state $state -$w
        set previous $state
    }
    foreach {matrix row column value} $entries {
        set value [expr $value]
        set r [dict get $index $row]
        if {$matrix eq "H"} {
            set c [dict get $input $column]
        } else {
            set c [dict get $index [subst $column]]
        }
        lset $matrix $r $c [expr {[lindex [set $matrix] $r $c] + $value}]
    }
    return [dict create names $names E $E F $F H $H]
}

# Continuous matrices in clock periods, with the tone as two oscillator
# states s and c (u = dc + s, u' = 2 pi f c). Inputs: dc y1 y3 y2.
proc loop::circuit_matrices {circuit {tone 0.0}} {
    set system [circuit_system $circuit]
    dict with system {}
    set size [llength $names]
    set ts [expr {1.0 / [dict get $circuit fs]}]
    set omega [expr {2.0 * acos(-1.0) * $tone}]
    set inverse [inverse $E]
    set A0 [matscale [matmul $inverse $F] $ts]
    set B0 [matscale [matmul $inverse $H] $ts]

    # u drives through the columns of u and du; the oscillator closes on itself
    set A {}
    set B {}
    foreach arow $A0 brow $B0 {
        lassign $brow bu bdu b1 b3 b2
        lappend A [concat $arow [list $bu [expr {$bdu * $omega}]]]
        lappend B [list $bu $b1 $b3 $b2]
    }
    lappend A [concat [lrepeat $size 0.0] [list 0.0 [expr {$omega * $ts}]]]
    lappend A [concat [lrepeat $size 0.0] [list [expr {-$omega * $ts}] 0.0]]
    lappend B {0.0 0.0 0.0 0.0} {0.0 0.0 0.0 0.0}
    return [list $A $B [concat $names {s c}]]
}

# Transfer from the input u to a node at one frequency (Hz), from the node
# equations: (j w E - F) X = (H_u + j w H_du) U.
proc loop::circuit_response {circuit frequency {node v}} {
    set system [circuit_system $circuit]
    dict with system {}
    set size [llength $names]
    set omega [expr {2.0 * acos(-1.0) * $frequency}]
    set rows {}
    for {set i 0} {$i < $size} {incr i} {
        set row {}
        for {set j 0} {$j < $size} {incr j} {
            lappend row [list [expr {-[lindex $F $i $j]}] [expr {$omega * [lindex $E $i $j]}]]
        }
        lappend row [list [lindex $H $i 0] [expr {$omega * [lindex $H $i 1]}]]
        lappend rows $row
    }
    set solution [complex_solve $rows]
    return [lindex $solution [lsearch -exact $names $node]]
}

# Gaussian elimination on an augmented complex matrix of {re im} pairs.
proc loop::complex_solve {rows} {
    set size [llength $rows]
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        set best -1.0
        for {set r $column} {$r < $size} {incr r} {
            lassign [lindex $rows $r $column] re im
            if {hypot($re, $im) > $best} { set best [expr {hypot($re, $im)}]; set pivot $r }
        }
        if {$best < 1e-300} { error "loop: singular node matrix" }
        set swap [lindex $rows $pivot]
        lset rows $pivot [lindex $rows $column]
        lset rows $column $swap
        lassign [lindex $swap $column] pre pim
        set norm [expr {$pre * $pre + $pim * $pim}]
        for {set r [expr {$column + 1}]} {$r < $size} {incr r} {
            lassign [lindex $rows $r $column] are aim
            # factor = a / pivot
            set fre [expr {($are * $pre + $aim * $pim) / $norm}]
            set fim [expr {($aim * $pre - $are * $pim) / $norm}]
            set row [lindex $rows $r]
            for {set j $column} {$j <= $size} {incr j} {
                lassign [lindex $swap $j] sre sim
                lassign [lindex $row $j] xre xim
                lset row $j [list [expr {$xre - ($fre * $sre - $fim * $sim)}] \
                                  [expr {$xim - ($fre * $sim + $fim * $sre)}]]
            }
            lset rows $r $row
        }
    }
    set solution [lrepeat $size {0.0 0.0}]
    for {set i [expr {$size - 1}]} {$i >= 0} {incr i -1} {
        lassign [lindex $rows $i $size] bre bim
        for {set j [expr {$i + 1}]} {$j < $size} {incr j} {
            lassign [lindex $rows $i $j] are aim
            lassign [lindex $solution $j] xre xim
            set bre [expr {$bre - ($are * $xre - $aim * $xim)}]
            set bim [expr {$bim - ($are * $xim + $aim * $xre)}]
        }
        lassign [lindex $rows $i $i] pre pim
        set norm [expr {$pre * $pre + $pim * $pim}]
        lset solution $i [list [expr {($bre * $pre + $bim * $pim) / $norm}] \
                               [expr {($bim * $pre - $bre * $pim) / $norm}]]
    }
    return $solution
}

# ------------------------------------------------------------------------------
# One clock period of the circuit model
# ------------------------------------------------------------------------------
# DAC1 switches at td, DAC3 at td + td3 and DAC2 at 0.5 + td2 (the falling
# edge plus its own delay). The period's inputs are
#   dc, y1 before, y1 after, y3 before, y3 after, y2 before, y2 after
# and x(1) = Phi x(0) + Gamma p over the whole period.
proc loop::circuit_period {circuit {tone 0.0}} {
    lassign [circuit_matrices $circuit $tone] A B names
    set size [llength $names]
    dict with circuit {}
    set edges [dict create y1 $td y3 [expr {$td + $td3}] y2 [expr {0.5 + $td2}]]
    set times [lsort -real -unique [list 0.0 {*}[dict values $edges] 1.0]]
    set phi [identity $size]
    set gamma [lrepeat $size [lrepeat 7 0.0]]
    foreach start [lrange $times 0 end-1] stop [lrange $times 1 end] {
        if {$stop - $start < 1e-12} continue
        lassign [expm_step $A $B [expr {$stop - $start}]] step_phi step_gamma
        # selection of the period inputs for this interval
        set select {}
        lappend select [list 1.0 0.0 0.0 0.0 0.0 0.0 0.0]
        set column 1
        foreach dac {y1 y3 y2} {
            set after [expr {$start >= [dict get $edges $dac] - 1e-12}]
            set row [lrepeat 7 0.0]
            lset row [expr {$after ? $column + 1 : $column}] 1.0
            lappend select $row
            incr column 2
        }
        set phi [matmul $step_phi $phi]
        set gamma [matadd [matmul $step_phi $gamma] [matmul $step_gamma $select]]
    }
    return [list $phi $gamma $names]
}

# Exact hold-equivalent of one interval for any number of states and inputs.
proc loop::expm_step {A B length} {
    set size [llength $A]
    set inputs [llength [lindex $B 0]]
    set augmented {}
    foreach arow $A brow $B {
        lappend augmented [concat $arow $brow]
    }
    for {set i 0} {$i < $inputs} {incr i} {
        lappend augmented [lrepeat [expr {$size + $inputs}] 0.0]
    }
    set exponential [expm [matscale $augmented $length]]
    set phi {}
    set gamma {}
    for {set i 0} {$i < $size} {incr i} {
        set row [lindex $exponential $i]
        lappend phi [lrange $row 0 [expr {$size - 1}]]
        lappend gamma [lrange $row $size end]
    }
    return [list $phi $gamma]
}

# The period map as a compiled lambda of the states and the 7 inputs, which
# keeps a run of 8192 clocks near a second.
proc loop::step_lambda {phi gamma} {
    set size [llength $phi]
    set arguments {}
    for {set i 0} {$i < $size} {incr i} { lappend arguments x$i }
    foreach name {dc a0 a1 c0 c1 b0 b1} { lappend arguments $name }
    set rows {}
    foreach prow $phi grow $gamma {
        set terms {}
        set i 0
        foreach value $prow {
            if {$value != 0.0} { lappend terms "[format %.17g $value]*\$x$i" }
            incr i
        }
        foreach value $grow name {dc a0 a1 c0 c1 b0 b1} {
            if {$value != 0.0} { lappend terms "[format %.17g $value]*\$$name" }
        }
        if {$terms eq ""} { set terms 0.0 }
        lappend rows "\[expr {[join $terms +]}\]"
    }
    return [list $arguments "list [join $rows { }]"]
}

# ------------------------------------------------------------------------------
# Time-domain run of the circuit model
# ------------------------------------------------------------------------------
# Options: clocks (recorded), settle, amplitude (V, differential), frequency
# (Hz), dc (V) and phase, the tone's phase at the first decision. The loop
# starts from rest. The default phase is that of the transistor tone bench,
# whose tone starts at zero half a period before the first rising clock edge.
# Returns a dict: codes (output levels in volts), peak_v, peak_x1, overload
# (share of recorded clocks with |v| beyond the quantizer range), diverged,
# and v (sampled quantizer inputs of the record).
proc loop::circuit_run {circuit options} {
    set pi [expr {acos(-1.0)}]
    set options [dict merge [dict create clocks 1024 settle 32 amplitude 0.0 frequency 0.0 dc 0.0] $options]
    if {![dict exists $options phase]} {
        dict set options phase [expr {$pi * [dict get $options frequency] / [dict get $circuit fs]}]
    }
    dict with options {}
    lassign [circuit_period $circuit $frequency] phi gamma names
    set lambda [step_lambda $phi $gamma]
    set iv [lsearch -exact $names v]
    set ix [lsearch -exact $names x1]
    set is [lsearch -exact $names s]
    set ic [lsearch -exact $names c]

    set state [lrepeat [llength $names] 0.0]
    lset state $is [expr {$amplitude * sin($phase)}]
    lset state $ic [expr {$amplitude * cos($phase)}]

    set range [dict get $circuit quantizer_range]
    set levels [dict get $circuit levels]
    set step [expr {2.0 * $range / ($levels - 1)}]
    set thresholds {}
    for {set k 0} {$k < $levels - 1} {incr k} {
        lappend thresholds [expr {($k - ($levels - 2) / 2.0) * $step}]
    }
    set full_scale [dict get $circuit full_scale]
    set weights [dict get $circuit weights]
    set unit [expr {$full_scale / ($levels - 1)}]

    set previous [expr {$levels / 2}]
    set y1_previous [expr {$unit * ([tcl::mathop::+ 0 {*}[lrange $weights 0 $previous-1]] - [tcl::mathop::+ 0 {*}[lrange $weights $previous end]])}]
    set y_previous [expr {$unit * (2 * $previous - ($levels - 1))}]
    set codes {}
    set samples {}
    set peak_v 0.0
    set peak_x1 0.0
    set beyond 0
    set diverged 0
    for {set n [expr {-$settle}]} {$n < $clocks} {incr n} {
        set v [lindex $state $iv]
        set ones 0
        foreach threshold $thresholds {
            if {$v > $threshold} { incr ones }
        }
        set y [expr {$unit * (2 * $ones - ($levels - 1))}]
        set y1 [expr {$unit * ([tcl::mathop::+ 0 {*}[lrange $weights 0 $ones-1]] - [tcl::mathop::+ 0 {*}[lrange $weights $ones end]])}]
        set state [::apply $lambda {*}$state $dc $y1_previous $y1 $y_previous $y $y_previous $y]
        set y1_previous $y1
        set y_previous $y
        if {$n >= 0} {
            lappend codes $y
            lappend samples $v
            set x1 [expr {abs([lindex $state $ix])}]
            if {abs($v) > $peak_v} { set peak_v [expr {abs($v)}] }
            if {$x1 > $peak_x1} { set peak_x1 $x1 }
            if {abs($v) > $range} { incr beyond }
        }
        if {abs($v) > 4.0 * $range || abs([lindex $state $ix]) > 10.0 || $v != $v} {
            set diverged 1
            break
        }
    }
    return [dict create codes $codes v $samples peak_v $peak_v peak_x1 $peak_x1 \
        overload [expr {$clocks > 0 ? double($beyond) / $clocks : 0.0}] diverged $diverged]
}

# Quantizer-referred loop filter of the circuit model: v sampled after one
# pulse of full scale on every DAC at its own timing, in quantizer ranges.
proc loop::circuit_pulse_response {circuit count} {
    lassign [circuit_period $circuit 0.0] phi gamma names
    set lambda [step_lambda $phi $gamma]
    set iv [lsearch -exact $names v]
    set state [lrepeat [llength $names] 0.0]
    set level [dict get $circuit full_scale]
    set range [dict get $circuit quantizer_range]
    set response {0.0}
    set previous 0.0
    for {set n 0} {$n < $count} {incr n} {
        set y [expr {$n == 0 ? $level : 0.0}]
        set state [::apply $lambda {*}$state 0.0 $previous $y $previous $y $previous $y]
        set previous $y
        lappend response [expr {-[lindex $state $iv] / $range}]
    }
    return $response
}

# ------------------------------------------------------------------------------
# Coefficients and components
# ------------------------------------------------------------------------------
# Normalised coefficients of a circuit (ideal amplifiers), in the terms of
# the difference-equation model above.
proc loop::coefficients {circuit} {
    check_circuit $circuit
    dict with circuit {}
    set ga [expr {1.0 / $ra}]
    set gb [expr {7.0 / $ru3}]
    set r [expr {$dac3_sign * $gb / $ga}]
    return [dict create \
        tau1 [expr {$ru1 / 7.0 * $c1 * $fs}] \
        tau2 [expr {$r2 * $c2 * $fs}] \
        kf [expr {$cff / $c2}] \
        kh [expr {$dac2_sign * 7.0 / ($ru2 * $c2 * $fs)}] \
        r $r \
        p [expr {($ga + $gb) / (($cg + $cpg) * $fs)}] \
        gain_error [expr {1.0 - $cg / $c2 * $ga / ($ga + $gb)}] \
        ku [expr {$cu_sign * $cu / $c2}] \
        kr [expr {$ru > 0.0 ? $ru_sign / ($ru * $c2 * $fs) : 0.0}]]
}

# Components from normalised coefficients. C2, Rin, Ru1, the node parasitics
# and the amplifiers come from base, and C1 follows tau1 on DAC1's units; the
# local loop gain is set to exactly one (Cg = (1 + r) C2) and Ra places the
# node g pole at p with Cpg included.
# ku = Cu/C2 and kr = 1/(Ru C2 fs) set the input feedforward; a negative
# one is fed from the other input pin.
proc loop::circuit_from_coefficients {coefficients base} {
    set coefficients [dict merge [dict create ku 0.0 kr 0.0] $coefficients]
    dict with coefficients {}
    set fs  [dict get $base fs]
    set c2  [dict get $base c2]
    set ru1 [dict get $base ru1]
    set cpg [dict get $base cpg]
    set cg  [expr {(1.0 + abs($r)) * $c2}]
    set gsum [expr {$p * $fs * ($cg + $cpg)}]
    set ga  [expr {$gsum / (1.0 + abs($r))}]
    set gb  [expr {$gsum - $ga}]
    return [dict merge $base [dict create \
        c1  [expr {7.0 * $tau1 / ($ru1 * $fs)}] \
        r2  [expr {$tau2 / ($c2 * $fs)}] \
        cff [expr {$kf * $c2}] \
        ru2 [expr {7.0 / (abs($kh) * $c2 * $fs)}] \
        dac2_sign [expr {$kh < 0.0 ? -1 : 1}] \
        cg  $cg \
        ra  [expr {1.0 / $ga}] \
        ru3 [expr {$gb > 0.0 ? 7.0 / $gb : 1e30}] \
        dac3_sign [expr {$r < 0.0 ? -1 : 1}] \
        cu  [expr {abs($ku) * $c2}] \
        cu_sign [expr {$ku < 0.0 ? -1 : 1}] \
        ru  [expr {$kr != 0.0 ? 1.0 / (abs($kr) * $c2 * $fs) : 0.0}] \
        ru_sign [expr {$kr < 0.0 ? -1 : 1}]]]
}

# The ideal-amplifier limit of a circuit: ota2 and opamp1 a thousand times
# faster than any loop time constant, with no parasitic capacitance.
proc loop::ideal_amplifiers {circuit} {
    return [dict merge $circuit [dict create gm 1e3 go 0.0 cin 0.0 cout 0.0 fnd 0.0 \
        cq 0.0 cv 0.0 cvg 0.0 cp1 0.0 a1 1e9 gbw1 1e13]]
}

# Loaded open-loop gain of ota2 as ota2_params measures it: virtual grounds
# and x1 held, v loaded by C2, G1 with DAC3, the quantizer and the wire.
# Returns a dict: gain_db (DC) and ugf_hz.
proc loop::ota2_open_loop {circuit} {
    check_circuit $circuit
    dict with circuit {}
    set pi [expr {acos(-1.0)}]
    set g3 [expr {7.0 / $ru3}]
    set load [expr {$c2 + $cout + $cq + $cv}]
    set gain_at [list ::apply {{gm go load ra g3 cgt fnd fnd2 f} {
        set w [expr {2.0 * acos(-1.0) * $f}]
        # branch through Ra into node g: 1/(ra + 1/(g3 + j w cgt))
        set yre $g3
        set yim [expr {$w * $cgt}]
        set norm [expr {$yre * $yre + $yim * $yim}]
        set zre [expr {$ra + $yre / $norm}]
        set zim [expr {-$yim / $norm}]
        set norm [expr {$zre * $zre + $zim * $zim}]
        set bre [expr {$zre / $norm}]
        set bim [expr {-$zim / $norm}]
        set total [expr {hypot($go + $bre, $w * $load + $bim)}]
        set lag 1.0
        foreach pole [list $fnd $fnd2] {
            if {$pole > 0.0} { set lag [expr {$lag * hypot(1.0, $f / $pole)}] }
        }
        return [expr {$gm / $total / $lag}]
    }} $gm $go $load $ra $g3 [expr {$cg + $cpg}] $fnd $fnd2]
    set low 1e5
    set high 1e11
    if {[{*}$gain_at $low] < 1.0} { error "loop: ota2 has no gain above 100 kHz" }
    for {set i 0} {$i < 80} {incr i} {
        set middle [expr {sqrt($low * $high)}]
        if {[{*}$gain_at $middle] > 1.0} { set low $middle } else { set high $middle }
    }
    return [dict create gain_db [expr {20.0 * log10([{*}$gain_at 1.0])}] ugf_hz $low]
}

# ota2 and quantizer parameters from the figures of ota2_params. The lag and
# droop of gm at 400 MHz give two real poles (x1 + x2 = a, x1 x2 = b with
# x = f/fp), which match the deck's phase within a degree from 100 to
# 800 MHz at tt; a single pole would overstate the droop.
proc loop::ota2_from_figures {circuit figures} {
    foreach name {gm_ms go_us cin_ff cout_ff gm_lag_deg gm_droop quantizer_cin_ff} {
        if {![dict exists $figures $name]} {
            error "loop: ota2 figure $name is missing"
        }
        set value [dict get $figures $name]
        if {![string is double -strict $value] || $value != $value || abs($value) > 1e30} {
            error "loop: ota2 figure $name = '$value' is not a finite number"
        }
    }
    lassign [gm_poles [dict get $figures gm_lag_deg] [dict get $figures gm_droop] 400e6] fnd fnd2
    return [dict merge $circuit [dict create \
        gm   [expr {1e-3 * [dict get $figures gm_ms]}] \
        go   [expr {1e-6 * [dict get $figures go_us]}] \
        cin  [expr {1e-15 * [dict get $figures cin_ff]}] \
        cout [expr {1e-15 * [dict get $figures cout_ff]}] \
        fnd  $fnd fnd2 $fnd2 \
        cq   [expr {1e-15 * [dict get $figures quantizer_cin_ff]}]]]
}

proc loop::gm_poles {lag droop frequency} {
    if {$lag <= 0.0 || $lag >= 170.0 || $droop <= 0.0 || $droop > 1.0} {
        error "loop: gm lag $lag deg and droop $droop are not those of a low-pass"
    }
    set t [expr {tan($lag * acos(-1.0) / 180.0)}]
    set m [expr {1.0 / ($droop * $droop) - 1.0}]
    # a = t (1 - b) and a^2 - 2b + b^2 = m
    set qa [expr {$t * $t + 1.0}]
    set qb [expr {-2.0 * $t * $t - 2.0}]
    set qc [expr {$t * $t - $m}]
    set disc [expr {$qb * $qb - 4.0 * $qa * $qc}]
    set b [expr {(-$qb - sqrt(max($disc, 0.0))) / (2.0 * $qa)}]
    set a [expr {$t * (1.0 - $b)}]
    set disc [expr {$a * $a - 4.0 * $b}]
    if {$b <= 0.0} {
        # one pole holds the lag
        return [list [expr {$frequency / $t}] 0.0]
    }
    if {$disc < 0.0} {
        # droop too small for two real poles: a double pole with the same lag
        set x [expr {$a / 2.0}]
        return [list [expr {$frequency / $x}] [expr {$frequency / $x}]]
    }
    set x1 [expr {($a + sqrt($disc)) / 2.0}]
    set x2 [expr {($a - sqrt($disc)) / 2.0}]
    return [list [expr {$frequency / $x1}] [expr {$frequency / $x2}]]
}
