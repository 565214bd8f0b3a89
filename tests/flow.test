# ==============================================================================
# flow.test        Slack, marker and count readers of the flow script
# ==============================================================================
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root flow run.tcl]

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

cleanupTests
