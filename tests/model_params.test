# ==============================================================================
# model_params.test        Model parameters from block deck figures
# ==============================================================================
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root scripts model_params.tcl]
source [file join $root benches dc_post.tcl]

set cases [file join $root tests cases]

proc case_text {name} {
    global cases
    set handle [open [file join $cases $name] r]
    set text [read $handle]
    close $handle
    return $text
}

proc close_to {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# A full set of deck figures, as one tt run printed them (schematic and
# extracted blocks, no mismatch), with the unit weights and thresholds
# changed where a test needs it.
proc deck_figures {} {
    set figures [dict create \
        model_opamp1 {loop_gain_db 48.8835 gbw_mhz 158.571} \
        ota2_params {gm_ms 2.69895 go_us 6.06285 cin_ff 241.057 cout_ff 60.6024
                     gm_lag_deg 34.6942 gm_droop 0.907247 quantizer_cin_ff 187.739
                     loaded_gain_db 38.0462 ugf_mhz 422.083} \
        offset {input_offset_mv 2.5 dac_step_mv 143.074} \
        g1_pole {sp_magnitude 3.38008 sp_node_magnitude 3.48583} \
        model_quantizer {threshold0_mv -212.419 threshold1_mv -141.751 threshold2_mv -71.1917
                         threshold3_mv -0.63465 threshold4_mv 71.4554 threshold5_mv 140.987
                         threshold6_mv 212.589 search_resolution_mv 1.4} \
        model_delay {dac1_rise_ns 1.3605 dac1_fall_ns 1.5135 dac3_rise_ns 0.83625
                     dac3_fall_ns 0.9227 dac2_rise_ns 8.9134 dac2_fall_ns 8.8854 overdrive_mv 13.8} \
        model_noise {noise_nv_rthz 31.0291} \
        model_swing {swing1_mv 1163.12 swing2_mv 1073.85}]
    set dac {rin_kohm 10.0008 c1_pf 9.44655 rin_c1_ns 94.473}
    for {set k 0} {$k < 7} {incr k} {
        foreach name {dac1 dac2 dac3} {
            lappend dac ${name}_weight$k 1.0
        }
    }
    dict set figures model_dac $dac
    return $figures
}

proc assembled {{changes {}}} {
    set figures [deck_figures]
    foreach {deck name value} $changes {
        dict set figures $deck $name $value
    }
    return [modelparams::assemble $figures {model_opamp1 1.0} 3]
}

# ------------------------------------------------------------------------------
# Figures from deck logs
# ------------------------------------------------------------------------------
test model_params-1 "figures: names read from a log, repeated measures ignored" {
    set figures [modelparams::figures [case_text params_figures.log] \
        {dac1_rise_ns dac2_fall_ns threshold3_mv overdrive_min_mv}]
    list [dict get $figures dac1_rise_ns] [dict get $figures dac2_fall_ns] \
         [dict get $figures threshold3_mv] [dict get $figures overdrive_min_mv]
} {1.3605 8.8854 -0.19205 10.9863}

test model_params-2 "figures: a figure that is not printed fails" {
    fails {modelparams::figures [case_text params_figures.log] {dac1_rise_ns td_ts}}
} 1

test model_params-3 "figures: a figure printed twice fails" {
    fails {modelparams::figures [case_text params_repeated.log] {dac1_rise_ns}}
} 1

test model_params-4 "figures: a garbled number fails" {
    fails {modelparams::figures [case_text params_garbled.log] {dac1_rise_ns}}
} 1

test model_params-5 "figures: nan and inf fail" {
    list [fails {modelparams::figures [case_text params_nan.log] {dac1_rise_ns}}] \
         [fails {modelparams::figures [case_text params_nan.log] {dac1_fall_ns}}]
} {1 1}

test model_params-6 "figures: an empty value fails" {
    fails {modelparams::figures [case_text params_empty_value.log] {threshold0_mv}}
} 1

test model_params-7 "figures: a missing log fails" {
    fails {case_text params_absent.log}
} 1

# ------------------------------------------------------------------------------
# Logs and CPU time
# ------------------------------------------------------------------------------
test model_params-8 "log: a deck's own error line fails" {
    fails {modelparams::check_log [case_text params_error.log] model_quantizer}
} 1

test model_params-9 "log: an ngspice error fails" {
    fails {modelparams::check_log [case_text params_ngspice_error.log] offset}
} 1

test model_params-10 "log: a stopped transient fails" {
    fails {modelparams::check_log [case_text params_timestep.log] model_delay}
} 1

test model_params-11 "log: recovered warnings, pauses and error in a name pass" {
    modelparams::check_log [case_text params_clean.log] model_opamp1
} {}

test model_params-12 "cpu: user and system time of the children" {
    modelparams::cpu_seconds [case_text params_times.txt]
} 63.0

test model_params-13 "cpu: a garbled time and a missing line fail" {
    list [fails {modelparams::cpu_seconds [case_text params_times_garbled.txt]}] \
         [fails {modelparams::cpu_seconds [case_text params_times_short.txt]}]
} {1 1}

# ------------------------------------------------------------------------------
# Parameters from figures
# ------------------------------------------------------------------------------
test model_params-14 "opamp1: 40 dB is a gain of 100, GBW in Hz" {
    set result [modelparams::opamp1 {loop_gain_db 40.0 gbw_mhz 150.0}]
    list [close_to [dict get $result a1] 100.0 1e-9] [dict get $result gbw1]
} {1 150000000.0}

test model_params-15 "opamp1: no unity-gain crossing fails" {
    fails {modelparams::opamp1 {loop_gain_db 40.0 gbw_mhz 0}}
} 1

test model_params-16 "offset: the nulling input changes sign at the model's input" {
    set ideal {1 1 1 1 1 1 1}
    list [dict get [modelparams::offset {input_offset_mv 2.5} $ideal 0.5] offset_v] \
         [dict get [modelparams::offset {input_offset_mv -1.25} $ideal 0.5] offset_v]
} {-0.0025 0.00125}

# Units 0 and 6 apart by 1.4 % move the midscale level by 0.5/7*0.014 = 1 mV.
test model_params-16a "offset: DAC1's midscale error is taken out once, either sign" {
    set low [modelparams::offset {input_offset_mv 2.5} {1.007 1 1 1 1 1 0.993} 0.5]
    set high [modelparams::offset {input_offset_mv 2.5} {0.993 1 1 1 1 1 1.007} 0.5]
    set middle [modelparams::offset {input_offset_mv 2.5} {1 1 1 1.03 1 1 1} 0.5]
    list [close_to [dict get $low offset_v] -0.0015 1e-12] \
         [close_to [dict get $high offset_v] -0.0035 1e-12] \
         [close_to [dict get $middle offset_v] -0.0025 1e-12]
} {1 1 1}

test model_params-17 "RC factor: Rin*C1 against 10 kohm times 9.375 pF" {
    list [close_to [modelparams::rc_corner {rin_c1_ns 103.125}] 1.1 1e-12] \
         [close_to [modelparams::rc_corner {rin_c1_ns 75.0}] 0.8 1e-12] \
         [fails {modelparams::rc_corner {rin_c1_ns 0}}]
} {1 1 1}

# The design's own pole is (1/6.73k + 7/204.143k)/((805.44 + 10.983) fF*64 MHz)
# = 3.4999.
test model_params-18 "G1 pole: the RC factor is taken out, then Ra and Ru3 scale together" {
    set circuit $modelparams::design
    set slow [modelparams::g1_pole $circuit {sp_node_magnitude 2.8688524590163933} 1.22]
    set high [modelparams::g1_pole $circuit {sp_node_magnitude 3.85} 1.0]
    list [close_to [dict get $slow pole] 3.5 1e-9] \
         [close_to [dict get $slow ra] 6730.0 0.2] [close_to [dict get $slow ru3] 204143.0 5.0] \
         [close_to [dict get $high factor] 1.1 0.0001] \
         [close_to [dict get $high ra] [expr {6730.0 / 1.1}] 1.0] \
         [close_to [expr {[dict get $high ru3] / [dict get $high ra]}] [expr {204143.0 / 6730.0}] 1e-9]
} {1 1 1 1 1 1}

test model_params-19 "G1 pole: no pole fails" {
    list [fails {modelparams::g1_pole $modelparams::design {sp_node_magnitude 0.0} 1.0}] \
         [fails {modelparams::g1_pole $modelparams::design {sp_node_magnitude 3.5} -1.0}]
} {1 1}

test model_params-20 "weights: seven units in order, mean one" {
    set figures {}
    foreach k {0 1 2 3 4 5 6} value {1.001 0.999 1.002 0.998 1.0 1.0005 0.9995} {
        lappend figures dac2_weight$k $value
    }
    modelparams::weights $figures dac2
} {1.001 0.999 1.002 0.998 1.0 1.0005 0.9995}

test model_params-21 "weights: a missing unit, a negative unit and a mean off one fail" {
    set figures {}
    foreach k {0 1 2 3 4 5 6} {
        lappend figures dac1_weight$k 1.0
    }
    set missing [dict remove $figures dac1_weight6]
    set negative [dict replace $figures dac1_weight2 -1.0 dac1_weight3 3.0]
    set doubled [dict replace $figures dac1_weight0 2.0]
    list [fails {modelparams::weights $missing dac1}] \
         [fails {modelparams::weights $negative dac1}] \
         [fails {modelparams::weights $doubled dac1}]
} {1 1 1}

test model_params-22 "thresholds: mV to volts, q0 to q6" {
    set figures {}
    foreach k {0 1 2 3 4 5 6} value {-212 -141 -71 -0.5 71 142 213} {
        lappend figures threshold${k}_mv $value
    }
    lmap value [modelparams::thresholds $figures] {format %.4f $value}
} {-0.2120 -0.1410 -0.0710 -0.0005 0.0710 0.1420 0.2130}

test model_params-23 "delays: rise and fall averaged, DAC3 after DAC1, DAC2 after the half period" {
    set result [modelparams::delays {dac1_rise_ns 1.0 dac1_fall_ns 2.0 dac3_rise_ns 0.5
        dac3_fall_ns 1.0 dac2_rise_ns 8.8125 dac2_fall_ns 8.8125}]
    list [close_to [dict get $result td] 0.096 1e-12] \
         [close_to [dict get $result td3] -0.048 1e-12] \
         [close_to [dict get $result td2] 0.064 1e-12]
} {1 1 1}

test model_params-24 "delays: rise and fall swapped give the same" {
    set one [modelparams::delays {dac1_rise_ns 1.0 dac1_fall_ns 2.0 dac3_rise_ns 0.5
        dac3_fall_ns 1.0 dac2_rise_ns 8.0 dac2_fall_ns 9.0}]
    set two [modelparams::delays {dac1_rise_ns 2.0 dac1_fall_ns 1.0 dac3_rise_ns 1.0
        dac3_fall_ns 0.5 dac2_rise_ns 9.0 dac2_fall_ns 8.0}]
    expr {$one eq $two}
} 1

test model_params-25 "delays: a step before its edge fails" {
    fails {modelparams::delays {dac1_rise_ns 1.0 dac1_fall_ns -0.1 dac3_rise_ns 0.5
        dac3_fall_ns 1.0 dac2_rise_ns 8.0 dac2_fall_ns 9.0}}
} 1

test model_params-26 "noise and swings: nV and mV to volts" {
    set swings [modelparams::swings {swing1_mv 1163.0 swing2_mv 1074.0}]
    list [close_to [modelparams::noise {noise_nv_rthz 31.0}] 31e-9 1e-20] \
         [close_to [dict get $swings swing1_v] 1.163 1e-12] \
         [close_to [dict get $swings swing2_v] 1.074 1e-12]
} {1 1 1}

test model_params-27 "noise and swings: no noise and a stuck amplifier fail" {
    list [fails {modelparams::noise {noise_nv_rthz 0}}] \
         [fails {modelparams::swings {swing1_mv 0 swing2_mv 1074.0}}]
} {1 1}

# ------------------------------------------------------------------------------
# Whole parameter set and its file
# ------------------------------------------------------------------------------
test model_params-28 "assemble: every entry of the file, values from the figures" {
    set params [dict get [assembled] params]
    list [llength [dict keys $params]] [llength [modelparams::keys]] \
         [close_to [dict get $params a1] 277.6 0.5] \
         [dict get $params gm] [dict get $params offset_v] \
         [close_to [dict get $params td] 0.0920 0.0001] \
         [close_to [lindex [dict get $params thresholds] 0] -0.212419 1e-12] \
         [dict get $params seed] [close_to [dict get $params rc_corner] 1.00771 0.00001]
} {47 47 1 0.00269895 -0.0025 1 1 3 1}

test model_params-29 "assemble: a missing figure of a deck fails" {
    set figures [deck_figures]
    dict set figures model_noise {}
    fails {modelparams::assemble $figures {} 1}
} 1

test model_params-30 "file: one line an entry, the run named in its comments" {
    set text [modelparams::text [dict get [assembled] params] {{made by a test}}]
    set lines [split [string trim $text] \n]
    set names [lmap line $lines {
        if {[string index $line 0] eq "#"} continue
        lindex $line 0
    }]
    list [lindex $lines 0] [expr {[lsort $names] eq [lsort [modelparams::keys]]}] \
         [llength [lindex [lsearch -inline -index 0 $lines weights2] end]] \
         [llength [lsearch -inline -index 0 $lines thresholds]]
} {{# made by a test} 1 1 8}

test model_params-31 "file: an unknown, a missing or a non-finite entry fails" {
    set params [dict get [assembled] params]
    list [fails {modelparams::text [dict replace $params extra 1.0] {}}] \
         [fails {modelparams::text [dict remove $params noise_v_rthz] {}}] \
         [fails {modelparams::text [dict replace $params swing2_v nan] {}}] \
         [fails {modelparams::text [dict replace $params thresholds {0 0 0}] {}}] \
         [fails {modelparams::text [dict replace $params seed 1.5] {}}]
} {1 1 1 1 1}

test model_params-32 "report: prefixed names, the pole before and after the RC factor" {
    set lines [modelparams::report [assembled]]
    list [expr {"gm_ms = 2.69895" in $lines}] [expr {"offset_mv = -2.5" in $lines}] \
         [expr {"sp_node_measured = 3.48583" in $lines}] \
         [expr {[lsearch -glob $lines "sp_node_nominal_rc = 3.512*"] >= 0}] \
         [expr {[lsearch -glob $lines "g1_conductance_scale = 1.003*"] >= 0}] \
         [expr {"threshold6_mv = 212.589" in $lines}] [expr {"parameter_cpu_s = 1" in $lines}]
} {1 1 1 1 1 1 1}

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------
test model_params-33 "compose: title, then header and netlist, parents from the project" {
    set lines [split [modelparams::compose model_delay /run/header.spice /run/cells.spice] \n]
    list [string match "model_delay bench:*" [lindex $lines 0]] [lindex $lines 1] [lindex $lines 2] \
         [expr {".include [file join $root circuits quantizer.sp]" in $lines}]
} {1 {.include /run/header.spice} {.include /run/cells.spice} 1}

test model_params-33a "compose: KLU and the node shunt for ota2_params alone" {
    set ota2 [split [modelparams::compose ota2_params /run/header.spice /run/cells.spice] \n]
    set delay [split [modelparams::compose model_delay /run/header.spice /run/cells.spice] \n]
    list [lindex $ota2 3] [expr {".option klu rshunt=1e12" in $delay}]
} {{.option klu rshunt=1e12} 0}

test model_params-34 "compose: a deck that does not exist fails" {
    fails {modelparams::compose model_absent /run/header.spice /run/cells.spice}
} 1

# The design point in the parameter table against the printed design, to
# the printed precision.
test model_params-35 "design: table values agree with the printed design point" {
    set handle [open [file join $root doc loop_design.txt] r]
    set text [read $handle]
    close $handle
    set checks {
        r2  {R2\s+([\d.]+) kohm}              1e3   0.005e3
        ra  {Ra\s+([\d.]+) kohm}              1e3   0.005e3
        ru  {Ru\s+([\d.]+) kohm}              1e3   0.005e3
        ru2 {DAC2\s+unit weight\s+([\d.]+) kohm} 1e3 0.005e3
        ru3 {DAC3\s+unit weight\s+([\d.]+) kohm} 1e3 0.005e3
        c2  {C2\s+([\d.]+) pF}                1e-12 0.0005e-12
        cg  {Cg\s+([\d.]+) pF}                1e-12 0.0005e-12
        cu  {Cu\s+([\d.]+) pF}                1e-12 0.0005e-12
        cff {Cff\s+([\d.]+) pF}               1e-12 0.0005e-12
        cvg {VG2 ([\d.]+) fF}                 1e-15 0.05e-15
        cpg {node g parasitic ([\d.]+) fF}    1e-15 0.05e-15
    }
    set wrong {}
    foreach {name pattern unit tolerance} $checks {
        if {![regexp $pattern $text -> printed]} {
            lappend wrong "$name not printed"
            continue
        }
        if {![close_to [dict get $modelparams::design $name] [expr {$printed * $unit}] $tolerance]} {
            lappend wrong $name
        }
    }
    set wrong
} {}

# ------------------------------------------------------------------------------
# Model figures
# ------------------------------------------------------------------------------
test model_params-36 "worst SNDR: the lower one in either order" {
    list [modelparams::worst_sndr 64.2 61.8] [modelparams::worst_sndr 61.8 64.2]
} {61.8 61.8}

test model_params-37 "worst SNDR: a missing or non-finite SNDR fails" {
    list [fails {modelparams::worst_sndr 64.2 ""}] [fails {modelparams::worst_sndr nan 60.0}] \
         [fails {modelparams::worst_sndr 64.2 -inf}]
} {1 1 1}

test model_params-38 "word error: mV word against an offset in volts, either sign" {
    list [close_to [modelparams::word_error_mv 2.37 0.0025] 0.13 1e-12] \
         [close_to [modelparams::word_error_mv -2.37 -0.0025] 0.13 1e-12] \
         [close_to [modelparams::word_error_mv 2.5 -0.0025] 5.0 1e-12] \
         [fails {modelparams::word_error_mv abc 0.0025}]
} {1 1 1 1}

test model_params-39 "agreement: signed % of the 0.5 V peak" {
    list [close_to [modelparams::agreement_pct 0.2010 0.2000 0.5] 0.2 1e-9] \
         [close_to [modelparams::agreement_pct 0.2000 0.2010 0.5] -0.2 1e-9] \
         [fails {modelparams::agreement_pct 0.2 nan 0.5}] \
         [fails {modelparams::agreement_pct 0.2 0.2 0}]
} {1 1 1 1}

# ------------------------------------------------------------------------------
# Test-mode gain
# ------------------------------------------------------------------------------
proc network {rin ru1 {weights {1 1 1 1 1 1 1}}} {
    return [dict create rin $rin ru1 $ru1 weights $weights full_scale 0.5]
}

proc rounded {ratios} {
    return [lmap name {tap dac} {format %.5f [dict get $ratios $name]}]
}

# Rin = Ru1/7 gives 3/2. A DAC of twice the conductance gives 4/3, and a
# tap ratio of 1 (an ideal short of the input) gives 1.
test model_params-42 "test gain: 3/2 at Rin = Ru1/7, 4/3 with DAC1 twice as strong, 1 without the taps" {
    lmap pair {{2 1} {2 2} {1 1}} {format %.5f [modelparams::test_gain {*}$pair]}
} {1.50000 1.33333 1.00000}

test model_params-43 "test gain: a ratio that is not positive or not a number fails" {
    list [fails {modelparams::test_gain 0 1}] [fails {modelparams::test_gain 2 -1}] \
         [fails {modelparams::test_gain nan 1}] [fails {modelparams::test_gain 2 x}]
} {1 1 1 1}

test model_params-44 "model ratios: Rin/2 against Rin, and DAC1 against Rin with its source" {
    list [rounded [modelparams::model_ratios [network 10e3 70e3]]] \
         [rounded [modelparams::model_ratios [network 10.05e3 70e3]]] \
         [rounded [modelparams::model_ratios [network 10e3 70e3 {1.1 1.1 1.1 1.1 1.1 1.1 1.1}]]]
} {{2.00000 1.00000} {2.00000 1.00500} {2.00000 1.10000}}

test model_params-45 "model ratios: a network that is not one fails" {
    list [fails {modelparams::model_ratios [network 0 70e3]}] \
         [fails {modelparams::model_ratios [network 10e3 -70e3]}] \
         [fails {modelparams::model_ratios [network 10e3 70e3 {1 1 1 1 1 1}]}] \
         [fails {modelparams::model_ratios [network nan 70e3]}]
} {1 1 1 1}

# Conductances of 200, 300 and 100 uS at the virtual ground (TEST low and
# high) and from the pins are Rin, Rin/2 and a DAC1 of Rin's conductance.
# With TEST low and high swapped the tap reads 0, which fails.
set circuit_figures {operating_us 200.0 test_us 300.0 pin_us 100.0}

test model_params-46 "circuit ratios: tap and DAC1 against the pins' conductance" {
    list [rounded [modelparams::circuit_ratios $circuit_figures]] \
         [rounded [modelparams::circuit_ratios {operating_us 250.0 test_us 250.0 pin_us 100.0}]] \
         [rounded [modelparams::circuit_ratios {operating_us 200.0 test_us 250.0 pin_us 50.0}]]
} {{2.00000 1.00000} {1.00000 1.50000} {2.00000 3.00000}}

test model_params-47 "circuit ratios: a missing, garbled, non-finite or impossible figure fails" {
    list [fails {modelparams::circuit_ratios [dict remove $circuit_figures test_us]}] \
         [fails {modelparams::circuit_ratios [dict replace $circuit_figures test_us 300x]}] \
         [fails {modelparams::circuit_ratios [dict replace $circuit_figures pin_us nan]}] \
         [fails {modelparams::circuit_ratios [dict replace $circuit_figures operating_us 90.0]}] \
         [fails {modelparams::circuit_ratios {operating_us 300.0 test_us 200.0 pin_us 100.0}}] \
         [fails {modelparams::circuit_ratios [dict replace $circuit_figures pin_us -100.0]}]
} {1 1 1 1 1 1}

test model_params-48 "test report: the circuit's figures beside the model's" {
    modelparams::test_report $circuit_figures [network 10e3 70e3]
} [list "test_gain = 1.50000" "model_test_gain = 1.50000" "test_gain_error_pct = 0.000" \
        "tap_ratio = 2.00000" "model_tap_ratio = 2.00000" "dac_ratio = 1.00000" \
        "model_dac_ratio = 1.00000" "vg_operating_us = 200.0000" "vg_test_us = 300.0000" \
        "pin_us = 100.0000"]

test model_params-49 "test report: a weaker tap reads low against the model" {
    lrange [modelparams::test_report [dict replace $circuit_figures test_us 290.0] \
        [network 10e3 70e3]] 0 2
} [list "test_gain = 1.45000" "model_test_gain = 1.50000" "test_gain_error_pct = 3.448"]

test model_params-50 "test report: the deck's output is read by its figure names" {
    set text "operating_us = 199.073\ntest_us = 298.773\npin_us = 99.4208\ncpu_s = 0.38"
    list [lindex [modelparams::test_report [modelparams::figures $text $modelparams::test_figures] \
            [network 10e3 70e3]] 0] \
         [fails {modelparams::figures "test_us = 298.8" $modelparams::test_figures}]
} {{test_gain = 1.50082} 1}

# ------------------------------------------------------------------------------
# DC transfer mean
# ------------------------------------------------------------------------------
# A record of 289 rows: codes +3 and +1 in turn (mean 2, 0.142857 V) over
# the window 33 to 288, full scale before it, and x1 rising 1 mV over the
# window.
proc dc_record {folder {rows 289}} {
    set handle [open [file join $folder dc_q.txt] w]
    puts $handle "time v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(xdut.x1p) v(xdut.x1n)"
    for {set i 0} {$i < $rows} {incr i} {
        set ones [expr {$i < 33 ? 7 : ($i % 2 ? 5 : 4)}]
        set bits {}
        for {set k 0} {$k < 7} {incr k} {
            lappend bits [expr {$k < $ones ? 1.2 : 0.001}]
        }
        set x1 [expr {$i < 32 ? 0.0 : 1e-3 * ($i - 32) / 256.0}]
        puts $handle [concat [expr {$i * 15.625e-9}] $bits [expr {0.6 + 0.5 * $x1}] [expr {0.6 - 0.5 * $x1}]]
    }
    close $handle
}

test model_params-40 "dc_post: mean, error and corrected mean of a known record" {
    set folder [makeDirectory params_dc]
    dc_record $folder
    set result [dcpost::measure $folder 1.2]
    list [close_to [dict get $result mean] [expr {0.5 * 2.0 / 7.0}] 1e-12] \
         [close_to [dict get $result error_pct] [expr {100.0 * (1.0 / 7.0 - 0.2) / 0.5}] 1e-9] \
         [close_to [dict get $result corrected_pct] \
             [expr {100.0 * (1.0 / 7.0 + 6.0 * 1e-3 / 256.0 - 0.2) / 0.5}] 1e-9]
} {1 1 1}

test model_params-41 "dc_post: a short record fails" {
    set folder [makeDirectory params_dc_short]
    dc_record $folder 200
    fails {dcpost::measure $folder 1.2}
} 1

cleanupTests
