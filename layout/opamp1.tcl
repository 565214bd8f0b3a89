# ==============================================================================
# opamp1.tcl        Two-stage Miller op-amp of the first integrator
# ==============================================================================
proc draw_opamp1 {{pins 1}} {
    set x0 33.0
    set rowgap 1.5
    set nmos sg13_lv_nmos
    set pmos sg13_lv_pmos

    # --------------------------------------------------------------------------
    # Bias mirror: tail around the diode
    # --------------------------------------------------------------------------
    set drains [concat [lrepeat 10 tail] ib [lrepeat 10 tail]]
    set tail [dict merge {gen sg13_lv_nmos w 4 l 1} [lay::paired $drains ib vss]]
    set box [lay::row tail $x0 0 [list $tail]]

    # --------------------------------------------------------------------------
    # Output sinks, cross-coupled, and the CMFB tail
    # --------------------------------------------------------------------------
    set half {outp outn outn outp outp outn outn outp outp outn}
    set drains [concat $half [lrepeat 5 cmtail] [lreverse $half]]
    set sinks [dict merge {gen sg13_lv_nmos w 4 l 1} [lay::paired $drains ib vss]]
    set box [lay::row sinks $x0 [expr {[lindex $box 3] + $rowgap}] [list $sinks]]

    # --------------------------------------------------------------------------
    # Input pair, CMFB pair and trims
    # --------------------------------------------------------------------------
    set pair [dict merge {gen sg13_lv_nmos w 10 l 1 nf 20} \
        [lay::interdigit 10 gatep inp gaten inn tail]]
    set cmpair [dict merge {gen sg13_lv_nmos w 10 l 0.5 nf 4} \
        [lay::interdigit 2 cmsensed sense cmrefd vcm cmtail]]
    set trims [dict create gen $nmos w 5 l 0.5 nf 10 \
        regions {outp vss outp vss outp vss outn vss outn vss outn} \
        gates [lrepeat 10 cmfb]]
    set diode [dict create gen $nmos w 5 l 0.5 nf 1 regions {cmfb vss} gates {cmfb}]
    set segments [list [lay::dummy $nmos 10 1 vss] $pair [lay::dummy $nmos 10 1 vss] \
        [lay::dummy $nmos 10 0.5 vss] $cmpair [lay::dummy $nmos 10 0.5 vss] $trims $diode]
    set box [lay::row inputs $x0 [expr {[lindex $box 3] + $rowgap}] $segments]

    # --------------------------------------------------------------------------
    # PMOS: loads, output devices, CMFB loads
    # --------------------------------------------------------------------------
    set loads [dict merge {gen sg13_lv_pmos w 12 l 1 nf 20} \
        [lay::interdigit 10 gatep loadbias gaten loadbias vdd]]
    set outputs [dict merge {gen sg13_lv_pmos w 12 l 0.3 nf 20} \
        [lay::interdigit 10 outp gatep outn gaten vdd]]
    # Short fingers get a segment each, because the generator's gate contacts
    # of adjacent 0.2 um fingers sit closer than the metal1 space.
    set reference [dict create gen $pmos w 9 l 0.2 nf 1 regions {cmrefd vdd} gates {cmrefd}]
    set sensing [dict create gen $pmos w 9 l 0.2 nf 1 regions {vdd cmsensed} gates {cmsensed}]
    set mirror [dict create gen $pmos w 9 l 0.2 nf 1 regions {vdd cmfb} gates {cmsensed}]
    set segments [list [lay::dummy $pmos 12 1 vdd] $loads [lay::dummy $pmos 12 1 vdd] \
        [lay::dummy $pmos 12 0.3 vdd] $outputs [lay::dummy $pmos 12 0.3 vdd] \
        $reference $sensing $mirror]
    set box [lay::row pmos $x0 [expr {[lindex $box 3] + $rowgap + 1.0}] $segments vdd]

    # --------------------------------------------------------------------------
    # Resistors: load common mode, CM sense, Miller zero
    # --------------------------------------------------------------------------
    set resistors {}
    foreach {gen w l lower upper} {
        rhigh 0.5 12.3 gatep loadbias
        rhigh 0.5 30.6 outp  sense
        rppd  2   4.7  outp  millerp
        rppd  2   4.7  outn  millern
        rhigh 0.5 30.6 outn  sense
        rhigh 0.5 12.3 gaten loadbias
    } {
        lappend resistors [dict create gen $gen w $w l $l ends [list $lower $upper]]
    }
    set box [lay::row resistors [expr {$x0 + 2.0}] [expr {[lindex $box 3] + $rowgap + 1.0}] \
        $resistors "" 2.5]

    # --------------------------------------------------------------------------
    # Capacitors: Miller units cross-coupled, then damping and sense bypass
    # --------------------------------------------------------------------------
    set side 24.75
    set p [list $side $side gatep millerp]
    set n [list $side $side gaten millern]
    set box [lay::caprow miller0 [expr {$x0 + 2.0}] [expr {[lindex $box 3] + $rowgap}] \
        [list $p $n] m3 2.0 2.0]
    set box [lay::caprow miller1 [expr {$x0 + 2.0}] [expr {[lindex $box 3] + $rowgap}] \
        [list $n $p] m3 2.0 2.0]
    set box [lay::caprow small [expr {$x0 + 2.0}] [expr {[lindex $box 3] + $rowgap}] \
        {{14 14 gatep loadbias} {8 8 outp sense} {8 8 outn sense} {14 14 gaten loadbias}}]

    # --------------------------------------------------------------------------
    # Trunks
    # --------------------------------------------------------------------------
    set nets {vss vdd ib tail cmtail cmfb outp outn gatep gaten inp inn vcm sense
        cmsensed cmrefd loadbias millerp millern}
    set places {}
    set x 1.0
    foreach net $nets {
        lappend places $net $x
        set x [expr {$x + 1.6}]
    }
    lay::trunks $places {tail sinks inputs pmos resistors miller0 miller1 small}

    if {$pins} {
        foreach net {inp inn outp outn vcm ib vdd vss} {
            lay::pin $net
        }
    }
    lay::keep opamp1
}
