# ==============================================================================
# model.test        Known answers of the circuit loop model
# ==============================================================================
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root scripts synthesize.tcl]
source [file join $root scripts spectrum.tcl]
source [file join $root scripts ota2_params.tcl]

proc model_relative_error {a b} {
    set worst 0.0
    foreach x $a y $b {
        set error [expr {abs($x - $y) / max(abs($y), 1e-3)}]
        if {$error > $worst} { set worst $error }
    }
    return $worst
}

# ------------------------------------------------------------------------------
# Ideal limit
# ------------------------------------------------------------------------------
# With ideal amplifiers and DAC3 switching with DAC1, the circuit model is
# the difference-equation model of the same coefficients.
test model-1 "model: ideal amplifiers reproduce the coefficient model" {
    set circuit [dict merge [loop::circuit_defaults] [dict create td 0.1 td3 0.0 td2 0.09]]
    set ideal [loop::ideal_amplifiers $circuit]
    set reference [dict merge [loop::defaults] [loop::coefficients $circuit] \
        [dict create td 0.1 td2 0.09 wc 1e6]]
    set worst [model_relative_error [lrange [loop::circuit_pulse_response $ideal 16] 1 end] \
                                    [lrange [loop::pulse_response $reference 16] 1 end]]
    expr {$worst < 2e-4}
} 1

test model-2 "model: coefficients survive a trip through components" {
    set coefficients [dict create tau1 6.0 tau2 2.5 kf 2.8 kh -0.3 r 0.15 p 3.5 ku 0.25 kr -0.5]
    set circuit [loop::circuit_from_coefficients $coefficients [loop::circuit_defaults]]
    set back [loop::coefficients $circuit]
    set result {}
    foreach name {tau1 tau2 kf kh r p ku kr} {
        lappend result [format %.4f [dict get $back $name]]
    }
    lappend result [format %.6f [dict get $back gain_error]]
} {6.0000 2.5000 2.8000 -0.3000 0.1500 3.5000 0.2500 -0.5000 0.000000}

# ------------------------------------------------------------------------------
# DC transfer and DAC1 weights
# ------------------------------------------------------------------------------
# The input sees Rin plus the 50 ohm source, so the mean output is
# 0.1 V * 10 k / 10.05 k. A step of 40 % of full scale from rest overloads
# the committed point, whose linear model has no amplifier limits.
test model-3 "model: DC input at 20 % of full scale" {
    set run [loop::circuit_run [loop::circuit_defaults] [dict create clocks 1024 settle 64 dc 0.1]]
    set codes [dict get $run codes]
    set mean [expr {[tcl::mathop::+ {*}$codes] / [llength $codes]}]
    within $mean [expr {0.1 * 10e3 / 10.05e3 - 0.0015}] [expr {0.1 * 10e3 / 10.05e3 + 0.0015}]
} 1

test model-4 "model: negative DC input" {
    set run [loop::circuit_run [loop::circuit_defaults] [dict create clocks 1024 settle 64 dc -0.1]]
    set codes [dict get $run codes]
    set mean [expr {[tcl::mathop::+ {*}$codes] / [llength $codes]}]
    within $mean [expr {-0.1 * 10e3 / 10.05e3 - 0.0015}] [expr {-0.1 * 10e3 / 10.05e3 + 0.0015}]
} 1

# DAC1 units 5 % heavy feed back 5 % more, so the mean code falls by 1/1.05.
test model-5 "model: DAC1 unit weights scale the feedback" {
    set circuit [dict merge [loop::circuit_defaults] [dict create weights {1.05 1.05 1.05 1.05 1.05 1.05 1.05}]]
    set run [loop::circuit_run $circuit [dict create clocks 1024 settle 64 dc 0.1]]
    set codes [dict get $run codes]
    set mean [expr {[tcl::mathop::+ {*}$codes] / [llength $codes]}]
    set expected [expr {0.1 * 10e3 / 10.05e3 / 1.05}]
    within $mean [expr {$expected - 0.0015}] [expr {$expected + 0.0015}]
} 1

