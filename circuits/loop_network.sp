* ==============================================================================
* loop_network.sp        R2, Cff, C2, feedforward, DAC2, DAC3 and G1
* ==============================================================================
.subckt loop_network x1p x1n inp inn vg2p vg2n vp vn g1p g1n q0 q1 q2 q3 q4 q5 q6
+ qb0 qb1 qb2 qb3 qb4 qb5 qb6 d0 d1 d2 d3 d4 d5 d6 db0 db1 db2 db3 db4 db5 db6
+ vrefp vrefn rst vdd vss

* C2's bottom plates take vp and vn, and Ra takes g1p and g1n; the parent ties
* them together, and g1_pole keeps them apart to open the G1 loop.

* ------------------------------------------------------------------------------
* Integrator
* ------------------------------------------------------------------------------
* side p
Xr2p       x1p      vg2p     vss      rppd         w=0.5u l=49.55u        $ R2 25.3 k, tau2 = R2 C2 fs
Xcffp      vg2p     x1p               cap_cmim     w=28.77u l=28.77u      $ Cff = 1.25 pF, bottom plate on x1, within opamp1's load
Xc2p0      vg2p     vn                cap_cmim     w=5.74u  l=5.74u       $ C2 unit of 50 fF, 13 of them, bottom plate on v
Xc2p1      vg2p     vn                cap_cmim     w=5.74u  l=5.74u       $ C2 unit of 50 fF, 13 of them, bottom plate on v
Xc2p2      vg2p     vn                cap_cmim     w=5.74u  l=5.74u       $ C2 unit of 50 fF, 13 of them, bottom plate on v
Xc2p3      vg2p     vn                cap_cmim     w=5.74u  l=5.74u       $ C2 unit of 50 fF, 13 of them, bottom plate on v
Xc2p4      vg2p     vn                cap_cmim     w=5.74u  l=5.74u       $ C2 unit of 50 fF, 13 of them, bottom plate on v
Xc2p5      vg2p     vn                cap_cmim     w=5.74u  l=5.74u       $ C2 unit of 50 fF, 13 of them, bottom plate on v
Xc2p6      vg2p     vn                cap_cmim     w=5.74u  l=5.74u       $ C2 unit of 50 fF, 13 of them, bottom plate on v
Xc2p7      vg2p     vn                cap_cmim     w=5.74u  l=5.74u       $ C2 unit of 50 fF, 13 of them, bottom plate on v
Xc2p8      vg2p     vn                cap_cmim     w=5.74u  l=5.74u       $ C2 unit of 50 fF, 13 of them, bottom plate on v
Xc2p9      vg2p     vn                cap_cmim     w=5.74u  l=5.74u       $ C2 unit of 50 fF, 13 of them, bottom plate on v
Xc2p10     vg2p     vn                cap_cmim     w=5.74u  l=5.74u       $ C2 unit of 50 fF, 13 of them, bottom plate on v
Xc2p11     vg2p     vn                cap_cmim     w=5.74u  l=5.74u       $ C2 unit of 50 fF, 13 of them, bottom plate on v
Xc2p12     vg2p     vn                cap_cmim     w=5.74u  l=5.74u       $ C2 unit of 50 fF, 13 of them, bottom plate on v

* side n
Xr2n       x1n      vg2n     vss      rppd         w=0.5u l=49.55u        $ R2 25.3 k, tau2 = R2 C2 fs
Xcffn      vg2n     x1n               cap_cmim     w=28.77u l=28.77u      $ Cff = 1.25 pF, bottom plate on x1, within opamp1's load
Xc2n0      vg2n     vp                cap_cmim     w=5.74u  l=5.74u       $ C2 unit of 50 fF, 13 of them, bottom plate on v
Xc2n1      vg2n     vp                cap_cmim     w=5.74u  l=5.74u       $ C2 unit of 50 fF, 13 of them, bottom plate on v
Xc2n2      vg2n     vp                cap_cmim     w=5.74u  l=5.74u       $ C2 unit of 50 fF, 13 of them, bottom plate on v
Xc2n3      vg2n     vp                cap_cmim     w=5.74u  l=5.74u       $ C2 unit of 50 fF, 13 of them, bottom plate on v
Xc2n4      vg2n     vp                cap_cmim     w=5.74u  l=5.74u       $ C2 unit of 50 fF, 13 of them, bottom plate on v
Xc2n5      vg2n     vp                cap_cmim     w=5.74u  l=5.74u       $ C2 unit of 50 fF, 13 of them, bottom plate on v
Xc2n6      vg2n     vp                cap_cmim     w=5.74u  l=5.74u       $ C2 unit of 50 fF, 13 of them, bottom plate on v
Xc2n7      vg2n     vp                cap_cmim     w=5.74u  l=5.74u       $ C2 unit of 50 fF, 13 of them, bottom plate on v
Xc2n8      vg2n     vp                cap_cmim     w=5.74u  l=5.74u       $ C2 unit of 50 fF, 13 of them, bottom plate on v
Xc2n9      vg2n     vp                cap_cmim     w=5.74u  l=5.74u       $ C2 unit of 50 fF, 13 of them, bottom plate on v
Xc2n10     vg2n     vp                cap_cmim     w=5.74u  l=5.74u       $ C2 unit of 50 fF, 13 of them, bottom plate on v
Xc2n11     vg2n     vp                cap_cmim     w=5.74u  l=5.74u       $ C2 unit of 50 fF, 13 of them, bottom plate on v
Xc2n12     vg2n     vp                cap_cmim     w=5.74u  l=5.74u       $ C2 unit of 50 fF, 13 of them, bottom plate on v

