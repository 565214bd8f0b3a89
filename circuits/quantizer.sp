* ==============================================================================
* quantizer.sp        3-bit flash quantizer
* ==============================================================================
.subckt quantizer vp vn clk vrefp vrefn
+ q0 q1 q2 q3 q4 q5 q6
+ qb0 qb1 qb2 qb3 qb4 qb5 qb6
+ d0 d1 d2 d3 d4 d5 d6
+ db0 db1 db2 db3 db4 db5 db6
+ vdd vss

* ------------------------------------------------------------------------------
* Clock and thresholds
* ------------------------------------------------------------------------------
Xclock     clk ck ckb vdd vss  clock_driver
Xladder    vrefp vrefn t4 t5 t6 t7 t8 t9 t10 vss  reference_ladder

* ------------------------------------------------------------------------------
* Comparators
* ------------------------------------------------------------------------------
* comparator k compares vp - vn with t(4+k) - t(10-k)
Xcomp0     vp vn t4  t10 ck ckb q0 qb0 d0 db0 vdd vss  comparator
Xcomp1     vp vn t5  t9  ck ckb q1 qb1 d1 db1 vdd vss  comparator
Xcomp2     vp vn t6  t8  ck ckb q2 qb2 d2 db2 vdd vss  comparator
Xcomp3     vp vn t7  t7  ck ckb q3 qb3 d3 db3 vdd vss  comparator
Xcomp4     vp vn t8  t6  ck ckb q4 qb4 d4 db4 vdd vss  comparator
Xcomp5     vp vn t9  t5  ck ckb q5 qb5 d5 db5 vdd vss  comparator
Xcomp6     vp vn t10 t4  ck ckb q6 qb6 d6 db6 vdd vss  comparator

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
XCWck      ck   vss  cparasitic c=40f    $ spine past 7 comparators
XCWckb     ckb  vss  cparasitic c=20f    $ spine past 7 retiming latches
XCWvp      vp   vss  cparasitic c=20f    $ input bus to 7 comparators
XCWvn      vn   vss  cparasitic c=20f    $ input bus to 7 comparators
XCWt4      t4   vss  cparasitic c=10f    $ tap to its two comparators
XCWt5      t5   vss  cparasitic c=10f    $ tap to its two comparators
XCWt6      t6   vss  cparasitic c=10f    $ tap to its two comparators
XCWt7      t7   vss  cparasitic c=10f    $ tap to its two comparators
XCWt8      t8   vss  cparasitic c=10f    $ tap to its two comparators
XCWt9      t9   vss  cparasitic c=10f    $ tap to its two comparators
XCWt10     t10  vss  cparasitic c=10f    $ tap to its two comparators

* outputs, routed to DAC1, DAC2 and DAC3
XCWq0      q0   vss  cparasitic c=20f    $ route to DAC1 and DAC3
XCWqb0     qb0  vss  cparasitic c=20f    $ route to DAC1 and DAC3
XCWd0      d0   vss  cparasitic c=10f    $ route to DAC2
XCWdb0     db0  vss  cparasitic c=10f    $ route to DAC2
XCWq1      q1   vss  cparasitic c=20f    $ route to DAC1 and DAC3
XCWqb1     qb1  vss  cparasitic c=20f    $ route to DAC1 and DAC3
XCWd1      d1   vss  cparasitic c=10f    $ route to DAC2
XCWdb1     db1  vss  cparasitic c=10f    $ route to DAC2
XCWq2      q2   vss  cparasitic c=20f    $ route to DAC1 and DAC3
XCWqb2     qb2  vss  cparasitic c=20f    $ route to DAC1 and DAC3
XCWd2      d2   vss  cparasitic c=10f    $ route to DAC2
XCWdb2     db2  vss  cparasitic c=10f    $ route to DAC2
XCWq3      q3   vss  cparasitic c=20f    $ route to DAC1 and DAC3
XCWqb3     qb3  vss  cparasitic c=20f    $ route to DAC1 and DAC3
XCWd3      d3   vss  cparasitic c=10f    $ route to DAC2
XCWdb3     db3  vss  cparasitic c=10f    $ route to DAC2
XCWq4      q4   vss  cparasitic c=20f    $ route to DAC1 and DAC3
XCWqb4     qb4  vss  cparasitic c=20f    $ route to DAC1 and DAC3
XCWd4      d4   vss  cparasitic c=10f    $ route to DAC2
XCWdb4     db4  vss  cparasitic c=10f    $ route to DAC2
XCWq5      q5   vss  cparasitic c=20f    $ route to DAC1 and DAC3
XCWqb5     qb5  vss  cparasitic c=20f    $ route to DAC1 and DAC3
XCWd5      d5   vss  cparasitic c=10f    $ route to DAC2
XCWdb5     db5  vss  cparasitic c=10f    $ route to DAC2
XCWq6      q6   vss  cparasitic c=20f    $ route to DAC1 and DAC3
XCWqb6     qb6  vss  cparasitic c=20f    $ route to DAC1 and DAC3
XCWd6      d6   vss  cparasitic c=10f    $ route to DAC2
XCWdb6     db6  vss  cparasitic c=10f    $ route to DAC2
.ends quantizer
