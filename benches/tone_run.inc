* ==============================================================================
* tone_run.inc        Sources, start and record of the tone testbenches
* ==============================================================================
* The including deck sets tone_bin, the tone's cycles in the 512-clock record.

.include circuits/integrator1.sp
.include circuits/integrator2.sp
.include circuits/quantizer.sp
.include circuits/rotdsm.sp
.include benches/rotdsm_fixture.inc

* KLU, a relaxed reltol and a 200 ps step limit cut the run time of the whole
* modulator by three to five (16-clock trials at tt), with gear kept.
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

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) vvdd#branch vrefp#branch vrefn#branch
tran 15.625n 8.5u 0 200p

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
