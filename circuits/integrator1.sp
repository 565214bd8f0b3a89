* ==============================================================================
* integrator1.sp        First active-RC integrator
* ==============================================================================
.subckt integrator1 inp inn x1p x1n test q0 q1 q2 q3 q4 q5 q6
+ qb0 qb1 qb2 qb3 qb4 qb5 qb6 vrefp vrefn vcm ib rst vdd vss

Xopamp     vgp vgn x1p x1n vcm ib vdd vss opamp1
Xnetwork   inp inn vgp vgn x1p x1n test q0 q1 q2 q3 q4 q5 q6
+          qb0 qb1 qb2 qb3 qb4 qb5 qb6 vrefp vrefn rst vdd vss input_network
.ends integrator1
