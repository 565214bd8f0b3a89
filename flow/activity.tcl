# ==============================================================================
# activity.tcl        Toggle counts of one VCD scope
# ==============================================================================
package require Tcl 8.6

namespace eval activity {}

# ------------------------------------------------------------------------------
# VCD reader
# ------------------------------------------------------------------------------
# Reads the variables declared in SCOPE (a dotted path such as
# logic_workload.dut) and in the scopes below it, named relative to SCOPE
# (test_gate.gated_clk). Each bit of a vector is its own name (step[3]).
# Returns a dict with seconds, the span from the first to the last time
# stamp, and bits, a dict of bit name to {transitions high_seconds}. Only
# changes between 0 and 1 count as transitions; real variables are skipped.
proc activity::read_vcd {text scope} {
    set unit_seconds ""
    set path {}
    set names {}
    set header 1
    set lines [split $text \n]
    set count [llength $lines]
    set index 0

    # Header
    set keyword ""
    set words {}
    while {$header && $index < $count} {
        foreach word [regexp -all -inline {\S+} [lindex $lines $index]] {
            if {$keyword eq ""} {
                if {![string match {$*} $word]} {
                    error "activity: '$word' outside a VCD keyword"
                }
                set keyword $word
                set words {}
                if {$keyword eq {$enddefinitions}} {
                    set header 0
                }
            } elseif {$word eq {$end}} {
                set path [header_word $keyword $words $path $scope names unit_seconds]
                set keyword ""
            } else {
                lappend words $word
            }
        }
        incr index
    }
    if {$header} {
        error "activity: the VCD has no \$enddefinitions"
    }
    if {$unit_seconds eq ""} {
        error "activity: the VCD has no \$timescale"
    }
    if {[dict size $names] == 0} {
        error "activity: the VCD declares nothing in scope $scope"
    }

    # Value changes
    set first ""
    set now ""
    array set value {}
    array set rise {}
    array set transitions {}
    array set high {}
    for {} {$index < $count} {incr index} {
        set line [string trim [lindex $lines $index]]
        if {$line eq ""} continue
        set head [string index $line 0]
        if {$head eq "#"} {
            set stamp [string range $line 1 end]
            if {![string is wide -strict $stamp] || ($now ne "" && $stamp < $now)} {
                error "activity: time stamp '$line'"
            }
            if {$first eq ""} {
                set first $stamp
            }
            set now $stamp
            continue
        }
        if {$head in {0 1 x z X Z}} {
            set change [string tolower $head]
            set code [string range $line 1 end]
        } elseif {$head in {b B}} {
            if {![regexp {^[bB](\S+)\s+(\S+)$} $line -> change code]} {
                error "activity: value change '$line'"
            }
            set change [string tolower $change]
        } elseif {$head in {r R}} {
            continue
        } elseif {$head eq {$}} {
            if {$line ni {$dumpvars $dumpall $dumpon $dumpoff $end}} {
                error "activity: keyword '$line' among the value changes"
            }
            continue
        } else {
            error "activity: value change '$line'"
        }
        if {$now eq ""} {
            error "activity: a value change before the first time stamp"
        }
        if {![dict exists $names $code]} continue
        foreach item [dict get $names $code] {
            lassign $item name width bit_names
            if {$width == 1} {
                set bit_values [list $change]
            } else {
                if {![regexp {^[01xz]+$} $change]} {
                    error "activity: value '$change' of $name"
                }
                set padding [expr {[string index $change 0] eq "1" ? "0" : [string index $change 0]}]
                set bit_values [lreverse [split [string range \
                    "[string repeat $padding $width]$change" end-[expr {$width - 1}] end] ""]]
            }
            foreach bit $bit_names new $bit_values {
                if {![info exists value($bit)]} {
                    set transitions($bit) 0
                    set high($bit) 0
                } elseif {$value($bit) eq $new} {
                    continue
                } elseif {$value($bit) eq "1"} {
                    set high($bit) [expr {$high($bit) + $now - $rise($bit)}]
                    if {$new eq "0"} {
                        incr transitions($bit)
                    }
                } elseif {$value($bit) eq "0" && $new eq "1"} {
                    incr transitions($bit)
                }
                if {$new eq "1"} {
                    set rise($bit) $now
                }
                set value($bit) $new
            }
        }
    }
    if {$first eq "" || $now == $first} {
        error "activity: the VCD spans no time"
    }

    set result {}
    foreach bit [lsort [array names value]] {
        if {$value($bit) eq "1"} {
            set high($bit) [expr {$high($bit) + $now - $rise($bit)}]
        }
        dict set result $bit [list $transitions($bit) [expr {$high($bit) * $unit_seconds}]]
    }
    return [dict create seconds [expr {($now - $first) * $unit_seconds}] bits $result]
}

# One header keyword with its words; returns the scope path after it.
proc activity::header_word {keyword words path scope names_name unit_name} {
    upvar 1 $names_name names $unit_name unit_seconds
    switch -- $keyword {
        {$timescale} {
            if {![regexp {^([0-9]+)\s*(s|ms|us|ns|ps|fs)$} [join $words ""] -> number unit]} {
                error "activity: timescale '$words'"
            }
            set scale [dict get {s 1.0 ms 1e-3 us 1e-6 ns 1e-9 ps 1e-12 fs 1e-15} $unit]
            set unit_seconds [expr {$number * $scale}]
        }
        {$scope} {
            lappend path [lindex $words end]
        }
        {$upscope} {
            if {[llength $path] == 0} {
                error "activity: \$upscope without a scope"
            }
            set path [lrange $path 0 end-1]
        }
        {$var} {
            if {[llength $words] < 4} {
                error "activity: variable '$words'"
            }
            lassign $words kind width code name range
            set full [join $path .]
            if {$kind eq "real" || ($full ne $scope && ![string match "$scope.*" $full])} {
                return $path
            }
            if {![string is integer -strict $width] || $width < 1} {
                error "activity: width '$width' of $name"
            }
            set prefix [string range $full [string length $scope] end]
            set prefix [string trimleft $prefix .]
            set base [expr {$prefix eq "" ? $name : "$prefix.$name"}]
            if {$range eq "" && $width == 1} {
                set bit_names [list $base]
            } elseif {[regexp {^\[(-?[0-9]+)(?::(-?[0-9]+))?\]$} $range -> high low]} {
                if {$low eq ""} {
                    set low $high
                }
                if {abs($high - $low) + 1 != $width} {
                    error "activity: range $range of $name is not $width bits"
                }
                set step [expr {$high >= $low ? -1 : 1}]
                set bit_names {}
                for {set bit $low} {[llength $bit_names] < $width} {incr bit [expr {-$step}]} {
                    lappend bit_names "$base\[$bit\]"
                }
            } else {
                error "activity: range '$range' of $name"
            }
            dict lappend names $code [list $base $width $bit_names]
        }
    }
    return $path
}
