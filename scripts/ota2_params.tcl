# ==============================================================================
# ota2_params.tcl        ota2 transconductor parameters from its deck
# ==============================================================================
# Usage: tclsh scripts/ota2_params.tcl CORNER FOLDER
package require Tcl 8.6

namespace eval ota2params {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable figures {gm_ms go_us cin_ff cout_ff gm_lag_deg gm_droop quantizer_cin_ff
                      loaded_gain_db ugf_mhz idd_ma}
    variable cells {ota2 loop_network comparator reference_ladder clock_driver}
}

# ------------------------------------------------------------------------------
# Figures printed as "name = number"
# ------------------------------------------------------------------------------
proc ota2params::parse {text} {
    variable figures
    set result [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([a-z0-9_]+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict set result $name $value
        }
    }
    foreach name $figures {
        if {![dict exists $result $name]} {
            error "ota2_params: no figure $name"
        }
        set value [dict get $result $name]
        if {![string is double -strict $value] || $value != $value || abs($value) > 1e30} {
            error "ota2_params: $name = '$value' is not a finite number"
        }
    }
    return $result
}

# ------------------------------------------------------------------------------
# Corner header
# ------------------------------------------------------------------------------
# Corners come from the locked limits file, which holds [[corner]] tables of
# plain key = value lines.
proc ota2params::corner {name} {
    variable root
    set handle [open [file join $root signoff rotdsm.limits.toml] r]
    set text [read $handle]
    close $handle
    set corners {}
    set inside 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            if {$inside} { lappend corners $current }
            set inside [expr {$line eq {[[corner]]}}]
            set current [dict create]
            continue
        }
        if {$inside && [regexp {^(\w+)\s*=\s*"?([^"]*)"?$} $line -> key value]} {
            dict set current $key $value
        }
    }
    if {$inside} { lappend corners $current }
    foreach entry $corners {
        if {[dict get $entry name] eq $name} {
            return [dict merge [dict create res typ cap typ hbt typ] $entry]
        }
    }
    error "ota2_params: no corner $name"
}

proc ota2params::header {corner} {
    variable root
    variable cells
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set process [dict get $corner process]
    set lines {}
    foreach {lib section} [list cornerMOSlv.lib mos_$process cornerMOShv.lib mos_$process \
            cornerRES.lib res_[dict get $corner res] cornerCAP.lib cap_[dict get $corner cap] \
            cornerHBT.lib hbt_[dict get $corner hbt] cornerDIO.lib dio_$process] {
        lappend lines ".lib [file join $models $lib] $section"
    }
    lappend lines ".option seed=1 method=gear reltol=1e-4" \
        ".temp [dict get $corner temp]" ".param vdd=[dict get $corner vdd]"
    foreach cell $cells {
        lappend lines ".include [file join $root circuits $cell.sp]"
    }
    return [join $lines \n]
}

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------
proc ota2params::run {corner_name folder} {
    variable root
    set corner [corner $corner_name]
    file mkdir $folder
    set handle [open [file join $root benches ota2_params.sp] r]
    set deck [split [read $handle] \n]
    close $handle
    set handle [open [file join $folder run.sp] w]
    puts $handle [lindex $deck 0]
    puts $handle [header $corner]
    puts $handle [join [lrange $deck 1 end] \n]
    close $handle

    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
    set handle [open [file join $folder .spiceinit] w]
    puts $handle "set num_threads=1"
    puts $handle "set ng_nomodcheck"
    foreach osdi {mosvar psp103 psp103_nqs r3_cmc} {
        puts $handle "osdi [file join $models $osdi.osdi]"
    }
    puts $handle "setcs sourcepath = ( \$sourcepath '$root' )"
    close $handle

    set log [file join $folder run.log]
    if {[catch {exec sh -c "cd '$folder' && ngspice -b run.sp > run.log 2>&1"} message]} {
        error "ota2_params: ngspice failed at $corner_name: $message"
    }
    set handle [open $log r]
    set text [read $handle]
    close $handle
    return [parse $text]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lassign $argv corner folder
    if {$folder eq ""} {
        puts stderr "usage: tclsh scripts/ota2_params.tcl CORNER FOLDER"
        exit 2
    }
    set result [ota2params::run $corner $folder]
    foreach name $ota2params::figures {
        puts "$name = [dict get $result $name]"
    }
}