* ------------------------------------------------------------------------------
* Input feedforward
* ------------------------------------------------------------------------------
* Cu from the same side's pin and Ru from the other side's pin flatten the
* STF, which keeps a band-edge tone inside the quantizer's range.
* side p
Xcup0      vg2p     inp               cap_cmim     w=5.74u  l=5.74u       $ Cu unit of 50 fF, 3 of them, Cu/C2 = 3/13
Xcup1      vg2p     inp               cap_cmim     w=5.74u  l=5.74u       $ Cu unit of 50 fF, 3 of them, Cu/C2 = 3/13
Xcup2      vg2p     inp               cap_cmim     w=5.74u  l=5.74u       $ Cu unit of 50 fF, 3 of them, Cu/C2 = 3/13
Xrup_1     inn      rup_1    vss      rppd         w=0.5u l=75.56u        $ Ru 77.0 k in 2, from the other pin
Xrup_2     rup_1    vg2p     vss      rppd         w=0.5u l=75.56u        $ Ru 77.0 k in 2, from the other pin

* side n
Xcun0      vg2n     inn               cap_cmim     w=5.74u  l=5.74u       $ Cu unit of 50 fF, 3 of them, Cu/C2 = 3/13
Xcun1      vg2n     inn               cap_cmim     w=5.74u  l=5.74u       $ Cu unit of 50 fF, 3 of them, Cu/C2 = 3/13
Xcun2      vg2n     inn               cap_cmim     w=5.74u  l=5.74u       $ Cu unit of 50 fF, 3 of them, Cu/C2 = 3/13
Xrun_1     inp      run_1    vss      rppd         w=0.5u l=75.56u        $ Ru 77.0 k in 2, from the other pin
Xrun_2     run_1    vg2n     vss      rppd         w=0.5u l=75.56u        $ Ru 77.0 k in 2, from the other pin

* ------------------------------------------------------------------------------
* G1
* ------------------------------------------------------------------------------
* Gb/Ga = 3/13 with Cg/C2 = 16/13 sets the local loop gain to one.
* side p
Xrap       g1p      gp       vss      rppd         w=0.5u l=12.98u        $ Ra 6.73 k, node g pole at 3.5/Ts at tt
Xcgp0      vg2p     gp                cap_cmim     w=5.74u  l=5.74u       $ Cg unit of 50 fF, 16 of them for K = 16/13
Xcgp1      vg2p     gp                cap_cmim     w=5.74u  l=5.74u       $ Cg unit of 50 fF, 16 of them for K = 16/13
Xcgp2      vg2p     gp                cap_cmim     w=5.74u  l=5.74u       $ Cg unit of 50 fF, 16 of them for K = 16/13
Xcgp3      vg2p     gp                cap_cmim     w=5.74u  l=5.74u       $ Cg unit of 50 fF, 16 of them for K = 16/13
Xcgp4      vg2p     gp                cap_cmim     w=5.74u  l=5.74u       $ Cg unit of 50 fF, 16 of them for K = 16/13
Xcgp5      vg2p     gp                cap_cmim     w=5.74u  l=5.74u       $ Cg unit of 50 fF, 16 of them for K = 16/13
Xcgp6      vg2p     gp                cap_cmim     w=5.74u  l=5.74u       $ Cg unit of 50 fF, 16 of them for K = 16/13
Xcgp7      vg2p     gp                cap_cmim     w=5.74u  l=5.74u       $ Cg unit of 50 fF, 16 of them for K = 16/13
Xcgp8      vg2p     gp                cap_cmim     w=5.74u  l=5.74u       $ Cg unit of 50 fF, 16 of them for K = 16/13
Xcgp9      vg2p     gp                cap_cmim     w=5.74u  l=5.74u       $ Cg unit of 50 fF, 16 of them for K = 16/13
Xcgp10     vg2p     gp                cap_cmim     w=5.74u  l=5.74u       $ Cg unit of 50 fF, 16 of them for K = 16/13
Xcgp11     vg2p     gp                cap_cmim     w=5.74u  l=5.74u       $ Cg unit of 50 fF, 16 of them for K = 16/13
Xcgp12     vg2p     gp                cap_cmim     w=5.74u  l=5.74u       $ Cg unit of 50 fF, 16 of them for K = 16/13
Xcgp13     vg2p     gp                cap_cmim     w=5.74u  l=5.74u       $ Cg unit of 50 fF, 16 of them for K = 16/13
Xcgp14     vg2p     gp                cap_cmim     w=5.74u  l=5.74u       $ Cg unit of 50 fF, 16 of them for K = 16/13
Xcgp15     vg2p     gp                cap_cmim     w=5.74u  l=5.74u       $ Cg unit of 50 fF, 16 of them for K = 16/13
XCWgp      gp       vss               cparasitic   c=8f                   $ Cg bottom plate and wire

