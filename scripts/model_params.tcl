# ==============================================================================
# model_params.tcl        Loop model parameters from fresh block runs
# ==============================================================================
package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] loop.tcl]

namespace eval modelparams {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Design point per side, as make design prints it (loop synthesis,
    # Section 6). Ra and Ru3 are refitted to the measured G1 pole in every
    # run.
    variable design [dict create \
        fs      64e6       full_scale 0.5       quantizer_range 0.25  levels 8 \
        rin     10.05e3    ru1     70.0e3       c1      9.375e-12     cp1    40e-15 \
        r2      25.301e3   cff     1.2459e-12   c2      654.42e-15    cvg    20.283e-15 \
        ru2     1012.69e3  dac2_sign -1 \
        ra      6.7300e3   cg      805.44e-15   cpg     10.983e-15    ru3    204.143e3 \
        dac3_sign 1 \
        cu      151.02e-15 cu_sign 1            ru      77.020e3      ru_sign -1 \
        cv      10.672e-15 rc      1.0]

    # Rin without the 50 ohm source, times C1
    variable rin_c1_nominal [expr {10.0e3 * 9.375e-12}]

    variable ts [expr {1.0 / 64e6}]

    # Decks in run order, each with the figures it must print
    variable decks {
        model_opamp1    {loop_gain_db gbw_mhz}
        ota2_params     {gm_ms go_us cin_ff cout_ff gm_lag_deg gm_droop quantizer_cin_ff
                         loaded_gain_db ugf_mhz}
        offset          {input_offset_mv dac_step_mv}
        g1_pole         {sp_magnitude sp_node_magnitude}
        model_dac       {dac1_weight0 dac1_weight1 dac1_weight2 dac1_weight3 dac1_weight4
                         dac1_weight5 dac1_weight6 dac2_weight0 dac2_weight1 dac2_weight2
                         dac2_weight3 dac2_weight4 dac2_weight5 dac2_weight6 dac3_weight0
                         dac3_weight1 dac3_weight2 dac3_weight3 dac3_weight4 dac3_weight5
                         dac3_weight6 rin_kohm c1_pf rin_c1_ns}
        model_quantizer {threshold0_mv threshold1_mv threshold2_mv threshold3_mv
                         threshold4_mv threshold5_mv threshold6_mv search_resolution_mv}
        model_delay     {dac1_rise_ns dac1_fall_ns dac3_rise_ns dac3_fall_ns
                         dac2_rise_ns dac2_fall_ns overdrive_mv}
        model_noise     {noise_nv_rthz}
        model_swing     {swing1_mv swing2_mv}
    }

    # Under mismatch the operating points of these two fell back to a
    # transient op (86 s and 44 s at tt, sample 1). KLU with the node shunt of
    # the whole-modulator benches gives the same figures in 9 s and 33 s.
    variable solver_decks {ota2_params g1_pole}

    # Keys of the parameter file after those of loop::circuit_defaults
    variable extra_keys {weights2 weights3 thresholds offset_v noise_v_rthz
                         swing1_v swing2_v rc_corner seed}
}

# ------------------------------------------------------------------------------
# Figures printed as "name = number"
# ------------------------------------------------------------------------------
# Every name asked for must be printed exactly once, as a finite number.
proc modelparams::figures {text names {source deck}} {
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z0-9_]+)\s*=\s*(\S*)\s*$} $line -> name value]} {
            dict lappend found $name $value
        }
    }
    set result [dict create]
    foreach name $names {
        if {![dict exists $found $name]} {
            error "$source: no figure $name"
        }
        set values [dict get $found $name]
        if {[llength $values] != 1} {
            error "$source: figure $name printed [llength $values] times"
        }
        set value [lindex $values 0]
        if {![string is double -strict $value] || $value != $value || abs($value) > 1e30} {
            error "$source: $name = '$value' is not a finite number"
        }
        dict set result $name [expr {double($value)}]
    }
    return $result
}

# A run fails on any ngspice error, on an error line of the deck's own and
# on a stopped analysis. A singular-matrix warning that gmin stepping
# recovers is not a failure.
proc modelparams::check_log {text source} {
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error} $line]
                || [regexp -nocase {timestep too small|simulation\(s\) aborted} $line]} {
            error "$source: [string trim $line]"
        }
    }
}