# ------------------------------------------------------------------------------
# Tone and transfer functions
# ------------------------------------------------------------------------------
test model-6 "model: committed point converts a -6 dBFS tone" {
    set run [loop::circuit_run [loop::circuit_defaults] \
        [dict create clocks 2048 settle 64 amplitude 0.25 frequency [expr {11 * 64e6 / 2048}]]]
    within [dict get [spectrum::sndr [dict get $run codes] 11 64] sndr_db] 55.0 70.0
} 1

# At 100 kHz the loop gain is large, so the STF is one.
test model-7 "model: STF is one in the low band" {
    set circuit [loop::circuit_defaults]
    set ntf [dict get [synthesize::circuit_ntf $circuit] ntf]
    within [synthesize::circuit_stf $circuit $ntf 100e3] 0.99 1.02
} 1

# A small tone's output amplitude must follow the STF, which catches a
# wrong sign or scale of the input feedforward.
test model-8 "model: STF against a time-domain tone with the feedforward" {
    set circuit [dict merge [loop::circuit_defaults] [dict create cu 0.16e-12 ru 48e3 ru_sign -1]]
    set bin 63
    set frequency [expr {$bin * 64e6 / 2048}]
    set run [loop::circuit_run $circuit [dict create clocks 2048 settle 256 amplitude 0.05 frequency $frequency]]
    set pi [expr {acos(-1.0)}]
    set re 0.0
    set im 0.0
    set n 0
    foreach y [dict get $run codes] {
        set re [expr {$re + $y * cos(2.0 * $pi * $bin * $n / 2048.0)}]
        set im [expr {$im + $y * sin(2.0 * $pi * $bin * $n / 2048.0)}]
        incr n
    }
    set measured [expr {2.0 * hypot($re, $im) / 2048.0 / 0.05}]
    set ntf [dict get [synthesize::circuit_ntf $circuit] ntf]
    set linear [synthesize::circuit_stf $circuit $ntf $frequency]
    expr {abs($measured / $linear - 1.0) < 0.03}
} 1

# ------------------------------------------------------------------------------
# ota2 parameters
# ------------------------------------------------------------------------------
# gm/(go + 1/(Ra + Ru3/7)) with 2.7 mS, 6.06 uS, 6.72 k and 612 k is 44.2 dB.
test model-9 "model: loaded DC gain of ota2" {
    format %.2f [dict get [loop::ota2_open_loop [loop::circuit_defaults]] gain_db]
} 44.18

# A gm with poles at 1 GHz and 2 GHz lags 33.6 deg and droops to 0.903 at
# 400 MHz; the two poles come back in either order of the answer.
test model-10 "model: two gm poles from lag and droop" {
    set x1 0.4
    set x2 0.2
    set lag [expr {(atan($x1) + atan($x2)) * 180.0 / acos(-1.0)}]
    set droop [expr {1.0 / sqrt((1.0 + $x1 * $x1) * (1.0 + $x2 * $x2))}]
    lmap pole [lsort -real [loop::gm_poles $lag $droop 400e6]] {format %.0f [expr {$pole / 1e6}]}
} {1000 2000}

test model-11 "model: a gm that gains with frequency fails" {
    fails { loop::gm_poles 20.0 1.2 400e6 }
} 1

test model-12 "model: ota2 figures map to siemens and farads" {
    set figures [dict create gm_ms 2.5 go_us 8.0 cin_ff 200 cout_ff 50 gm_lag_deg 30 \
        gm_droop 0.92 quantizer_cin_ff 180]
    set circuit [loop::ota2_from_figures [loop::circuit_defaults] $figures]
    list [dict get $circuit gm] [format %.3g [dict get $circuit go]] [format %.3g [dict get $circuit cin]] \
         [format %.3g [dict get $circuit cout]] [format %.3g [dict get $circuit cq]]
} {0.0025 8e-06 2e-13 5e-14 1.8e-13}

test model-13 "model: a missing ota2 figure fails" {
    fails {
        loop::ota2_from_figures [loop::circuit_defaults] [dict create gm_ms 2.5 go_us 8.0]
    }
} 1