* side n
Xran       g1n      gn       vss      rppd         w=0.5u l=12.98u        $ Ra 6.73 k, node g pole at 3.5/Ts at tt
Xcgn0      vg2n     gn                cap_cmim     w=5.74u  l=5.74u       $ Cg unit of 50 fF, 16 of them for K = 16/13
Xcgn1      vg2n     gn                cap_cmim     w=5.74u  l=5.74u       $ Cg unit of 50 fF, 16 of them for K = 16/13
Xcgn2      vg2n     gn                cap_cmim     w=5.74u  l=5.74u       $ Cg unit of 50 fF, 16 of them for K = 16/13
Xcgn3      vg2n     gn                cap_cmim     w=5.74u  l=5.74u       $ Cg unit of 50 fF, 16 of them for K = 16/13
Xcgn4      vg2n     gn                cap_cmim     w=5.74u  l=5.74u       $ Cg unit of 50 fF, 16 of them for K = 16/13
Xcgn5      vg2n     gn                cap_cmim     w=5.74u  l=5.74u       $ Cg unit of 50 fF, 16 of them for K = 16/13
Xcgn6      vg2n     gn                cap_cmim     w=5.74u  l=5.74u       $ Cg unit of 50 fF, 16 of them for K = 16/13
Xcgn7      vg2n     gn                cap_cmim     w=5.74u  l=5.74u       $ Cg unit of 50 fF, 16 of them for K = 16/13
Xcgn8      vg2n     gn                cap_cmim     w=5.74u  l=5.74u       $ Cg unit of 50 fF, 16 of them for K = 16/13
Xcgn9      vg2n     gn                cap_cmim     w=5.74u  l=5.74u       $ Cg unit of 50 fF, 16 of them for K = 16/13
Xcgn10     vg2n     gn                cap_cmim     w=5.74u  l=5.74u       $ Cg unit of 50 fF, 16 of them for K = 16/13
Xcgn11     vg2n     gn                cap_cmim     w=5.74u  l=5.74u       $ Cg unit of 50 fF, 16 of them for K = 16/13
Xcgn12     vg2n     gn                cap_cmim     w=5.74u  l=5.74u       $ Cg unit of 50 fF, 16 of them for K = 16/13
Xcgn13     vg2n     gn                cap_cmim     w=5.74u  l=5.74u       $ Cg unit of 50 fF, 16 of them for K = 16/13
Xcgn14     vg2n     gn                cap_cmim     w=5.74u  l=5.74u       $ Cg unit of 50 fF, 16 of them for K = 16/13
Xcgn15     vg2n     gn                cap_cmim     w=5.74u  l=5.74u       $ Cg unit of 50 fF, 16 of them for K = 16/13
XCWgn      gn       vss               cparasitic   c=8f                   $ Cg bottom plate and wire

* Each DAC feeds its seven units into a summing node and reaches its target
* through one shared resistor, so the weight of a unit is 7*Rshared + Runit.
* Single rppd units of that weight would spread their current over several
* clock periods through their distributed capacitance.

