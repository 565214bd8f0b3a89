# ==============================================================================
# bitstream.test        Reading, levels, means and settling of outputs
# ==============================================================================
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root scripts bitstream.tcl]

set cases [file join $root tests cases]

# ------------------------------------------------------------------------------
# Levels and means
# ------------------------------------------------------------------------------
test bitstream-1 "bitstream: thermometer rows to levels" {
    bitstream::levels [bitstream::read_table [file join $cases levels.txt]] 1.2
} {7 -7 -1 1}

test bitstream-2 "bitstream: threshold follows the supply" {
    bitstream::levels [bitstream::read_table [file join $cases levels.txt]] 2.5
} {-7 -7 -7 -7}

test bitstream-3 "bitstream: mean of levels in volts" {
    format %.6f [bitstream::mean_volts {7 7 -7 1} 0.5]
} 0.142857

test bitstream-4 "bitstream: negative mean keeps its sign" {
    format %.6f [bitstream::mean_volts {-7 -7 7 -1} 0.5]
} -0.142857

test bitstream-5 "bitstream: column by name" {
    bitstream::column [bitstream::read_table [file join $cases levels.txt]] v(q3)
} {1.200000e+00 1.000000e-03 2.000000e-02 1.190000e+00}

test bitstream-6 "bitstream: analysis time from the log" {
    bitstream::analysis_seconds [file join $cases ngspice_rusage.log]
} 612.5

# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------
test bitstream-7 "bitstream: settles after a start-up run" {
    bitstream::settle_index {-7 -7 -7 -7 3 3 3 3 3 3 3 3} 3 0.5 4
} 4

test bitstream-8 "bitstream: a late excursion moves the settling point" {
    bitstream::settle_index {3 3 3 3 3 3 -7 3 3 3 3 3 3 3} 3 0.5 4
} 7

test bitstream-9 "bitstream: an early excursion does not" {
    bitstream::settle_index {3 -7 3 3 3 3 3 3 3 3 3 3 3 3} 3 0.5 4
} 2

test bitstream-10 "bitstream: never settled" {
    bitstream::settle_index {3 3 3 3 3 3 3 3 -7 -7 -7 -7} 3 0.5 4
} -1

# ------------------------------------------------------------------------------
# Bad files
# ------------------------------------------------------------------------------
test bitstream-11 "bitstream: missing file fails" {
    fails {bitstream::read_table [file join $cases absent.txt]}
} 1

test bitstream-12 "bitstream: garbled number fails" {
    fails {bitstream::read_table [file join $cases garbled.txt]}
} 1

test bitstream-13 "bitstream: short row fails" {
    fails {bitstream::read_table [file join $cases short_row.txt]}
} 1

test bitstream-14 "bitstream: NaN fails" {
    fails {bitstream::read_table [file join $cases nan.txt]}
} 1

test bitstream-15 "bitstream: missing bit column fails" {
    fails {bitstream::levels [bitstream::read_table [file join $cases no_q3.txt]] 1.2}
} 1

test bitstream-16 "bitstream: empty mean fails" {
    fails {bitstream::mean_volts {} 0.5}
} 1

# ------------------------------------------------------------------------------
# Run folder and supply
# ------------------------------------------------------------------------------
test bitstream-17 "bitstream: supply from the environment" {
    set saved [array get env SIGNOFF_VDD]
    set env(SIGNOFF_VDD) 1.08
    set supply [bitstream::run_supply]
    unset env(SIGNOFF_VDD)
    set default [bitstream::run_supply]
    array set env $saved
    list $supply $default
} {1.08 1.2}

test bitstream-18 "bitstream: garbled supply fails" {
    set saved [array get env SIGNOFF_VDD]
    set env(SIGNOFF_VDD) 1,2
    set failed [fails {bitstream::run_supply}]
    unset env(SIGNOFF_VDD)
    array set env $saved
    set failed
} 1

# ------------------------------------------------------------------------------
# Run logs
# ------------------------------------------------------------------------------
test bitstream-19 "bitstream: a missing run log fails and names the bench" {
    catch {bitstream::run_log [file join $cases no_such_folder] tone} message
    string match "tone: *run.log is missing" $message
} 1

cleanupTests
