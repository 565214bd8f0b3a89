* ==============================================================================
* tone_run.inc        Sources, start and record of the tone testbenches
* ==============================================================================
* The including deck sets tone_bin, the tone's cycles in the 512-clock record.

.include circuits/integrator1.sp
.include circuits/integrator2.sp
.include circuits/quantizer.sp
.include circuits/rotdsm.sp
.include benches/rotdsm_fixture.inc

* KLU and a relaxed reltol, with gear kept. The 1 ns step limit on the tran
* line takes 28 % fewer iterations than 200 ps for the same accuracy. Without
* a limit the DC testbench stopped with 'timestep too small' at vrefp at
* slow_cold and fast (Design notes, Section 16).
.option klu reltol=1e-3

* 0.125 V per side is -6 dBFS
.param amplitude=0.125 tone={tone_bin*fs/512} tstop={544*ts}

Vvdd       vdd     0       {vdd}
Vrst       rst_src 0       0                       $ the logic's reset low; the integrators start from reset by .ic
Rrst       rst_src rst     1k
Vinp       inp_src 0       sin({vcm} {amplitude} {tone} 0)
Vinn       inn_src 0       sin({vcm} {-amplitude} {tone} 0)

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
save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) vvdd#branch vrefp#branch vrefn#branch
tran 15.625n 8.5u 0 1n

* power over the recorded 512 clocks
meas tran supply_current avg vvdd#branch from=0.515625u to=8.5u
meas tran refp_current avg vrefp#branch from=0.515625u to=8.5u
let supply_ma = -supply_current * 1e3
let reference_ua = -refp_current * 1e6
echo "supply_ma = $&supply_ma"
echo "reference_ua = $&reference_ua"

linearize v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6)
wrdata tone_q.txt v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6)
rusage everything
.endc