* ------------------------------------------------------------------------------
* DAC3
* ------------------------------------------------------------------------------
* side p, switches gated by q_k
Xdac3p0p   dac3p0   q0       vrefp    vdd      sg13_lv_pmos w=4u l=0.13u           $ standard switch, under 0.1 % of the unit weight
Xdac3p0n   dac3p0   q0       vrefn    vss      sg13_lv_nmos w=2u l=0.13u           $ standard switch, under 0.1 % of the unit weight
Xdac3p1p   dac3p1   q1       vrefp    vdd      sg13_lv_pmos w=4u l=0.13u           $ standard switch, under 0.1 % of the unit weight
Xdac3p1n   dac3p1   q1       vrefn    vss      sg13_lv_nmos w=2u l=0.13u           $ standard switch, under 0.1 % of the unit weight
Xdac3p2p   dac3p2   q2       vrefp    vdd      sg13_lv_pmos w=4u l=0.13u           $ standard switch, under 0.1 % of the unit weight
Xdac3p2n   dac3p2   q2       vrefn    vss      sg13_lv_nmos w=2u l=0.13u           $ standard switch, under 0.1 % of the unit weight
Xdac3p3p   dac3p3   q3       vrefp    vdd      sg13_lv_pmos w=4u l=0.13u           $ standard switch, under 0.1 % of the unit weight
Xdac3p3n   dac3p3   q3       vrefn    vss      sg13_lv_nmos w=2u l=0.13u           $ standard switch, under 0.1 % of the unit weight
Xdac3p4p   dac3p4   q4       vrefp    vdd      sg13_lv_pmos w=4u l=0.13u           $ standard switch, under 0.1 % of the unit weight
Xdac3p4n   dac3p4   q4       vrefn    vss      sg13_lv_nmos w=2u l=0.13u           $ standard switch, under 0.1 % of the unit weight
Xdac3p5p   dac3p5   q5       vrefp    vdd      sg13_lv_pmos w=4u l=0.13u           $ standard switch, under 0.1 % of the unit weight
Xdac3p5n   dac3p5   q5       vrefn    vss      sg13_lv_nmos w=2u l=0.13u           $ standard switch, under 0.1 % of the unit weight
Xdac3p6p   dac3p6   q6       vrefp    vdd      sg13_lv_pmos w=4u l=0.13u           $ standard switch, under 0.1 % of the unit weight
Xdac3p6n   dac3p6   q6       vrefn    vss      sg13_lv_nmos w=2u l=0.13u           $ standard switch, under 0.1 % of the unit weight
Xdac3p0_1  dac3p0   dac3p0_1 vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac3p0_2  dac3p0_1 dac3p0_2 vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac3p0_3  dac3p0_2 dac3p0_3 vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac3p0_4  dac3p0_3 dac3p0_4 vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac3p0_5  dac3p0_4 dac3p0_5 vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac3p0_6  dac3p0_5 dac3sump vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac3p1_1  dac3p1   dac3p1_1 vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac3p1_2  dac3p1_1 dac3p1_2 vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac3p1_3  dac3p1_2 dac3p1_3 vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac3p1_4  dac3p1_3 dac3p1_4 vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac3p1_5  dac3p1_4 dac3p1_5 vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac3p1_6  dac3p1_5 dac3sump vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac3p2_1  dac3p2   dac3p2_1 vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac3p2_2  dac3p2_1 dac3p2_2 vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac3p2_3  dac3p2_2 dac3p2_3 vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac3p2_4  dac3p2_3 dac3p2_4 vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac3p2_5  dac3p2_4 dac3p2_5 vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac3p2_6  dac3p2_5 dac3sump vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac3p3_1  dac3p3   dac3p3_1 vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac3p3_2  dac3p3_1 dac3p3_2 vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac3p3_3  dac3p3_2 dac3p3_3 vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac3p3_4  dac3p3_3 dac3p3_4 vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac3p3_5  dac3p3_4 dac3p3_5 vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac3p3_6  dac3p3_5 dac3sump vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac3p4_1  dac3p4   dac3p4_1 vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac3p4_2  dac3p4_1 dac3p4_2 vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac3p4_3  dac3p4_2 dac3p4_3 vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac3p4_4  dac3p4_3 dac3p4_4 vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac3p4_5  dac3p4_4 dac3p4_5 vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac3p4_6  dac3p4_5 dac3sump vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac3p5_1  dac3p5   dac3p5_1 vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac3p5_2  dac3p5_1 dac3p5_2 vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac3p5_3  dac3p5_2 dac3p5_3 vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac3p5_4  dac3p5_3 dac3p5_4 vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac3p5_5  dac3p5_4 dac3p5_5 vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac3p5_6  dac3p5_5 dac3sump vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac3p6_1  dac3p6   dac3p6_1 vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac3p6_2  dac3p6_1 dac3p6_2 vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac3p6_3  dac3p6_2 dac3p6_3 vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac3p6_4  dac3p6_3 dac3p6_4 vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac3p6_5  dac3p6_4 dac3p6_5 vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac3p6_6  dac3p6_5 dac3sump vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac3sharedp_1 dac3sump gp       vss      rppd         w=0.5u l=47.31u        $ shared 24.2 k in 1, unit weight 204 k
XCWdac3p   dac3sump vss               cparasitic   c=3f                   $ summing node routing

