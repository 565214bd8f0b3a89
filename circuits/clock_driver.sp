* ==============================================================================
* clock_driver.sp        Clock buffers for the flash comparators
* ==============================================================================
.subckt clock_driver clk ck ckb vdd vss

* ------------------------------------------------------------------------------
* ck, in phase
* ------------------------------------------------------------------------------
Xfirstp    clkn   clk    vdd    vdd  sg13_lv_pmos w=4u   l=0.13u  $ fanout 4 into the ck stage
Xfirstn    clkn   clk    vss    vss  sg13_lv_nmos w=2u   l=0.13u  $ fanout 4 into the ck stage
Xckp       ck     clkn   vdd    vdd  sg13_lv_pmos w=16u  l=0.13u  $ 7 comparators, 300 fF
Xckn       ck     clkn   vss    vss  sg13_lv_nmos w=8u   l=0.13u  $ 7 comparators, 300 fF

* ------------------------------------------------------------------------------
* ckb, inverted
* ------------------------------------------------------------------------------
* One weak stage from clk. The slow ckb fall ends while ck rises, which is
* when the kick compensation in each comparator has to act. A faster or a
* later ckb moved the outer thresholds by 4 to 6 mV.
Xckbp      ckb    clk    vdd    vdd  sg13_lv_pmos w=3u   l=0.13u  $ slow on purpose, edge timed against ck
Xckbn      ckb    clk    vss    vss  sg13_lv_nmos w=1.5u l=0.13u  $ slow on purpose, edge timed against ck
.ends clock_driver
