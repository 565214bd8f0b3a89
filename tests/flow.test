# ==============================================================================
# flow.test        Readers of the flow script and the VCD toggle counter
# ==============================================================================
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root flow run.tcl]
source [file join $root flow activity.tcl]

set checks {[WARNING STA-0450] virtual clock SCLK can not be propagated.
slack setup slow = 3.6702
slack hold slow = 0.3472
slack setup fast = 3.8666
slack hold fast = 0.1103
Startpoint: q[1] (input port clocked by CLK)
antenna_nets = 0}

# ------------------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------------------
test flow-1 "flow: four slacks read" {
    dict get [flow::slacks $checks {slow fast}] "hold fast"
} 0.1103

test flow-2 "flow: worst is the least, hold at fast" {
    flow::worst [flow::slacks $checks {slow fast}]
} 0.1103

test flow-3 "flow: worst found in either order, and a negative one wins" {
    list [flow::worst {{setup slow} -0.2 {hold fast} 0.1}] \
         [flow::worst {{hold fast} 0.1 {setup slow} -0.2}]
} {-0.2 -0.2}

test flow-4 "flow: a missing corner fails" {
    fails {flow::slacks [string map {"slack hold fast = 0.1103" ""} $checks] {slow fast}}
} 1

test flow-5 "flow: a slack printed twice fails" {
    fails {flow::slacks "$checks\nslack setup slow = 1.0" {slow fast}}
} 1

test flow-6 "flow: an infinite or garbled slack fails" {
    list [fails {flow::slacks [string map {0.3472 INF} $checks] {slow fast}}] \
         [fails {flow::slacks [string map {0.3472 nan} $checks] {slow fast}}] \
         [fails {flow::slacks [string map {0.3472 1e30} $checks] {slow fast}}] \
         [fails {flow::slacks [string map {0.3472 0.3x} $checks] {slow fast}}]
} {1 1 1 1}

# ------------------------------------------------------------------------------
# Counts
# ------------------------------------------------------------------------------
test flow-7 "flow: antenna count" {
    flow::count "$checks\n" {^antenna_nets = (\S+)$} "antenna nets"
} 0

test flow-8 "flow: DRC count from the deck's log" {
    flow::count "M1.a: 0\nM2.b: 3\nNumber of DRC errors: 3\nRuntime in seconds: 11.1" \
        {^Number of DRC errors: (\S+)$} "DRC errors"
} 3

test flow-9 "flow: a missing, repeated or garbled count fails" {
    set pattern {^Number of DRC errors: (\S+)$}
    list [fails {flow::count "M1.a: 0" $pattern DRC}] \
         [fails {flow::count "Number of DRC errors: 0\nNumber of DRC errors: 0" $pattern DRC}] \
         [fails {flow::count "Number of DRC errors: many" $pattern DRC}] \
         [fails {flow::count "Number of DRC errors: -1" $pattern DRC}]
} {1 1 1 1}

# ------------------------------------------------------------------------------
# Router markers
# ------------------------------------------------------------------------------
set markers {violation type: Short
    srcs: net12 net40
    bbox = ( 10.2, 4.1 ) - ( 10.4, 4.3 ) on Layer Metal2
violation type: Metal2 spacing
    srcs: net7 PIN/VDD
    bbox = ( 20.0, 8.2 ) - ( 20.1, 8.4 ) on Layer Metal2}

test flow-10 "flow: two router markers" {
    flow::router_markers $markers
} 2

test flow-11 "flow: an empty report has none" {
    flow::router_markers "\n"
} 0

test flow-12 "flow: a report that holds text but no marker fails" {
    fails {flow::router_markers "bbox = ( 1, 2 ) - ( 3, 4 )"}
} 1

# ------------------------------------------------------------------------------
# Power
# ------------------------------------------------------------------------------
set power {annotated operation = 147 nets, 966 pins
Total                  1.51e-04   6.38e-05   9.96e-07   2.15e-04 100.0%
power operation slow = 0.2153
power operation fast = 0.3277
power operation typ = 0.2672}

test flow-13 "flow: power at three corners" {
    flow::powers $power operation {slow fast typ}
} {slow 0.2153 fast 0.3277 typ 0.2672}

test flow-14 "flow: a missing corner or an empty report fails" {
    list [fails {flow::powers [string map {"power operation typ = 0.2672" ""} $power] operation {slow fast typ}}] \
         [fails {flow::powers "" operation {slow fast typ}}]
} {1 1}

test flow-15 "flow: a repeated corner, an extra corner or another run's power fails" {
    list [fails {flow::powers "$power\npower operation slow = 0.3" operation {slow fast typ}}] \
         [fails {flow::powers "$power\npower operation cold = 0.3" operation {slow fast typ}}] \
         [fails {flow::powers $power test {slow fast typ}}]
} {1 1 1}