test model-14 "model: ota2 deck output is read" {
    set text "noise line\ngm_ms = 2.69895\ngo_us = 6.06\ncin_ff = 241\ncout_ff = 60.6\n"
    append text "gm_lag_deg = 34.7\ngm_droop = 0.907\nquantizer_cin_ff = 187.7\n"
    append text "loaded_gain_db = 44.16\nugf_mhz = 422.6\nidd_ma = 0.82\n"
    dict get [ota2params::parse $text] ugf_mhz
} 422.6

test model-15 "model: ota2 deck output without a figure fails" {
    fails { ota2params::parse "gm_ms = 2.7\ngo_us = 6.0\n" }
} 1

test model-16 "model: ota2 deck output with nan fails" {
    set text "gm_ms = nan\ngo_us = 6.06\ncin_ff = 241\ncout_ff = 60.6\ngm_lag_deg = 34.7\n"
    append text "gm_droop = 0.907\nquantizer_cin_ff = 187.7\nloaded_gain_db = 44.16\n"
    append text "ugf_mhz = 422.6\nidd_ma = 0.82\n"
    fails { ota2params::parse $text }
} 1

test model-17 "model: garbled ota2 deck output fails" {
    set text "gm_ms = 2.7e\ngo_us = 6.06\ncin_ff = 241\ncout_ff = 60.6\ngm_lag_deg = 34.7\n"
    append text "gm_droop = 0.907\nquantizer_cin_ff = 187.7\nloaded_gain_db = 44.16\n"
    append text "ugf_mhz = 422.6\nidd_ma = 0.82\n"
    fails { ota2params::parse $text }
} 1

# ------------------------------------------------------------------------------
# Parameters that must fail
# ------------------------------------------------------------------------------
test model-18 "model: a missing parameter fails" {
    fails { loop::circuit_pulse_response [dict remove [loop::circuit_defaults] cg] 4 }
} 1

test model-19 "model: a non-finite parameter fails" {
    fails { loop::circuit_pulse_response [dict replace [loop::circuit_defaults] gm nan] 4 }
} 1

test model-20 "model: an infinite parameter fails" {
    fails { loop::circuit_pulse_response [dict replace [loop::circuit_defaults] ra inf] 4 }
} 1

test model-21 "model: a garbled parameter fails" {
    fails { loop::circuit_pulse_response [dict replace [loop::circuit_defaults] c2 0.65p] 4 }
} 1

test model-22 "model: six DAC1 weights fail" {
    fails {
        loop::circuit_pulse_response [dict replace [loop::circuit_defaults] weights {1 1 1 1 1 1}] 4
    }
} 1

test model-23 "model: a delay past the period fails" {
    fails { loop::circuit_pulse_response [dict replace [loop::circuit_defaults] td2 0.6] 4 }
} 1

# ------------------------------------------------------------------------------
# Synthesis helpers
# ------------------------------------------------------------------------------
# Kit answers at tt from ngspice: rppd 0.5 um x 84.77 um reads 43.19 k and
# 8.16 fF to the substrate in all; cap_cmim 37 um square reads 2.059 pF.
test model-24 "synthesize: rppd length of a resistance" {
    format %.2f [synthesize::rppd_length 43187.3 0.5]
} 84.77

test model-25 "synthesize: rppd end capacitance" {
    format %.2f [expr {2e15 * [synthesize::rppd_end_capacitance 84.77 0.5]}]
} 8.16

test model-26 "synthesize: cap_cmim side of a capacitance" {
    format %.1f [synthesize::cmim_side 2.0594e-12]
} 37.0

# The weighted fit must find c1 and kh of a circuit whose own pulse
# response is the target, starting from the ideal-amplifier fit.
test model-27 "synthesize: circuit fit recovers a realisable loop" {
    set held [dict create tau1 6.0 p 3.5 r 0.2 kf 2.0 ku 0.0 kr 0.0]
    set base [loop::circuit_defaults]
    set truth [synthesize::circuit_point $base $held 0.12 [expr {2.0 / 6.0}] -0.2]
    set target [loop::circuit_pulse_response $truth 6]
    set fit [synthesize::circuit_fit $base $held $target 5 {}]
    list [format %.3f [dict get $fit c1]] [format %.3f [dict get $fit kh]]
} {0.120 -0.200}

test model-28 "synthesize: a negative fit weight fails" {
    fails { synthesize::lambda_weights {1 -1} 4 }
} 1

cleanupTests