# Children's user and system time from the shell's 'times', second line.
proc modelparams::cpu_seconds {text} {
    set lines [lmap line [split [string trim $text] \n] {string trim $line}]
    if {[llength $lines] != 2} {
        error "cpu time: 'times' gave [llength $lines] lines"
    }
    set total 0.0
    foreach field [lindex $lines 1] {
        if {![regexp {^(\d+)m([\d.]+)s$} $field -> minutes seconds]} {
            error "cpu time: '$field' is not a time"
        }
        set total [expr {$total + 60.0 * $minutes + $seconds}]
    }
    if {[llength [lindex $lines 1]] != 2} {
        error "cpu time: 'times' gave no user and system pair"
    }
    return $total
}

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------
# The run's header and netlist follow the title line. Parents and bench
# fixtures are included from the project, because only leaf cells stand in
# the netlist.
proc modelparams::compose {deck header netlist} {
    variable root
    variable solver_decks
    set path [file join $root benches $deck.sp]
    if {![file exists $path]} {
        error "$deck: no deck $path"
    }
    set handle [open $path r]
    set lines [split [read $handle] \n]
    close $handle
    set text [list [lindex $lines 0] ".include $header" ".include $netlist"]
    if {$deck in $solver_decks} {
        lappend text ".option klu rshunt=1e12"
    }
    foreach line [lrange $lines 1 end] {
        if {[regexp {^\.include\s+((circuits|benches)/\S+)\s*$} $line -> include]} {
            set line ".include [file join $root $include]"
        }
        lappend text $line
    }
    return [join $text \n]
}

proc modelparams::spiceinit {folder} {
    variable root
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
    set handle [open [file join $folder .spiceinit] w]
    puts $handle "set num_threads=1"
    puts $handle "set ng_nomodcheck"
    foreach osdi {mosvar psp103 psp103_nqs r3_cmc} {
        puts $handle "osdi [file join $models $osdi.osdi]"
    }
    puts $handle "setcs sourcepath = ( \$sourcepath '$root' )"
    close $handle
}

# Runs one deck in the folder. Returns a dict: figures, cpu_s, log.
proc modelparams::simulate {context deck names} {
    set folder [dict get $context folder]
    set text [compose $deck [dict get $context header] [dict get $context netlist]]
    set handle [open [file join $folder $deck.sp] w]
    puts $handle $text
    close $handle
    set script "ngspice -b $deck.sp > $deck.log 2>&1; status=\$?; times > $deck.times; exit \$status"
    if {[catch {exec sh -c "cd '$folder' && $script"} message]} {
        error "$deck: ngspice failed at [dict get $context corner]: $message"
    }
    set handle [open [file join $folder $deck.log] r]
    set log [read $handle]
    close $handle
    set handle [open [file join $folder $deck.times] r]
    set times [read $handle]
    close $handle
    check_log $log $deck
    return [dict create figures [figures $log $names $deck] cpu_s [cpu_seconds $times] log $log]
}

# ------------------------------------------------------------------------------
# Parameters from figures
# ------------------------------------------------------------------------------
proc modelparams::opamp1 {figures} {
    dict with figures {}
    if {$gbw_mhz <= 0.0} {
        error "model_opamp1: opamp1 has no unity-gain crossing"
    }
    return [dict create a1 [expr {10.0 ** ($loop_gain_db / 20.0)}] gbw1 [expr {1e6 * $gbw_mhz}]]
}

# The offset bench prints the input that holds x1 balanced at DAC1 codes 3
# and 4, and the model adds its offset at the input, so the two differ in
# sign. That input also holds DAC1's unit errors at midscale, the mean of
# the two codes' levels, which the model takes again from the unit weights;
# they are taken out of offset_v so that the model's balance at codes 3 and
# 4 lands on the bench's.
proc modelparams::offset {figures weights full_scale} {
    lassign $weights w0 w1 w2 w3 w4 w5 w6
    set midscale [expr {$full_scale / 7.0 * ($w0 + $w1 + $w2 - $w4 - $w5 - $w6)}]
    return [dict create offset_v [expr {-1e-3 * [dict get $figures input_offset_mv] + $midscale}]]
}

