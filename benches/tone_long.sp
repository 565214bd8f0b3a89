* rotdsm long-record tone testbench, -6 dBFS coherent tone, 2048 recorded clocks
* ==============================================================================
* tone_long.sp        Whole modulator, 2048-clock tone record
* ==============================================================================
.include circuits/integrator1.sp
.include circuits/integrator2.sp
.include circuits/quantizer.sp
.include circuits/rotdsm.sp
.include benches/rotdsm_fixture.inc

* Solver settings of the tone testbench, and a 1 Tohm shunt at every node.
* Without the shunt KLU met a singular matrix at the internal node of a DAC3
* resistor, and the run stopped with 'timestep too small' at vrefp.
.option klu reltol=1e-3 rshunt=1e12

* 12 cycles in 2048 clocks is 375 kHz, the tone of the tone testbench. settle
* clocks come before the record, and signoff sim --at settle=N changes them.
.param amplitude=0.125 tone={12*fs/2048} settle=32
.csparam settle={settle}

Vvdd       vdd     0       {vdd}
Vrst       rst_src 0       0                       $ the logic's reset low; the integrators start from reset by .ic
Rrst       rst_src rst     1k
Vinp       inp_src 0       sin({vcm} {amplitude} {tone} 0)
Vinn       inn_src 0       sin({vcm} {-amplitude} {tone} 0)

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
let stop = (settle + 2048)*15.625e-9
let start = settle*15.625e-9
echo "settle_clocks = $&settle"
save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) vvdd#branch v(vrefp) v(vrefn)
tran 15.625n $&stop 0 1n

* power and reference ripple over the record
meas tran supply_current avg vvdd#branch from=$&start to=$&stop
let supply_ma = -supply_current*1e3
echo "supply_ma = $&supply_ma"
let reference_v = v(vrefp) - v(vrefn)
meas tran reference_low min reference_v from=$&start to=$&stop
meas tran reference_high max reference_v from=$&start to=$&stop
let reference_ripple_mv = 1000*(reference_high - reference_low)
echo "reference_ripple_mv = $&reference_ripple_mv"

linearize v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6)
wrdata tone_long_q.txt v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6)
rusage everything
.endc
.end
