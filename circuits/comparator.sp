* ==============================================================================
* comparator.sp        StrongARM comparator with SR latch and retiming
* ==============================================================================
.subckt comparator inp inn refp refn ck ckb q qb d db vdd vss

* ------------------------------------------------------------------------------
* StrongARM
* ------------------------------------------------------------------------------
* The clocked switch sits above the input pairs and their sources stay at vss.
* A tail switch below them would swing the common source by about 0.5 V at
* every edge and kick the inputs, and the signal and ladder sides settle from
* such a kick differently, which moved the outer thresholds by 30 mV or more.
Xinp       pairn  inp    vss    vss  sg13_lv_nmos w=3u   l=0.6u   $ WL for offset, L past the halo roll-off
Xrefn      pairn  refn   vss    vss  sg13_lv_nmos w=3u   l=0.6u   $ matches the signal pair
Xinn       pairp  inn    vss    vss  sg13_lv_nmos w=3u   l=0.6u   $ WL for offset, L past the halo roll-off
Xrefp      pairp  refp   vss    vss  sg13_lv_nmos w=3u   l=0.6u   $ matches the signal pair

* clocked switches
Xswitchn   drainn ck     pairn  vss  sg13_lv_nmos w=10u  l=0.13u  $ wide, keeps the pairs out of triode
Xswitchp   drainp ck     pairp  vss  sg13_lv_nmos w=10u  l=0.13u  $ wide, keeps the pairs out of triode

* kick compensation
* The pair drains rise when the switches close and lift every input gate a
* little. Each MOS capacitor on ckb draws back about the same charge.
Xcompinp   ckb    inp    ckb    vss  sg13_lv_nmos w=1.5u l=0.3u   $ cancels the drain kick, tt to ff
Xcompinn   ckb    inn    ckb    vss  sg13_lv_nmos w=1.5u l=0.3u   $ cancels the drain kick, tt to ff
Xcomprefp  ckb    refp   ckb    vss  sg13_lv_nmos w=1.5u l=0.3u   $ cancels the drain kick, tt to ff
Xcomprefn  ckb    refn   ckb    vss  sg13_lv_nmos w=1.5u l=0.3u   $ cancels the drain kick, tt to ff

* cross-coupled latch
Xlatchn_n  latchn latchp drainn vss  sg13_lv_nmos w=2u   l=0.3u   $ L=0.3 has the lower Vth at slow_cold
Xlatchp_n  latchp latchn drainp vss  sg13_lv_nmos w=2u   l=0.3u   $ L=0.3 has the lower Vth at slow_cold
Xlatchn_p  latchn latchp vdd    vdd  sg13_lv_pmos w=2u   l=0.13u  $ restores the losing side
Xlatchp_p  latchp latchn vdd    vdd  sg13_lv_pmos w=2u   l=0.13u  $ restores the losing side

* precharge
Xpren      latchn ck     vdd    vdd  sg13_lv_pmos w=1u   l=0.13u  $ resets within the low half
Xprep      latchp ck     vdd    vdd  sg13_lv_pmos w=1u   l=0.13u  $ resets within the low half
Xpredn     drainn ck     vdd    vdd  sg13_lv_pmos w=1u   l=0.13u  $ clears the latch memory
Xpredp     drainp ck     vdd    vdd  sg13_lv_pmos w=1u   l=0.13u  $ clears the latch memory

* integration capacitors
* The pair drains sit at vss when the switches close, and the charge they
* take from drainn and drainp turned the latch NMOS on at once, so their
* mismatch reached the threshold almost unattenuated. The extra charge here
* holds drainn and drainp higher, so the pairs integrate before the latch
* NMOS conduct.
XCdrainn   drainn vss           cap_cmim w=3.65u l=3.65u           $ 20 fF, 0.1 ns of the delay budget
XCdrainp   drainp vss           cap_cmim w=3.65u l=3.65u           $ 20 fF, 0.1 ns of the delay budget