proc modelparams::rc_corner {figures} {
    variable rin_c1_nominal
    set product [expr {1e-9 * [dict get $figures rin_c1_ns]}]
    if {$product <= 0.0} {
        error "model_dac: Rin*C1 = $product s is not positive"
    }
    return [expr {$product / $rin_c1_nominal}]
}

# Node g's pole, measured with v and VG2 held, carries the corner's RC
# shift: an RC product larger by the corner's RC factor makes the pole lower
# by the same factor, so the pole is multiplied by it (its time constant
# divided). Ra and the DAC3 units are then scaled together until the design
# makes that pole, which leaves the local loop gain K*Ga/(Ga + Gb) and
# DAC3's share alone. cpg, a few femtofarads, would go negative under the
# pole's mismatch. DAC3's own RC delay is in td3, which is why the node pole
# and not the pole seen from DAC3's switches is taken.
proc modelparams::g1_pole {circuit figures rc_corner} {
    dict with circuit {}
    set pole [expr {[dict get $figures sp_node_magnitude] * $rc_corner}]
    if {$pole <= 0.0} {
        error "g1_pole: node pole $pole is not positive"
    }
    set design [expr {(1.0 / $ra + 7.0 / $ru3) / (($cg + $cpg) * $fs)}]
    set factor [expr {$pole / $design}]
    return [dict create ra [expr {$ra / $factor}] ru3 [expr {$ru3 / $factor}] \
        pole $pole factor $factor]
}

proc modelparams::weights {figures dac} {
    set weights {}
    for {set k 0} {$k < 7} {incr k} {
        set weight [dict get $figures ${dac}_weight$k]
        if {$weight <= 0.0} {
            error "model_dac: $dac unit $k has weight $weight"
        }
        lappend weights $weight
    }
    set mean [expr {[tcl::mathop::+ {*}$weights] / 7.0}]
    if {abs($mean - 1.0) > 1e-5} {
        error "model_dac: $dac weights have mean $mean, not 1"
    }
    return $weights
}

proc modelparams::thresholds {figures} {
    set thresholds {}
    for {set k 0} {$k < 7} {incr k} {
        lappend thresholds [expr {1e-3 * [dict get $figures threshold${k}_mv]}]
    }
    return $thresholds
}

# DAC1 sets td, DAC3 follows it by td3, and DAC2 switches td2 after the
# half period. Rise and fall are averaged.
proc modelparams::delays {figures} {
    variable ts
    dict with figures {}
    foreach name {dac1_rise_ns dac1_fall_ns dac3_rise_ns dac3_fall_ns dac2_rise_ns dac2_fall_ns} {
        if {[set $name] <= 0.0} {
            error "model_delay: $name = [set $name] is not after its edge"
        }
    }
    set dac1 [expr {0.5e-9 * ($dac1_rise_ns + $dac1_fall_ns) / $ts}]
    set dac3 [expr {0.5e-9 * ($dac3_rise_ns + $dac3_fall_ns) / $ts}]
    set dac2 [expr {0.5e-9 * ($dac2_rise_ns + $dac2_fall_ns) / $ts}]
    return [dict create td $dac1 td3 [expr {$dac3 - $dac1}] td2 [expr {$dac2 - 0.5}]]
}

proc modelparams::noise {figures} {
    set density [expr {1e-9 * [dict get $figures noise_nv_rthz]}]
    if {$density <= 0.0} {
        error "model_noise: noise density $density is not positive"
    }
    return $density
}

