* ==============================================================================
* integrator2.sp        Second integrator with the G1 path
* ==============================================================================
.subckt integrator2 x1p x1n inp inn vp vn q0 q1 q2 q3 q4 q5 q6 qb0 qb1 qb2 qb3 qb4 qb5 qb6
+ d0 d1 d2 d3 d4 d5 d6 db0 db1 db2 db3 db4 db5 db6 vrefp vrefn vcm ib rst vdd vss

Xota       vg2p vg2n vp vn vcm ib vdd vss ota2
Xnetwork   x1p x1n inp inn vg2p vg2n vp vn vp vn q0 q1 q2 q3 q4 q5 q6 qb0 qb1 qb2 qb3 qb4 qb5 qb6
+          d0 d1 d2 d3 d4 d5 d6 db0 db1 db2 db3 db4 db5 db6 vrefp vrefn rst vdd vss loop_network

* wire loads
XCWvg2p    vg2p vss cparasitic c=5f                $ ota2 inputs to the network
XCWvg2n    vg2n vss cparasitic c=5f                $ ota2 inputs to the network
XCWvp      vp   vss cparasitic c=10f               $ ota2 outputs to Ra and C2
XCWvn      vn   vss cparasitic c=10f               $ ota2 outputs to Ra and C2
XCWinp     inp  vss cparasitic c=20f               $ pin run to the feedforward
XCWinn     inn  vss cparasitic c=20f               $ pin run to the feedforward
.ends integrator2