* ------------------------------------------------------------------------------
* SR latch
* ------------------------------------------------------------------------------
* Buffer the StrongARM outputs before the latch. A gate driven directly by
* them loads each side by an amount that depends on the stored bit, which
* showed as a few mV of hysteresis.
Xsetp      set    latchn vdd    vdd  sg13_lv_pmos w=0.5u l=0.13u  $ weak pull-up, ignores the common-mode dip
Xsetn      set    latchn vss    vss  sg13_lv_nmos w=1u   l=0.13u  $ light load on the StrongARM
Xresetp    reset  latchp vdd    vdd  sg13_lv_pmos w=0.5u l=0.13u  $ weak pull-up, ignores the common-mode dip
Xresetn    reset  latchp vss    vss  sg13_lv_nmos w=1u   l=0.13u  $ light load on the StrongARM

* cross-coupled NOR pair
Xstatebp1  stateb1 set    vdd     vdd  sg13_lv_pmos w=2u   l=0.13u  $ series pull-up, sets the slow edge
Xstatebp2  stateb  state  stateb1 vdd  sg13_lv_pmos w=2u   l=0.13u  $ series pull-up, sets the slow edge
Xstatebn1  stateb  set    vss     vss  sg13_lv_nmos w=1u   l=0.13u  $ fast pull-down
Xstatebn2  stateb  state  vss     vss  sg13_lv_nmos w=0.5u l=0.13u  $ holding only
Xstatep1   state1  reset  vdd     vdd  sg13_lv_pmos w=2u   l=0.13u  $ series pull-up, sets the slow edge
Xstatep2   state   stateb state1  vdd  sg13_lv_pmos w=2u   l=0.13u  $ series pull-up, sets the slow edge
Xstaten1   state   reset  vss     vss  sg13_lv_nmos w=1u   l=0.13u  $ fast pull-down
Xstaten2   state   stateb vss     vss  sg13_lv_nmos w=0.5u l=0.13u  $ holding only

* ------------------------------------------------------------------------------
* DAC drivers
* ------------------------------------------------------------------------------
Xqp        q      stateb vdd    vdd  sg13_lv_pmos w=4u   l=0.13u  $ DAC1 and DAC3 switch gates, about 100 fF
Xqn        q      stateb vss    vss  sg13_lv_nmos w=2u   l=0.13u  $ DAC1 and DAC3 switch gates, about 100 fF
Xqbp       qb     state  vdd    vdd  sg13_lv_pmos w=4u   l=0.13u  $ DAC1 and DAC3 switch gates, about 100 fF
Xqbn       qb     state  vss    vss  sg13_lv_nmos w=2u   l=0.13u  $ DAC1 and DAC3 switch gates, about 100 fF

* ------------------------------------------------------------------------------
* Retiming latch
* ------------------------------------------------------------------------------
* transparent while ck is low
Xpassn     hold   ckb    q      vss  sg13_lv_nmos w=1u   l=0.13u  $ transmission gate
Xpassp     hold   ck     q      vdd  sg13_lv_pmos w=1u   l=0.13u  $ transmission gate
Xkeepp     hold   db     vdd    vdd  sg13_lv_pmos w=0.3u l=0.5u   $ weak keeper, the gate overrides it
Xkeepn     hold   db     vss    vss  sg13_lv_nmos w=0.3u l=0.5u   $ weak keeper, the gate overrides it
Xdbp       db     hold   vdd    vdd  sg13_lv_pmos w=2u   l=0.13u  $ 25 fF of DAC2 switch gates
Xdbn       db     hold   vss    vss  sg13_lv_nmos w=1u   l=0.13u  $ 25 fF of DAC2 switch gates
Xdp        d      db     vdd    vdd  sg13_lv_pmos w=2u   l=0.13u  $ 25 fF of DAC2 switch gates
Xdn        d      db     vss    vss  sg13_lv_nmos w=1u   l=0.13u  $ 25 fF of DAC2 switch gates
.ends comparator
