* rotdsm DC transfer testbench, +40 % of full scale, 32 + 256 clocks
* ==============================================================================
* dc_transfer.sp        Whole modulator averaging a DC input
* ==============================================================================
.include circuits/integrator1.sp
.include circuits/integrator2.sp
.include circuits/quantizer.sp
.include circuits/rotdsm.sp
.include benches/rotdsm_fixture.inc

* KLU and a relaxed reltol, with gear kept, and the tone testbench's 1 ns
* step limit.
* A 1 Tohm shunt at every node: without it KLU met a singular matrix at the
* internal node of a ladder resistor at slow_cold, and the run stopped with
* 'timestep too small' at vrefp after 149 ns.
.option klu reltol=1e-3 rshunt=1e12

* 0.1 V per side is +0.2 V differential, 40 % of the 0.5 V peak
.param offset=0.1

Vvdd       vdd     0       {vdd}
Vrst       rst_src 0       0                       $ the logic's reset low; the integrators start from reset by .ic
Rrst       rst_src rst     1k
Vinp       inp_src 0       {vcm+offset}
Vinn       inn_src 0       {vcm-offset}

* Integrators start from reset, as the behavioural model does. Without it the
* operating point leaves x1 at a rail and the loop spends some 55 clocks in
* overload; the startup testbench covers that case from a supply ramp.
.ic v(xdut.x1p)={vcm} v(xdut.x1n)={vcm} v(xdut.vp)={vcm} v(xdut.vn)={vcm}
+ v(xdut.xint1.vgp)={vcm} v(xdut.xint1.vgn)={vcm} v(xdut.xint2.vg2p)={vcm} v(xdut.xint2.vg2n)={vcm}
+ v(xdut.xint2.xnetwork.gp)={vcm} v(xdut.xint2.xnetwork.gn)={vcm}

* The comparators' SR latches start at code +1. Otherwise the operating point
* leaves every q near 0.07 V, and the first half clock follows the step size.
.ic v(xdut.xquant.xcomp0.state)={vdd} v(xdut.xquant.xcomp0.stateb)=0 v(xdut.xquant.xcomp0.hold)={vdd}
+ v(xdut.xquant.xcomp1.state)={vdd} v(xdut.xquant.xcomp1.stateb)=0 v(xdut.xquant.xcomp1.hold)={vdd}
+ v(xdut.xquant.xcomp2.state)={vdd} v(xdut.xquant.xcomp2.stateb)=0 v(xdut.xquant.xcomp2.hold)={vdd}
+ v(xdut.xquant.xcomp3.state)={vdd} v(xdut.xquant.xcomp3.stateb)=0 v(xdut.xquant.xcomp3.hold)={vdd}
+ v(xdut.xquant.xcomp4.state)=0 v(xdut.xquant.xcomp4.stateb)={vdd} v(xdut.xquant.xcomp4.hold)=0
+ v(xdut.xquant.xcomp5.state)=0 v(xdut.xquant.xcomp5.stateb)={vdd} v(xdut.xquant.xcomp5.hold)=0
+ v(xdut.xquant.xcomp6.state)=0 v(xdut.xquant.xcomp6.stateb)={vdd} v(xdut.xquant.xcomp6.hold)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(xdut.x1p) v(xdut.x1n)
tran 15.625n 4.5u 0 1n
linearize v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(xdut.x1p) v(xdut.x1n)
wrdata dc_q.txt v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(xdut.x1p) v(xdut.x1n)
rusage everything
.endc
.end