* side n, switches gated by qb_k
Xdac3n0p   dac3n0   qb0      vrefp    vdd      sg13_lv_pmos w=4u l=0.13u           $ standard switch, under 0.1 % of the unit weight
Xdac3n0n   dac3n0   qb0      vrefn    vss      sg13_lv_nmos w=2u l=0.13u           $ standard switch, under 0.1 % of the unit weight
Xdac3n1p   dac3n1   qb1      vrefp    vdd      sg13_lv_pmos w=4u l=0.13u           $ standard switch, under 0.1 % of the unit weight
Xdac3n1n   dac3n1   qb1      vrefn    vss      sg13_lv_nmos w=2u l=0.13u           $ standard switch, under 0.1 % of the unit weight
Xdac3n2p   dac3n2   qb2      vrefp    vdd      sg13_lv_pmos w=4u l=0.13u           $ standard switch, under 0.1 % of the unit weight
Xdac3n2n   dac3n2   qb2      vrefn    vss      sg13_lv_nmos w=2u l=0.13u           $ standard switch, under 0.1 % of the unit weight
Xdac3n3p   dac3n3   qb3      vrefp    vdd      sg13_lv_pmos w=4u l=0.13u           $ standard switch, under 0.1 % of the unit weight
Xdac3n3n   dac3n3   qb3      vrefn    vss      sg13_lv_nmos w=2u l=0.13u           $ standard switch, under 0.1 % of the unit weight
Xdac3n4p   dac3n4   qb4      vrefp    vdd      sg13_lv_pmos w=4u l=0.13u           $ standard switch, under 0.1 % of the unit weight
Xdac3n4n   dac3n4   qb4      vrefn    vss      sg13_lv_nmos w=2u l=0.13u           $ standard switch, under 0.1 % of the unit weight
Xdac3n5p   dac3n5   qb5      vrefp    vdd      sg13_lv_pmos w=4u l=0.13u           $ standard switch, under 0.1 % of the unit weight
Xdac3n5n   dac3n5   qb5      vrefn    vss      sg13_lv_nmos w=2u l=0.13u           $ standard switch, under 0.1 % of the unit weight
Xdac3n6p   dac3n6   qb6      vrefp    vdd      sg13_lv_pmos w=4u l=0.13u           $ standard switch, under 0.1 % of the unit weight
Xdac3n6n   dac3n6   qb6      vrefn    vss      sg13_lv_nmos w=2u l=0.13u           $ standard switch, under 0.1 % of the unit weight
Xdac3n0_1  dac3n0   dac3n0_1 vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac3n0_2  dac3n0_1 dac3n0_2 vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac3n0_3  dac3n0_2 dac3n0_3 vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac3n0_4  dac3n0_3 dac3n0_4 vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac3n0_5  dac3n0_4 dac3n0_5 vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac3n0_6  dac3n0_5 dac3sumn vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac3n1_1  dac3n1   dac3n1_1 vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac3n1_2  dac3n1_1 dac3n1_2 vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac3n1_3  dac3n1_2 dac3n1_3 vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac3n1_4  dac3n1_3 dac3n1_4 vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac3n1_5  dac3n1_4 dac3n1_5 vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac3n1_6  dac3n1_5 dac3sumn vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac3n2_1  dac3n2   dac3n2_1 vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac3n2_2  dac3n2_1 dac3n2_2 vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac3n2_3  dac3n2_2 dac3n2_3 vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac3n2_4  dac3n2_3 dac3n2_4 vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac3n2_5  dac3n2_4 dac3n2_5 vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac3n2_6  dac3n2_5 dac3sumn vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac3n3_1  dac3n3   dac3n3_1 vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac3n3_2  dac3n3_1 dac3n3_2 vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac3n3_3  dac3n3_2 dac3n3_3 vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac3n3_4  dac3n3_3 dac3n3_4 vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac3n3_5  dac3n3_4 dac3n3_5 vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac3n3_6  dac3n3_5 dac3sumn vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac3n4_1  dac3n4   dac3n4_1 vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac3n4_2  dac3n4_1 dac3n4_2 vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac3n4_3  dac3n4_2 dac3n4_3 vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac3n4_4  dac3n4_3 dac3n4_4 vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac3n4_5  dac3n4_4 dac3n4_5 vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac3n4_6  dac3n4_5 dac3sumn vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac3n5_1  dac3n5   dac3n5_1 vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac3n5_2  dac3n5_1 dac3n5_2 vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac3n5_3  dac3n5_2 dac3n5_3 vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac3n5_4  dac3n5_3 dac3n5_4 vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac3n5_5  dac3n5_4 dac3n5_5 vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac3n5_6  dac3n5_5 dac3sumn vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac3n6_1  dac3n6   dac3n6_1 vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac3n6_2  dac3n6_1 dac3n6_2 vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac3n6_3  dac3n6_2 dac3n6_3 vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac3n6_4  dac3n6_3 dac3n6_4 vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac3n6_5  dac3n6_4 dac3n6_5 vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac3n6_6  dac3n6_5 dac3sumn vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac3sharedn_1 dac3sumn gn       vss      rppd         w=0.5u l=47.31u        $ shared 24.2 k in 1, unit weight 204 k
XCWdac3n   dac3sumn vss               cparasitic   c=3f                   $ summing node routing

