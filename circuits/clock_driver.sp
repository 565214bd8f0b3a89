* ==============================================================================
* clock_driver.sp        Clock buffers for the flash comparators
* ==============================================================================
.subckt clock_driver clk ck ckb vdd vss

* ------------------------------------------------------------------------------
* ck, in phase
* ------------------------------------------------------------------------------
Xfirstp    clkn   clk    vdd    vdd  sg13_lv_pmos w=2u   l=0.13u  $ fanout 4 into the ck stage
Xfirstn    clkn   clk    vss    vss  sg13_lv_nmos w=1u   l=0.13u  $ fanout 4 into the ck stage
Xckp       ck     clkn   vdd    vdd  sg13_lv_pmos w=8u   l=0.13u  $ 7 comparators, about 200 fF
Xckn       ck     clkn   vss    vss  sg13_lv_nmos w=4u   l=0.13u  $ 7 comparators, about 200 fF

* ------------------------------------------------------------------------------
* ckb, inverted
* ------------------------------------------------------------------------------
* One stage, so ckb leads ck and the retiming latch closes before the
* comparator starts its decision.
Xckbp      ckb    clk    vdd    vdd  sg13_lv_pmos w=1u   l=0.13u  $ 7 pass-gate NMOS, about 30 fF
Xckbn      ckb    clk    vss    vss  sg13_lv_nmos w=0.5u l=0.13u  $ 7 pass-gate NMOS, about 30 fF
.ends clock_driver