test flow-16 "flow: a garbled, negative or non-finite power fails" {
    list [fails {flow::powers [string map {0.3277 nan} $power] operation {slow fast typ}}] \
         [fails {flow::powers [string map {0.3277 inf} $power] operation {slow fast typ}}] \
         [fails {flow::powers [string map {0.3277 -0.1} $power] operation {slow fast typ}}] \
         [fails {flow::powers [string map {0.3277 0.3x} $power] operation {slow fast typ}}] \
         [fails {flow::powers [string map {"= 0.3277" "="} $power] operation {slow fast typ}}]
} {1 1 1 1 1}

# ------------------------------------------------------------------------------
# VCD toggle counts
# ------------------------------------------------------------------------------
# 100 ns from the first to the last time stamp. clk toggles every 10 ns and
# is high half the time. step counts 0, 1, 2, 3 at 0, 30, 60 and 90 ns, so
# step[0] changes three times and is high 40 ns, and step[1] changes once and
# is high 40 ns. gated_clk pulses once, 20 ns high, and the signal outside
# the scope and the real variable are left out.
set vcd {$date today $end
$timescale 1ns $end
$scope module bench $end
$var wire 1 ! other $end
$scope module dut $end
$var wire 1 " clk $end
$var wire 2 # step [1:0] $end
$var real 64 $ level $end
$scope module gate $end
$var wire 1 % gated_clk $end
$upscope $end
$upscope $end
$upscope $end
$enddefinitions $end
#0
$dumpvars
0!
0"
b0 #
r0.5 $
0%
$end
#10
1"
1!
#20
0"
0!
#30
1"
b1 #
1%
#40
0"
#50
1"
0%
r0.25 $
#60
0"
b10 #
#70
1"
#80
0"
#90
1"
b11 #
#100
0"
}

proc bit_of {record name} {
    dict get [dict get $record bits] $name
}

test flow-17 "flow: VCD span and the scope's bits" {
    set record [activity::read_vcd $vcd bench.dut]
    list [format %.3g [dict get $record seconds]] [lsort [dict keys [dict get $record bits]]]
} {1e-07 {clk gate.gated_clk {step[0]} {step[1]}}}

test flow-18 "flow: transitions and high time of a clock and a counter" {
    set record [activity::read_vcd $vcd bench.dut]
    set result {}
    foreach name {clk {step[0]} {step[1]} gate.gated_clk} {
        lassign [bit_of $record $name] transitions high
        lappend result $transitions [format %.3g $high]
    }
    set result
} {10 5e-08 3 4e-08 1 4e-08 2 2e-08}

test flow-19 "flow: a vector's bits follow its range in either direction" {
    set text [string map {{step [1:0]} {step [0:1]}} $vcd]
    set record [activity::read_vcd $text bench.dut]
    list [lindex [bit_of $record {step[1]}] 0] [lindex [bit_of $record {step[0]}] 0]
} {3 1}

test flow-20 "flow: changes to and from x are not transitions" {
    set text [string map {"#40\n0\"" "#40\nx\"" "#50\n1\"" "#50\n0\""} $vcd]
    lassign [bit_of [activity::read_vcd $text bench.dut] clk] transitions high
    list $transitions [format %.3g $high]
} {7 4e-08}

test flow-21 "flow: a scope without variables, or a missing header, fails" {
    list [fails {activity::read_vcd $vcd bench.nothing}] \
         [fails {activity::read_vcd [string map {"$enddefinitions $end" ""} $vcd] bench.dut}] \
         [fails {activity::read_vcd [string map {"$timescale 1ns $end" ""} $vcd] bench.dut}]
} {1 1 1}

test flow-22 "flow: a garbled change, time stamp or range fails" {
    list [fails {activity::read_vcd [string map {"b10 #" "b1q0 #"} $vcd] bench.dut}] \
         [fails {activity::read_vcd [string map {"#60" "#6x"} $vcd] bench.dut}] \
         [fails {activity::read_vcd [string map {"#60" "#45"} $vcd] bench.dut}] \
         [fails {activity::read_vcd [string map {"step \[1:0\]" "step \[2:0\]"} $vcd] bench.dut}] \
         [fails {activity::read_vcd "$vcd\n?\"" bench.dut}]
} {1 1 1 1 1}

test flow-23 "flow: a record without time, or empty, fails" {
    set header [string range $vcd 0 [string first "#0" $vcd]-1]
    list [fails {activity::read_vcd "$header#0\n0\"" bench.dut}] \
         [fails {activity::read_vcd "" bench.dut}]
} {1 1}

cleanupTests
