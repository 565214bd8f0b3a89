* ==============================================================================
* rotdsm.sp        Third-order CT delta-sigma modulator, top level
* ==============================================================================
.subckt rotdsm inp inn vrefp vrefn vcm ibias clk test rst q0 q1 q2 q3 q4 q5 q6 vdd vss

Xbias      ibias ib1 ib2 vdd vss bias

Xint1      inp inn x1p x1n test q0 q1 q2 q3 q4 q5 q6
+          qb0 qb1 qb2 qb3 qb4 qb5 qb6 vrefp vrefn vcm ib1 rst vdd vss integrator1

Xint2      x1p x1n inp inn vp vn q0 q1 q2 q3 q4 q5 q6 qb0 qb1 qb2 qb3 qb4 qb5 qb6
+          d0 d1 d2 d3 d4 d5 d6 db0 db1 db2 db3 db4 db5 db6
+          vrefp vrefn vcm ib2 rst vdd vss integrator2

Xquant     vp vn clk vrefp vrefn q0 q1 q2 q3 q4 q5 q6 qb0 qb1 qb2 qb3 qb4 qb5 qb6
+          d0 d1 d2 d3 d4 d5 d6 db0 db1 db2 db3 db4 db5 db6 vdd vss quantizer

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
XCWrefp    vrefp vss cparasitic c=60f      $ reference rail across the DACs
XCWrefn    vrefn vss cparasitic c=60f      $ reference rail across the DACs
XCWvcm     vcm   vss cparasitic c=20f      $ to both CMFB inputs
XCWx1p     x1p   vss cparasitic c=30f      $ integrator1 output to integrator2
XCWx1n     x1n   vss cparasitic c=30f      $ integrator1 output to integrator2
XCWib1     ib1   vss cparasitic c=10f      $ bias run to opamp1
XCWib2     ib2   vss cparasitic c=10f      $ bias run to ota2
XCWrst     rst   vss cparasitic c=40f      $ reset run to both integrators
.ends rotdsm