# A swing of 0 marks an amplifier that did not reverse with its drive.
proc modelparams::swings {figures} {
    set result [dict create]
    foreach {name key} {swing1_mv swing1_v swing2_mv swing2_v} {
        set value [dict get $figures $name]
        if {$value < 50.0} {
            error "model_swing: $name = $value is below 50 mV"
        }
        dict set result $key [expr {1e-3 * $value}]
    }
    return $result
}

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------
# The run's folder, header, netlist, corner and seed from the command
# bench's environment.
proc modelparams::context {} {
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "model parameters: $name is not set"
        }
    }
    set seed 1
    if {[info exists ::env(SIGNOFF_SEED)] && $::env(SIGNOFF_SEED) ne ""} {
        set seed $::env(SIGNOFF_SEED)
        if {![string is integer -strict $seed]} {
            error "model parameters: SIGNOFF_SEED '$seed' is not an integer"
        }
    }
    return [dict create folder $::env(SIGNOFF_DIR) header $::env(SIGNOFF_HEADER) \
        netlist $::env(SIGNOFF_NETLIST) corner $::env(SIGNOFF_CORNER) seed $seed]
}

# Runs every deck and returns a dict: params (the parameter file's entries),
# figures (deck -> figures), cpu (deck -> seconds) and pole (measured and
# normalised).
proc modelparams::collect {context} {
    variable decks
    spiceinit [dict get $context folder]
    set figures [dict create]
    set cpu [dict create]
    foreach {deck names} $decks {
        set run [simulate $context $deck $names]
        dict set figures $deck [dict get $run figures]
        dict set cpu $deck [dict get $run cpu_s]
    }
    return [assemble $figures $cpu [dict get $context seed]]
}

proc modelparams::assemble {figures cpu seed} {
    variable design
    set circuit [dict merge [loop::circuit_defaults] $design]
    set circuit [dict merge $circuit [opamp1 [dict get $figures model_opamp1]]]
    set circuit [loop::ota2_from_figures $circuit [dict get $figures ota2_params]]
    set circuit [dict merge $circuit [delays [dict get $figures model_delay]]]
    set rc [rc_corner [dict get $figures model_dac]]
    set pole [g1_pole $circuit [dict get $figures g1_pole] $rc]
    dict set circuit ra [dict get $pole ra]
    dict set circuit ru3 [dict get $pole ru3]
    dict set circuit weights [weights [dict get $figures model_dac] dac1]
    set offset [offset [dict get $figures offset] [dict get $circuit weights] [dict get $circuit full_scale]]
    set params [dict merge $circuit [dict create \
        weights2     [weights [dict get $figures model_dac] dac2] \
        weights3     [weights [dict get $figures model_dac] dac3] \
        thresholds   [thresholds [dict get $figures model_quantizer]] \
        noise_v_rthz [noise [dict get $figures model_noise]] \
        rc_corner    $rc \
        seed         $seed] \
        $offset [swings [dict get $figures model_swing]]]
    check $params
    return [dict create params $params figures $figures cpu $cpu pole $pole]
}

# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------
proc modelparams::keys {} {
    variable extra_keys
    return [concat [dict keys [loop::circuit_defaults]] $extra_keys]
}

proc modelparams::check {params} {
    set known [keys]
    foreach name [dict keys $params] {
        if {$name ni $known} {
            error "model parameters: unknown entry $name"
        }
    }
    foreach name $known {
        if {![dict exists $params $name]} {
            error "model parameters: entry $name is missing"
        }
    }
    set circuit [dict filter $params script {name value} {expr {$name ni {weights2 weights3 thresholds
        offset_v noise_v_rthz swing1_v swing2_v rc_corner seed}}}]
    loop::check_circuit $circuit
    foreach name {weights2 weights3 thresholds} {
        if {[llength [dict get $params $name]] != 7} {
            error "model parameters: $name holds [llength [dict get $params $name]] values, 7 expected"
        }
    }
    foreach name {weights2 weights3 thresholds offset_v noise_v_rthz swing1_v swing2_v rc_corner seed} {
        foreach value [dict get $params $name] {
            if {![string is double -strict $value] || $value != $value || abs($value) > 1e30} {
                error "model parameters: $name holds '$value'"
            }
        }
    }
    if {![string is integer -strict [dict get $params seed]]} {
        error "model parameters: seed '[dict get $params seed]' is not an integer"
    }
}

proc modelparams::text {params comments} {
    check $params
    set lines [lmap comment $comments {string cat "# " $comment}]
    foreach name [keys] {
        set values [lmap value [dict get $params $name] {
            if {$name eq "seed"} { set value } else { format %.9g $value }
        }]
        lappend lines [format "%-16s %s" $name [join $values " "]]
    }
    return "[join $lines \n]\n"
}