* ------------------------------------------------------------------------------
* DAC2
* ------------------------------------------------------------------------------
* side p, switches gated by db_k
Xdac2p0p   dac2p0   db0      vrefp    vdd      sg13_lv_pmos w=4u l=0.13u           $ standard switch, under 0.1 % of the unit weight
Xdac2p0n   dac2p0   db0      vrefn    vss      sg13_lv_nmos w=2u l=0.13u           $ standard switch, under 0.1 % of the unit weight
Xdac2p1p   dac2p1   db1      vrefp    vdd      sg13_lv_pmos w=4u l=0.13u           $ standard switch, under 0.1 % of the unit weight
Xdac2p1n   dac2p1   db1      vrefn    vss      sg13_lv_nmos w=2u l=0.13u           $ standard switch, under 0.1 % of the unit weight
Xdac2p2p   dac2p2   db2      vrefp    vdd      sg13_lv_pmos w=4u l=0.13u           $ standard switch, under 0.1 % of the unit weight
Xdac2p2n   dac2p2   db2      vrefn    vss      sg13_lv_nmos w=2u l=0.13u           $ standard switch, under 0.1 % of the unit weight
Xdac2p3p   dac2p3   db3      vrefp    vdd      sg13_lv_pmos w=4u l=0.13u           $ standard switch, under 0.1 % of the unit weight
Xdac2p3n   dac2p3   db3      vrefn    vss      sg13_lv_nmos w=2u l=0.13u           $ standard switch, under 0.1 % of the unit weight
Xdac2p4p   dac2p4   db4      vrefp    vdd      sg13_lv_pmos w=4u l=0.13u           $ standard switch, under 0.1 % of the unit weight
Xdac2p4n   dac2p4   db4      vrefn    vss      sg13_lv_nmos w=2u l=0.13u           $ standard switch, under 0.1 % of the unit weight
Xdac2p5p   dac2p5   db5      vrefp    vdd      sg13_lv_pmos w=4u l=0.13u           $ standard switch, under 0.1 % of the unit weight
Xdac2p5n   dac2p5   db5      vrefn    vss      sg13_lv_nmos w=2u l=0.13u           $ standard switch, under 0.1 % of the unit weight
Xdac2p6p   dac2p6   db6      vrefp    vdd      sg13_lv_pmos w=4u l=0.13u           $ standard switch, under 0.1 % of the unit weight
Xdac2p6n   dac2p6   db6      vrefn    vss      sg13_lv_nmos w=2u l=0.13u           $ standard switch, under 0.1 % of the unit weight
Xdac2p0_1  dac2p0   dac2p0_1 vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac2p0_2  dac2p0_1 dac2p0_2 vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac2p0_3  dac2p0_2 dac2p0_3 vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac2p0_4  dac2p0_3 dac2p0_4 vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac2p0_5  dac2p0_4 dac2p0_5 vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac2p0_6  dac2p0_5 dac2sump vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac2p1_1  dac2p1   dac2p1_1 vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac2p1_2  dac2p1_1 dac2p1_2 vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac2p1_3  dac2p1_2 dac2p1_3 vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac2p1_4  dac2p1_3 dac2p1_4 vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac2p1_5  dac2p1_4 dac2p1_5 vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac2p1_6  dac2p1_5 dac2sump vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac2p2_1  dac2p2   dac2p2_1 vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac2p2_2  dac2p2_1 dac2p2_2 vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac2p2_3  dac2p2_2 dac2p2_3 vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac2p2_4  dac2p2_3 dac2p2_4 vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac2p2_5  dac2p2_4 dac2p2_5 vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac2p2_6  dac2p2_5 dac2sump vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac2p3_1  dac2p3   dac2p3_1 vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac2p3_2  dac2p3_1 dac2p3_2 vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac2p3_3  dac2p3_2 dac2p3_3 vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac2p3_4  dac2p3_3 dac2p3_4 vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac2p3_5  dac2p3_4 dac2p3_5 vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac2p3_6  dac2p3_5 dac2sump vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac2p4_1  dac2p4   dac2p4_1 vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac2p4_2  dac2p4_1 dac2p4_2 vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac2p4_3  dac2p4_2 dac2p4_3 vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac2p4_4  dac2p4_3 dac2p4_4 vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac2p4_5  dac2p4_4 dac2p4_5 vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac2p4_6  dac2p4_5 dac2sump vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac2p5_1  dac2p5   dac2p5_1 vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac2p5_2  dac2p5_1 dac2p5_2 vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac2p5_3  dac2p5_2 dac2p5_3 vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac2p5_4  dac2p5_3 dac2p5_4 vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac2p5_5  dac2p5_4 dac2p5_5 vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac2p5_6  dac2p5_5 dac2sump vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac2p6_1  dac2p6   dac2p6_1 vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac2p6_2  dac2p6_1 dac2p6_2 vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac2p6_3  dac2p6_2 dac2p6_3 vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac2p6_4  dac2p6_3 dac2p6_4 vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac2p6_5  dac2p6_4 dac2p6_5 vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac2p6_6  dac2p6_5 dac2sump vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac2sharedp_1 dac2sump dac2sharedp_1 vss      rppd         w=0.5u l=91.40u        $ shared 46.6 k in 3, unit weight 1013 k
Xdac2sharedp_2 dac2sharedp_1 dac2sharedp_2 vss      rppd         w=0.5u l=91.40u        $ shared 46.6 k in 3, unit weight 1013 k
Xdac2sharedp_3 dac2sharedp_2 vg2p     vss      rppd         w=0.5u l=91.40u        $ shared 46.6 k in 3, unit weight 1013 k
XCWdac2p   dac2sump vss               cparasitic   c=3f                   $ summing node routing

