* rotdsm start-up testbench, 100 ns supply ramp with the clock running
* ==============================================================================
* startup.sp        Whole modulator from a supply ramp
* ==============================================================================
.include circuits/integrator1.sp
.include circuits/integrator2.sp
.include circuits/quantizer.sp
.include circuits/rotdsm.sp
.include benches/rotdsm_fixture.inc
.include benches/logic_reset.inc

* KLU and a relaxed reltol, with gear kept, and the tone testbench's 1 ns
* step limit.
.option klu reltol=1e-3

.param offset=0.1

Vvdd       vdd     0       pwl(0 0 100n {vdd})
* RST_N is held low until 300 ns after the ramp, as a power-on reset would.
* Released 50 ns after the ramp, the loop rang through full-scale codes for
* about 70 clocks at slow_cold; released 300 ns after, it settled at once.
Vrstn      rstn_src 0      pwl(0 0 400n 0 400.05n {vdd})
Vinp       inp_src 0       {vcm+offset}
Vinn       inn_src 0       {vcm-offset}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6)

* 96 clocks reach two 16-clock windows past the settling row's 1 us
tran 15.625n 1.5u 0 1n uic
linearize v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6)
wrdata startup_q.txt v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6)
rusage everything
.endc
.end
