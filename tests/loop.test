# ==============================================================================
# loop.test        Known answers of the behavioural loop
# ==============================================================================
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root scripts synthesize.tcl]
source [file join $root scripts spectrum.tcl]

# Second-order loop with G1 switched off: 1/s^2 + 1.5/s with an NRZ DAC and
# almost no delay samples to (2z - 1)/(z - 1)^2, whose response is 2, 3, 4 ...
set plain [dict merge [loop::defaults] [dict create tau1 1.0 tau2 2.0 kf 0.75 kh 0.0 \
    r 0.0 gain_error 1.0 td 1e-4 wc 1e4]]

test loop-1 "loop: plain second-order pulse response" {
    lmap x [lrange [loop::pulse_response $plain 6] 1 5] {format %.2f $x}
} {2.00 3.00 4.00 5.00 6.00}

test loop-2 "loop: plain second-order NTF is (1 - z^-1)^2" {
    lmap x [loop::ntf_impulse [loop::pulse_response $plain 8] 5] {format %.2f [expr {abs($x) < 0.005 ? 0.0 : $x}]}
} {1.00 -2.00 1.00 0.00 0.00}

test loop-3 "loop: quantizer thresholds and sign" {
    set design [loop::defaults]
    list [loop::quantize -1.0 $design] [loop::quantize -0.01 $design] \
         [loop::quantize 0.01 $design] [loop::quantize 0.2 $design] [loop::quantize 1.0 $design]
} {0 3 4 6 7}

test loop-4 "loop: DAC levels span full scale" {
    set design [loop::defaults]
    list [loop::dac_level 0 $design] [loop::dac_level 7 $design] [format %.4f [loop::dac_level 4 $design]]
} {-0.5 0.5 0.0714}

# The enhancement loop: with r = 0 and K*a = 1 the G1 path is a pure
# integrator, so a DC step on g's input ramps v.
test loop-5 "loop: unity local loop integrates" {
    set design [dict merge [loop::defaults] [dict create tau1 1e30 tau2 1e30 kf 0.0 kh 0.0 r 0.0 wc 1e3]]
    lassign [loop::matrices $design] A B
    set step [loop::discretize $A $B 1.0]
    set state {0.0 0.0 0.1 0.1}
    set state [loop::advance $state $step {0 0 0}]
    set state [loop::advance $state $step {0 0 0}]
    format %.3f [lindex $state 3]
} 0.100

test loop-6 "loop: target NTF meets its peak" {
    set ntf [synthesize::target 2.2 64]
    format %.2f [dict get [loop::ntf_figures $ntf 0.0625 256] peak]
} 2.20

test loop-7 "loop: fit reproduces an exactly realisable loop" {
    set design [dict merge [loop::defaults] [dict create r 0.1 tau1 2.0 tau2 5.0 kf 0.8 kh -0.2]]
    set target [loop::pulse_response $design 25]
    set fit [synthesize::fit_at $design $target 24]
    list [format %.4f [dict get $fit c1]] [format %.4f [dict get $fit c2]] [format %.4f [dict get $fit kh]]
} {0.1000 0.4000 -0.2000}

test loop-8 "loop: design point converts a -6 dBFS tone" {
    set design [dict merge [loop::defaults] [dict create p 3.5 td 0.1 tau1 6.0 tau2 4.1293 \
        kf 2.3392 kh -0.2740 r 0.10]]
    set run [loop::run $design 1024 0.25 7 1024]
    within [dict get [spectrum::sndr [dict get $run codes] 7 32] sndr_db] 55.0 80.0
} 1

cleanupTests
