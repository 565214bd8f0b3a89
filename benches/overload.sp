* rotdsm overload testbench, 120 % of full scale for 48 clocks, then a -6 dBFS tone
* ==============================================================================
* overload.sp        Recovery of the whole modulator from overload
* ==============================================================================
.include circuits/integrator1.sp
.include circuits/integrator2.sp
.include circuits/quantizer.sp
.include circuits/rotdsm.sp
.include benches/rotdsm_fixture.inc
.include benches/logic_reset.inc

* Solver settings of the tone testbench.
.option klu reltol=1e-3

* +0.3 V per side is +0.6 V differential, 120 % of full scale. The tone of the
* tone testbench (375 kHz, 0.125 V per side) follows at its positive peak, so
* the input steps from +0.6 V to +0.25 V differential.
.param overload=0.3 amplitude=0.125 tone={3*fs/512} release={48*ts}

Vvdd       vdd     0       {vdd}
Vrstn      rstn_src 0      {vdd}                   $ RST_N high; the integrators start from reset by .ic, the logic resets them after an overload

* input: common mode, overload step and tone in series on each side
* The tone source holds its offset of -amplitude plus its value at 90
* degrees, 0 V in all, until the release, and follows amplitude*cos after it.
Vcmp       inp_cm  0       {vcm}
Vstepp     inp_st  inp_cm  pwl(0 {overload} {release} {overload} {release+50p} {amplitude})
Vtonep     inp_src inp_st  sin({-amplitude} {amplitude} {tone} {release} 0 90)
Vcmn       inn_cm  0       {vcm}
Vstepn     inn_st  inn_cm  pwl(0 {-overload} {release} {-overload} {release+50p} {-amplitude})
Vtonen     inn_src inn_st  sin({amplitude} {-amplitude} {tone} {release} 0 90)

* Integrators start from reset, as in the tone testbench.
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
save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(inp) v(inn)
+ v(xdut.x1p) v(xdut.x1n) v(xdut.vp) v(xdut.vn)

* 48 clocks of overload and a tail of 128, twice the recovery row's 64
tran 15.625n 2.75u 0 1n

linearize v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(inp) v(inn)
+ v(xdut.x1p) v(xdut.x1n) v(xdut.vp) v(xdut.vn)
wrdata overload_q.txt v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6)
let input_v = v(inp) - v(inn)
let x1_v    = v(xdut.x1p) - v(xdut.x1n)
let v_v     = v(xdut.vp) - v(xdut.vn)
wrdata overload_states.txt input_v x1_v v_v
rusage everything
.endc
.end
