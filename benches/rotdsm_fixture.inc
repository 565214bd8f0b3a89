* ==============================================================================
* rotdsm_fixture.inc        Sources and loads around the whole modulator
* ==============================================================================
* The including deck drives vdd, inp_src and inn_src, and rst: either the
* logic's gates of benches/logic_reset.inc from RST_N, or a held level.

.param vcm=0.6 fs=64e6 ts={1/fs}

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------
Vrefp      vrefp_src 0     {vcm+0.25}
Vrefn      vrefn_src 0     {vcm-0.25}
Vvcm       vcm_src   0     {vcm}
Rrefp      vrefp_src vrefp 10
Rrefn      vrefn_src vrefn 10
Rvcm       vcm_src   vcm   10
Ibias      vdd    ibias    10u
Rbias      vdd    ibias    10meg

* ------------------------------------------------------------------------------
* Input, clock and test mode
* ------------------------------------------------------------------------------
* Falling clock edges sit on multiples of Ts, where the output is sampled.
Rinp       inp_src inp     50
Rinn       inn_src inn     50
Vclk       clk_src 0       pulse(0 {vdd} {ts/2} 50p 50p {ts/2-50p} {ts})
Rclk       clk_src clk     50
Vtest      test_src 0      0
Rtest      test_src test   1k

* ------------------------------------------------------------------------------
* Modulator and logic load
* ------------------------------------------------------------------------------
Xdut       inp inn vrefp vrefn vcm ibias clk test rst q0 q1 q2 q3 q4 q5 q6 vdd 0 rotdsm
Cq0        q0 0 8f
Cq1        q1 0 8f
Cq2        q2 0 8f
Cq3        q3 0 8f
Cq4        q4 0 8f
Cq5        q5 0 8f
Cq6        q6 0 8f