* side n, switches gated by d_k
Xdac2n0p   dac2n0   d0       vrefp    vdd      sg13_lv_pmos w=4u l=0.13u           $ standard switch, under 0.1 % of the unit weight
Xdac2n0n   dac2n0   d0       vrefn    vss      sg13_lv_nmos w=2u l=0.13u           $ standard switch, under 0.1 % of the unit weight
Xdac2n1p   dac2n1   d1       vrefp    vdd      sg13_lv_pmos w=4u l=0.13u           $ standard switch, under 0.1 % of the unit weight
Xdac2n1n   dac2n1   d1       vrefn    vss      sg13_lv_nmos w=2u l=0.13u           $ standard switch, under 0.1 % of the unit weight
Xdac2n2p   dac2n2   d2       vrefp    vdd      sg13_lv_pmos w=4u l=0.13u           $ standard switch, under 0.1 % of the unit weight
Xdac2n2n   dac2n2   d2       vrefn    vss      sg13_lv_nmos w=2u l=0.13u           $ standard switch, under 0.1 % of the unit weight
Xdac2n3p   dac2n3   d3       vrefp    vdd      sg13_lv_pmos w=4u l=0.13u           $ standard switch, under 0.1 % of the unit weight
Xdac2n3n   dac2n3   d3       vrefn    vss      sg13_lv_nmos w=2u l=0.13u           $ standard switch, under 0.1 % of the unit weight
Xdac2n4p   dac2n4   d4       vrefp    vdd      sg13_lv_pmos w=4u l=0.13u           $ standard switch, under 0.1 % of the unit weight
Xdac2n4n   dac2n4   d4       vrefn    vss      sg13_lv_nmos w=2u l=0.13u           $ standard switch, under 0.1 % of the unit weight
Xdac2n5p   dac2n5   d5       vrefp    vdd      sg13_lv_pmos w=4u l=0.13u           $ standard switch, under 0.1 % of the unit weight
Xdac2n5n   dac2n5   d5       vrefn    vss      sg13_lv_nmos w=2u l=0.13u           $ standard switch, under 0.1 % of the unit weight
Xdac2n6p   dac2n6   d6       vrefp    vdd      sg13_lv_pmos w=4u l=0.13u           $ standard switch, under 0.1 % of the unit weight
Xdac2n6n   dac2n6   d6       vrefn    vss      sg13_lv_nmos w=2u l=0.13u           $ standard switch, under 0.1 % of the unit weight
Xdac2n0_1  dac2n0   dac2n0_1 vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac2n0_2  dac2n0_1 dac2n0_2 vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac2n0_3  dac2n0_2 dac2n0_3 vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac2n0_4  dac2n0_3 dac2n0_4 vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac2n0_5  dac2n0_4 dac2n0_5 vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac2n0_6  dac2n0_5 dac2sumn vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac2n1_1  dac2n1   dac2n1_1 vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac2n1_2  dac2n1_1 dac2n1_2 vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac2n1_3  dac2n1_2 dac2n1_3 vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac2n1_4  dac2n1_3 dac2n1_4 vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac2n1_5  dac2n1_4 dac2n1_5 vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac2n1_6  dac2n1_5 dac2sumn vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac2n2_1  dac2n2   dac2n2_1 vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac2n2_2  dac2n2_1 dac2n2_2 vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac2n2_3  dac2n2_2 dac2n2_3 vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac2n2_4  dac2n2_3 dac2n2_4 vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac2n2_5  dac2n2_4 dac2n2_5 vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac2n2_6  dac2n2_5 dac2sumn vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac2n3_1  dac2n3   dac2n3_1 vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac2n3_2  dac2n3_1 dac2n3_2 vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac2n3_3  dac2n3_2 dac2n3_3 vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac2n3_4  dac2n3_3 dac2n3_4 vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac2n3_5  dac2n3_4 dac2n3_5 vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac2n3_6  dac2n3_5 dac2sumn vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac2n4_1  dac2n4   dac2n4_1 vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac2n4_2  dac2n4_1 dac2n4_2 vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac2n4_3  dac2n4_2 dac2n4_3 vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac2n4_4  dac2n4_3 dac2n4_4 vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac2n4_5  dac2n4_4 dac2n4_5 vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac2n4_6  dac2n4_5 dac2sumn vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac2n5_1  dac2n5   dac2n5_1 vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac2n5_2  dac2n5_1 dac2n5_2 vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac2n5_3  dac2n5_2 dac2n5_3 vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac2n5_4  dac2n5_3 dac2n5_4 vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac2n5_5  dac2n5_4 dac2n5_5 vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac2n5_6  dac2n5_5 dac2sumn vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac2n6_1  dac2n6   dac2n6_1 vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac2n6_2  dac2n6_1 dac2n6_2 vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac2n6_3  dac2n6_2 dac2n6_3 vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac2n6_4  dac2n6_3 dac2n6_4 vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac2n6_5  dac2n6_4 dac2n6_5 vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac2n6_6  dac2n6_5 dac2sumn vss      rppd         w=0.5u l=11.21u        $ unit 35 k in 6, carries the DAC timing
Xdac2sharedn_1 dac2sumn dac2sharedn_1 vss      rppd         w=0.5u l=91.40u        $ shared 46.6 k in 3, unit weight 1013 k
Xdac2sharedn_2 dac2sharedn_1 dac2sharedn_2 vss      rppd         w=0.5u l=91.40u        $ shared 46.6 k in 3, unit weight 1013 k
Xdac2sharedn_3 dac2sharedn_2 vg2n     vss      rppd         w=0.5u l=91.40u        $ shared 46.6 k in 3, unit weight 1013 k
XCWdac2n   dac2sumn vss               cparasitic   c=3f                   $ summing node routing

* ------------------------------------------------------------------------------
* Integrator reset
* ------------------------------------------------------------------------------
* rst shorts C2 and Cg with ota2 as a follower, together with C1 in
* integrator1, so the loop restarts from rest after RST_N or an overload.
Xrstc2p    vn       rst      vg2p     vss  sg13_lv_nmos w=2u    l=0.5u          $ about 5 k at slow_cold (scaled from the TEST short), C2 cleared in 1 clock
Xrstc2n    vp       rst      vg2n     vss  sg13_lv_nmos w=2u    l=0.5u          $ about 5 k at slow_cold (scaled from the TEST short), C2 cleared in 1 clock
Xrstcgp    gp       rst      vg2p     vss  sg13_lv_nmos w=2u    l=0.5u          $ about 5 k at slow_cold (scaled from the TEST short), Cg cleared in 1 clock
Xrstcgn    gn       rst      vg2n     vss  sg13_lv_nmos w=2u    l=0.5u          $ about 5 k at slow_cold (scaled from the TEST short), Cg cleared in 1 clock

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
XCWvg2p    vg2p     vss               cparasitic   c=5f                   $ virtual ground routing
XCWvg2n    vg2n     vss               cparasitic   c=5f                   $ virtual ground routing
.ends loop_network
