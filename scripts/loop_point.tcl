# ==============================================================================
# loop_point.tcl        Design point of the rotdsm loop and its corners
# ==============================================================================
package require Tcl 8.6
source [file join [file dirname [info script]] synthesize.tcl]

namespace eval point {}

# ------------------------------------------------------------------------------
# Amplifiers as measured
# ------------------------------------------------------------------------------
# ota2 from ota2_params (schematic, no mismatch, with this loop network) and
# opamp1 from opamp1_loop (schematic, no mismatch); the deck is rerun with
#   tclsh scripts/ota2_params.tcl CORNER FOLDER
set point::ota2 [dict create \
    tt       {gm_ms 2.69895 go_us 6.06285 cin_ff 241.057 cout_ff 60.6024
              gm_lag_deg 34.6942 gm_droop 0.907247 quantizer_cin_ff 187.739
              loaded_gain_db 38.0462 ugf_mhz 422.797} \
    slow_hot {gm_ms 2.21762 go_us 8.7468 cin_ff 226.446 cout_ff 64.9818
              gm_lag_deg 36.3696 gm_droop 0.900798 quantizer_cin_ff 181.213
              loaded_gain_db 36.2963 ugf_mhz 330.036}]
set point::opamp1 [dict create \
    tt       {a1 304.6 gbw1 156.95e6} \
    slow_hot {a1 225.4 gbw1 119.28e6}]

# ------------------------------------------------------------------------------
# Network and timing
# ------------------------------------------------------------------------------
# cap_cmim unit of 5.74 um x 5.74 um. Wires: 5 fF in loop_network and 5 fF
# in integrator2 at VG2, 10 fF in integrator2 at v, 8 fF at node g; rppd
# ends are added from the component values.
set point::unit_cap 50.34e-15
set point::wires [dict create vg 10e-15 v 10e-15 g 8e-15]

# DAC1 switches 0.60 ns (rise) to 0.70 ns (fall) after CLK in the loop at
# tt, and its unit's distributed RC adds about 0.45 ns. DAC3 takes the same
# bits through 0.14 ns of RC (g1_pole), and DAC2 switches after the falling
# edge, about 0.35 ns of retiming and 0.65 ns of RC later.
set point::delays [dict create td 0.07 td3 -0.02 td2 0.064]

# ------------------------------------------------------------------------------
# Choices
# ------------------------------------------------------------------------------
set point::choices [dict create \
    target_peak 2.0 fit_delay 0.2 fit_samples 4 \
    tau1 6.0 p 3.5 c2_units 13 cg_units 16 kf 2.0 cu_units 3 kr -0.31 \
    inband      {{1.0 0.1 4.0} {1.22 0.1 0.0}} \
    limits      {{1.0 0.1 3.0} {0.75 0.2 4.0} {0.75 0.05 4.0} {1.35 0.2 4.0} {1.35 0.05 4.0}} \
    evaluations 80]

# ------------------------------------------------------------------------------
# Circuits
# ------------------------------------------------------------------------------
proc point::amplifiers {circuit corner} {
    variable ota2
    variable opamp1
    return [dict merge [loop::ota2_from_figures $circuit [dict get $ota2 $corner]] \
                       [dict get $opamp1 $corner]]
}

# Base circuit at a corner's amplifiers, with C2 in units and the wires
# plus the rppd ends of components (an empty dict before the first pass).
proc point::base {corner {parasitics {}}} {
    variable unit_cap
    variable wires
    variable delays
    variable choices
    set extra [dict merge [dict create vg 0.0 v 0.0 g 0.0] $parasitics]
    set circuit [dict merge [loop::circuit_defaults] $delays [dict create \
        c2  [expr {[dict get $choices c2_units] * $unit_cap}] \
        cvg [expr {[dict get $wires vg] + [dict get $extra vg]}] \
        cv  [expr {[dict get $wires v] + [dict get $extra v]}] \
        cpg [expr {[dict get $wires g] + [dict get $extra g]}]]]
    return [amplifiers $circuit $corner]
}

# The design at the fit corner, twice: the second pass includes the rppd
# ends of the first pass's resistors.
proc point::design {{choices ""} {corner slow_hot}} {
    if {$choices eq ""} { set choices $point::choices }
    set parasitics {}
    for {set pass 0} {$pass < 2} {incr pass} {
        set result [synthesize::design [base $corner $parasitics] $choices]
        set components [synthesize::components [dict get $result circuit]]
        set parasitics [synthesize::resistor_parasitics $components]
    }
    dict set result components $components
    dict set result parasitics $parasitics
    return $result
}

# A designed circuit with another corner's amplifiers.
proc point::at {circuit corner} {
    return [amplifiers $circuit $corner]
}
