# ==============================================================================
# run.tcl        OpenROAD flow of rotdsm_logic, slack, violations, power
# ==============================================================================
package require Tcl 8.6

namespace eval flow {
    variable root     [file dirname [file dirname [file normalize [info script]]]]
    variable corners  {slow fast}
    variable power_corners {slow fast typ}
    variable workloads {operation test}
    variable platform ihp-sg13g2
    variable design   rotdsm_logic
}

# ------------------------------------------------------------------------------
# Report readers
# ------------------------------------------------------------------------------
# Lines "slack setup CORNER = X" and "slack hold CORNER = X" from
# final_checks.tcl, exactly one of each for every corner. Returns a dict
# keyed by "setup CORNER" and "hold CORNER".
proc flow::slacks {text corners} {
    set slacks {}
    foreach line [split $text \n] {
        if {[regexp {^slack (setup|hold) (\S+) = (\S+)$} $line -> check corner value]} {
            if {[dict exists $slacks "$check $corner"]} {
                error "flow: slack $check $corner printed twice"
            }
            if {![string is double -strict $value] || $value != $value || abs($value) > 1e6} {
                error "flow: slack $check $corner = '$value'"
            }
            dict set slacks "$check $corner" $value
        }
    }
    foreach corner $corners {
        foreach check {setup hold} {
            if {![dict exists $slacks "$check $corner"]} {
                error "flow: no $check slack at $corner"
            }
        }
    }
    return $slacks
}

proc flow::worst {slacks} {
    set worst {}
    dict for {key value} $slacks {
        if {$worst eq "" || $value < $worst} {
            set worst $value
        }
    }
    if {$worst eq ""} {
        error "flow: no slack"
    }
    return $worst
}

# The one count that PATTERN (with one group) finds in the text.
proc flow::count {text pattern what} {
    set matches [regexp -all -inline -line $pattern $text]
    if {[llength $matches] != 2} {
        error "flow: [expr {[llength $matches] / 2}] lines give $what"
    }
    set value [lindex $matches 1]
    if {![string is integer -strict $value] || $value < 0} {
        error "flow: $what is '$value'"
    }
    return $value
}

# Lines "power ACTIVITY CORNER = MW" from power.tcl, exactly one for every
# corner. Returns a dict keyed by corner.
proc flow::powers {text activity corners} {
    set powers {}
    foreach line [split $text \n] {
        if {[regexp {^power (\S+) (\S+) = (.*)$} $line -> name corner value]} {
            if {$name ne $activity} {
                error "flow: power of $name in the $activity run"
            }
            if {[dict exists $powers $corner]} {
                error "flow: power $activity $corner printed twice"
            }
            if {![string is double -strict $value] || $value != $value || $value < 0 || $value > 1e3} {
                error "flow: power $activity $corner = '$value'"
            }
            dict set powers $corner $value
        }
    }
    foreach corner $corners {
        if {![dict exists $powers $corner]} {
            error "flow: no $activity power at $corner"
        }
    }
    if {[dict size $powers] != [llength $corners]} {
        error "flow: $activity power at corners other than $corners"
    }
    return $powers
}

# Markers in the detailed router's report; an empty report has none.
proc flow::router_markers {text} {
    set markers [regexp -all -line {^\s*violation type:} $text]
    if {$markers == 0 && [string trim $text] ne ""} {
        error "flow: the router's report holds no marker that can be read"
    }
    return $markers
}

proc flow::read_file {path} {
    if {![file exists $path]} {
        error "flow: $path is missing"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Runs a command with its output in LOG; a failure names the log.
proc flow::run {log args} {
    if {[catch {exec {*}$args >& $log} message]} {
        error "flow: '[lindex $args 0]' failed (see $log): $message"
    }
    return [read_file $log]
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
proc flow::main {} {
    variable root
    variable corners
    variable power_corners
    variable workloads
    variable platform
    variable design

    if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
        error "flow: SIGNOFF_DIR is not set"
    }
    set folder [file normalize [file join $::env(SIGNOFF_DIR) flow]]
    file delete -force $folder
    file mkdir $folder
    set flow_home $::env(FLOW_HOME)
    set make [list make -C $flow_home DESIGN_CONFIG=[file join $root flow config.mk] \
                  WORK_HOME=$folder NUM_CORES=2]
    set results [file join $folder results $platform $design base]
    set reports [file join $folder reports $platform $design base]

    # Workload records of the logic around the model
    set workload [file join $folder workload]
    file mkdir $workload
    file copy [file join $root model nominal.params] [file join $workload model.params]
    run [file join $workload verilator.log] verilator --binary --timing --trace -j 2 \
        -Wno-ZERODLY --timescale 1ns/1ps --top-module logic_workload \
        -Mdir [file join $workload obj] -MAKEFLAGS "OBJCACHE=" \
        [file join $root tests logic logic_workload.sv] \
        [file join $root model rotdsm_model.sv] \
        [file join $root rtl rotdsm_logic.sv]
    foreach name $workloads {
        set here [pwd]
        cd $workload
        set status [catch {run [file join $workload $name.log] [file join $workload obj Vlogic_workload] \
                               +case=$name +vcd=[file join $workload $name.vcd]} text]
        cd $here
        if {$status} {
            error $text
        }
        set failures [count $text {^failures = (\S+)$} "$name workload failures"]
        if {$failures != 0} {
            error "flow: the $name workload failed $failures times (see $workload/$name.log)"
        }
    }

    # Stock flow to the final layout
    run [file join $folder make.log] {*}$make finish

    # Slack at both corners and antennas on the final database
    set text [run [file join $folder checks.log] {*}$make run \
                  RUN_SCRIPT=[file join $root flow final_checks.tcl]]
    set worst [worst [slacks $text $corners]]
    set antennas [count $text {^antenna_nets = (\S+)$} "antenna nets"]
    set gates [count $text {^clock_gates = (\S+)$} "clock gates"]
    set unchecked [count $text {^unchecked_gate_checks = (\S+)$} "unchecked gate checks"]
    if {$gates == 0 || $unchecked != 0} {
        error "flow: $unchecked of the clock gating checks of $gates gates are not timed"
    }

    # Power with the default activity and with each workload's
    set power {}
    foreach activity [list default {*}$workloads] {
        set text [run [file join $folder power_$activity.log] env POWER_ACTIVITY=$activity \
                      WORKLOAD_DIR=$workload {*}$make run RUN_SCRIPT=[file join $root flow power.tcl]]
        dict set power $activity [powers $text $activity $power_corners]
    }

    # Router markers and the kit's rules on the GDS. Density rules are left
    # out because they apply to a finished tile, which this block is not.
    set markers [router_markers [read_file [file join $reports 5_route_drc.rpt]]]
    set text [run [file join $folder drc.log] klayout -zz \
                  -rd in_gds=[file join $results 6_final.gds] \
                  -rd report_file=[file join $folder drc.lyrdb] \
                  -rd densityRules=false -rd threads=1 \
                  -r [file join $flow_home platforms $platform drc sg13g2_maximal.lydrc]]
    set errors [count $text {^Number of DRC errors: (\S+)$} "DRC errors"]

    puts [format "slack_ns = %.3f" $worst]
    puts "violations = [expr {$markers + $antennas + $errors}]"
    puts "clock_gates = $gates"
    dict for {activity values} $power {
        dict for {corner value} $values {
            puts [format "power_%s_%s_mw = %.4f" $activity $corner $value]
        }
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {flow::main} message]} {
        puts stderr $message
        exit 1
    }
}