proc modelparams::write {path params comments} {
    set handle [open $path w]
    puts -nonewline $handle [text $params $comments]
    close $handle
    return $path
}

# ------------------------------------------------------------------------------
# Printed figures
# ------------------------------------------------------------------------------
# Every parameter, in units that carry their prefix in the name, then the
# measured and normalised G1 pole and each deck's CPU time.
proc modelparams::report {result} {
    set params [dict get $result params]
    set lines {}
    set scales {
        fs fs_mhz 1e-6  full_scale full_scale_v 1  quantizer_range quantizer_range_v 1
        levels levels 1  rin rin_kohm 1e-3  ru1 ru1_kohm 1e-3  c1 c1_pf 1e12  cp1 cp1_ff 1e15
        a1 a1 1  gbw1 gbw1_mhz 1e-6  r2 r2_kohm 1e-3  cff cff_pf 1e12  c2 c2_ff 1e15
        cvg cvg_ff 1e15  ru2 ru2_kohm 1e-3  dac2_sign dac2_sign 1  ra ra_kohm 1e-3
        cg cg_ff 1e15  cpg cpg_ff 1e15  ru3 ru3_kohm 1e-3  dac3_sign dac3_sign 1
        cu cu_ff 1e15  cu_sign cu_sign 1  ru ru_kohm 1e-3  ru_sign ru_sign 1
        gm gm_ms 1e3  go go_us 1e6  cin cin_ff 1e15  cout cout_ff 1e15
        fnd fnd_mhz 1e-6  fnd2 fnd2_mhz 1e-6  cq cq_ff 1e15  cv cv_ff 1e15
        td td_ts 1  td3 td3_ts 1  td2 td2_ts 1  rc rc 1
        offset_v offset_mv 1e3  noise_v_rthz noise_nv_rthz 1e9
        swing1_v swing1_mv 1e3  swing2_v swing2_mv 1e3  rc_corner rc_corner 1  seed seed 1
    }
    foreach {name label scale} $scales {
        lappend lines [format "%s = %.6g" $label [expr {$scale * [dict get $params $name]}]]
    }
    foreach {name label scale} {weights dac1_weight 1 weights2 dac2_weight 1
                                weights3 dac3_weight 1 thresholds threshold_mv 1e3} {
        set k 0
        foreach value [dict get $params $name] {
            set entry [expr {$label eq "threshold_mv" ? "threshold${k}_mv" : "$label$k"}]
            lappend lines [format "%s = %.6g" $entry [expr {$scale * $value}]]
            incr k
        }
    }
    set measured [dict get $result figures g1_pole sp_node_magnitude]
    lappend lines [format "sp_node_measured = %.6g" $measured]
    lappend lines [format "sp_node_nominal_rc = %.6g" [dict get $result pole pole]]
    lappend lines [format "g1_conductance_scale = %.6g" [dict get $result pole factor]]
    set total 0.0
    dict for {deck seconds} [dict get $result cpu] {
        lappend lines [format "%s_cpu_s = %.3g" $deck $seconds]
        set total [expr {$total + $seconds}]
    }
    lappend lines [format "parameter_cpu_s = %.4g" $total]
    return $lines
}

# ------------------------------------------------------------------------------
# Model figures
# ------------------------------------------------------------------------------
proc modelparams::finite {name value} {
    if {![string is double -strict $value] || $value != $value || abs($value) > 1e30} {
        error "model: $name '$value' is not a finite number"
    }
    return $value
}

# The lower of the two SNDRs, each a finite number.
proc modelparams::worst_sndr {first second} {
    finite SNDR $first
    finite SNDR $second
    return [expr {min($first, $second)}]
}

# Test-mode word (mV) against the offset given to the model (V), in mV.
proc modelparams::word_error_mv {word_mv offset_v} {
    foreach value [list $word_mv $offset_v] {
        if {![string is double -strict $value] || $value != $value || abs($value) > 1e30} {
            error "model: offset '$value' is not a finite number"
        }
    }
    return [expr {abs($word_mv - 1e3 * $offset_v)}]
}

