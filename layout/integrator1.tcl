# ==============================================================================
# integrator1.tcl        First active-RC integrator, assembly
# ==============================================================================
proc draw_integrator1 {} {
    set network(x) 0.0
    set opamp(x) 300.0
    lay::place input_network network $network(x) 0
    lay::place opamp1 opamp $opamp(x) 0

    # --------------------------------------------------------------------------
    # Links below both cells
    # --------------------------------------------------------------------------
    # Each link drops both trunks on metal4 to its own metal5 strap.
    set y -3.0
    foreach {net pin} {vgp inp vgn inn x1p outp x1n outn vdd vdd vss vss} {
        lassign [dict get $lay::kept(input_network) $net] x1 low1
        lassign [dict get $lay::kept(opamp1) $pin] x2 low2
        set x1 [expr {$x1 + $network(x)}]
        set x2 [expr {$x2 + $opamp(x)}]
        lay::wire m4 $x1 $low1 $x1 [expr {$y - 0.4}] 0.6
        lay::wire m4 $x2 $low2 $x2 [expr {$y - 0.4}] 0.6
        lay::wire m5 [expr {$x1 - 0.4}] $y [expr {$x2 + 0.4}] $y 0.8
        lay::via via4 $x1 $y 0.4 0.4
        lay::via via4 $x2 $y 0.4 0.4
        set y [expr {$y - 1.6}]
    }

    # --------------------------------------------------------------------------
    # Ports
    # --------------------------------------------------------------------------
    set ports {}
    foreach net {inp inn x1p x1n test rst vrefp vrefn vdd vss} {
        lappend ports $net input_network $net
    }
    foreach k {0 1 2 3 4 5 6} {
        lappend ports q$k input_network q$k qb$k input_network qb$k
    }
    lappend ports vcm opamp1 vcm ib opamp1 ib
    foreach {port cell net} $ports {
        lassign [dict get $lay::kept($cell) $net] x low high
        set x [expr {$x + ($cell eq "opamp1" ? $opamp(x) : $network(x))}]
        lay::label $port m4 [expr {$x - 0.3}] [expr {$high - 0.4}] [expr {$x + 0.3}] [expr {$high + 0.4}]
    }
}
