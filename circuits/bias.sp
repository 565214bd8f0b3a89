* ==============================================================================
* bias.sp        Amplifier bias currents from IBIAS
* ==============================================================================
.subckt bias ibias ib1 ib2 vdd vss

* ------------------------------------------------------------------------------
* NMOS mirror
* ------------------------------------------------------------------------------
Xdiode     ibias  ibias  vss    vss  sg13_lv_nmos w=4u   l=4u  $ 10 uA in, long for matching
Xsink      pgate  ibias  vss    vss  sg13_lv_nmos w=4u   l=4u  $ 1:1, long against drain mismatch

* ------------------------------------------------------------------------------
* PMOS mirror
* ------------------------------------------------------------------------------
Xpdiode    pgate  pgate  vdd    vdd  sg13_lv_pmos w=16u  l=4u  $ unit, low Vov for compliance
Xib1a      ib1    pgate  vdd    vdd  sg13_lv_pmos w=16u  l=4u  $ unit, 2 units give 20 uA
Xib1b      ib1    pgate  vdd    vdd  sg13_lv_pmos w=16u  l=4u  $ unit, 2 units give 20 uA
Xib2a      ib2    pgate  vdd    vdd  sg13_lv_pmos w=16u  l=4u  $ unit, 2 units give 20 uA
Xib2b      ib2    pgate  vdd    vdd  sg13_lv_pmos w=16u  l=4u  $ unit, 2 units give 20 uA
.ends bias