# ------------------------------------------------------------------------------
# Test mode
# ------------------------------------------------------------------------------
namespace eval modelparams {
    variable test_figures {operating_us test_us pin_us}
}

# Gain from opamp1's offset to the code in test mode against that in
# operation. The virtual ground sees Rin and DAC1 in operation, and Rin/2
# from the shorted taps and DAC1 in test mode, so with both conductances
# taken against that of Rin
#   gain = (tap + dac) / (1 + dac),  tap = g_tap/g_in,  dac = g1/g_in
proc modelparams::test_gain {tap dac} {
    foreach value [list $tap $dac] {
        finite "conductance ratio" $value
        if {$value <= 0.0} {
            error "model: conductance ratio $value is not positive"
        }
    }
    return [expr {($tap + $dac) / (1.0 + $dac)}]
}

# The model's own ratios: Rin/2 against Rin is 2, and DAC1's units against
# Rin with its source.
proc modelparams::model_ratios {params} {
    set rin [dict get $params rin]
    set ru1 [dict get $params ru1]
    set weights [dict get $params weights]
    foreach value [concat $rin $ru1 $weights] {
        finite conductance $value
    }
    if {$rin <= 0.0 || $ru1 <= 0.0 || [llength $weights] != 7} {
        error "model: rin $rin, ru1 $ru1 or the seven DAC1 weights are not a network"
    }
    set g_in [expr {1.0 / $rin}]
    set g_tap [expr {2.0 / $rin}]
    set g1 [expr {[tcl::mathop::+ {*}$weights] / $ru1}]
    return [dict create tap [expr {$g_tap / $g_in}] dac [expr {$g1 / $g_in}]]
}

# The circuit's ratios from the test-mode deck: the conductance at the
# virtual ground with TEST low (g_in + g1) and high (g_tap + g1), and that
# of the pins with their source (g_in).
proc modelparams::circuit_ratios {figures} {
    variable test_figures
    foreach name $test_figures {
        if {![dict exists $figures $name]} {
            error "model_test: no figure $name"
        }
        finite $name [dict get $figures $name]
    }
    dict with figures {}
    set g1 [expr {$operating_us - $pin_us}]
    set g_tap [expr {$test_us - $g1}]
    if {$pin_us <= 0.0 || $g1 <= 0.0 || $g_tap <= 0.0} {
        error "model_test: conductances of $operating_us, $test_us and $pin_us uS are not a network"
    }
    return [dict create tap [expr {$g_tap / $pin_us}] dac [expr {$g1 / $pin_us}]]
}

# Lines of the circuit's test-mode figures beside the model's.
proc modelparams::test_report {figures params} {
    set circuit [circuit_ratios $figures]
    set model [model_ratios $params]
    set gain [test_gain [dict get $circuit tap] [dict get $circuit dac]]
    set model_gain [test_gain [dict get $model tap] [dict get $model dac]]
    return [list \
        [format "test_gain = %.5f" $gain] \
        [format "model_test_gain = %.5f" $model_gain] \
        [format "test_gain_error_pct = %.3f" [expr {100.0 * ($model_gain / $gain - 1.0)}]] \
        [format "tap_ratio = %.5f" [dict get $circuit tap]] \
        [format "model_tap_ratio = %.5f" [dict get $model tap]] \
        [format "dac_ratio = %.5f" [dict get $circuit dac]] \
        [format "model_dac_ratio = %.5f" [dict get $model dac]] \
        [format "vg_operating_us = %.4f" [dict get $figures operating_us]] \
        [format "vg_test_us = %.4f" [dict get $figures test_us]] \
        [format "pin_us = %.4f" [dict get $figures pin_us]]]
}

# Model mean against the transistors' mean, % of the full-scale peak.
proc modelparams::agreement_pct {model transistors full_scale} {
    foreach value [list $model $transistors $full_scale] {
        if {![string is double -strict $value] || $value != $value || abs($value) > 1e30} {
            error "model: mean '$value' is not a finite number"
        }
    }
    if {$full_scale <= 0.0} {
        error "model: full scale $full_scale is not positive"
    }
    return [expr {100.0 * ($model - $transistors) / $full_scale}]
}
