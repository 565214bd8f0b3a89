model_quantizer bench: comparator thresholds referred to v, by bisection
* ==============================================================================
* model_quantizer.sp        Flash thresholds for the model
* ==============================================================================
* The run pauses after every decision and sets v for the next edge, so each
* comparator's threshold is found by bisection, the seven comparators taking
* turns. The loop network is v's source and load as in integrator2, and it
* carries the DAC2 and DAC3 switches. DAC1's switch gates are left off, as
* they set only the edge rate of q.
.include circuits/quantizer.sp

.param vcm=0.6 vrefp=0.85 vrefn=0.35 period=15.625n

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------
Vdd        vdd      0        {vdd}
Vss        vss      0        0
Vrefp      refps    0        {vrefp}
Rrefp      refps    vrefp    10
Vrefn      refns    0        {vrefn}
Rrefn      refns    vrefn    10

* ------------------------------------------------------------------------------
* Clock
* ------------------------------------------------------------------------------
* rising edges at 2 ns + n*period
Vclk       clks     0        pulse(0 {vdd} {2n-25p} 50p 50p {period/2-50p} {period})
Rclk       clks     clk      50

* ------------------------------------------------------------------------------
* ota2's output common mode
* ------------------------------------------------------------------------------
* A copy of ota2 with resistive feedback, in its own operating point, gives
* the common mode at which its CMFB holds v at this corner. v is driven
* there, since the outer thresholds move by about 0.5 mV per mV of it.
Vcm        vcms     0        {vcm}
Rcm        vcms     vcm      10
Vddota     vddota   0        {vdd}
Ibias      vddota   ib       20u
Rbias      vddota   ib       10meg
Xota       otainp otainn otap otan vcm ib vddota vss ota2
Rfeedp     otap     otainn   100k
Rfeedn     otan     otainp   100k
Rreturnp   otainp   vcm      100k
Rreturnn   otainn   vcm      100k
Vcommon    common   0        {vcm}

* ------------------------------------------------------------------------------
* v through ota2's output resistance
* ------------------------------------------------------------------------------
* 150 ohm per side, a tenth of ota2's closed-loop output resistance, holds
* each setting within about 0.3 mV through the DAC3 steps that the other
* comparators' decisions send back through Ra. v's own capacitance (C2 and
* the quantizer inputs, about 0.9 pF) still takes a decision's kickback.
Vsearch    search   0        -0.2143
Bsourcep   sourcep  0        V = v(common) + 0.5*v(search)
Bsourcen   sourcen  0        V = v(common) - 0.5*v(search)
Rsourcep   sourcep  vp       150
Rsourcen   sourcen  vn       150

* ------------------------------------------------------------------------------
* Held amplifier nodes
* ------------------------------------------------------------------------------
Vx1p       hx1p     0        {vcm}
Vx1n       hx1n     0        {vcm}
Vground2p  hvg2p    0        {vcm}
Vground2n  hvg2n    0        {vcm}
Vinput     inputs   0        {vcm}
Rinputp    inputs   inp      50
Rinputn    inputs   inn      50

* ------------------------------------------------------------------------------
* Quantizer and loop network
* ------------------------------------------------------------------------------
Xquant     vp vn clk vrefp vrefn q0 q1 q2 q3 q4 q5 q6 qb0 qb1 qb2 qb3 qb4 qb5 qb6
+          d0 d1 d2 d3 d4 d5 d6 db0 db1 db2 db3 db4 db5 db6 vdd vss quantizer
Xdac23     hx1p hx1n inp inn hvg2p hvg2n vp vn vp vn
+          q0 q1 q2 q3 q4 q5 q6 qb0 qb1 qb2 qb3 qb4 qb5 qb6
+          d0 d1 d2 d3 d4 d5 d6 db0 db1 db2 db3 db4 db5 db6
+          vrefp vrefn 0 vdd vss loop_network

* The comparators' latches are bistable; these starting values keep the
* operating point away from their metastable balance.
.nodeset   v(xquant.xcomp0.state)={vdd} v(xquant.xcomp0.stateb)=0 v(xquant.xcomp0.hold)={vdd}
.nodeset   v(xquant.xcomp1.state)={vdd} v(xquant.xcomp1.stateb)=0 v(xquant.xcomp1.hold)={vdd}
.nodeset   v(xquant.xcomp2.state)={vdd} v(xquant.xcomp2.stateb)=0 v(xquant.xcomp2.hold)={vdd}
.nodeset   v(xquant.xcomp3.state)={vdd} v(xquant.xcomp3.stateb)=0 v(xquant.xcomp3.hold)={vdd}
.nodeset   v(xquant.xcomp4.state)={vdd} v(xquant.xcomp4.stateb)=0 v(xquant.xcomp4.hold)={vdd}
.nodeset   v(xquant.xcomp5.state)={vdd} v(xquant.xcomp5.stateb)=0 v(xquant.xcomp5.hold)={vdd}
.nodeset   v(xquant.xcomp6.state)={vdd} v(xquant.xcomp6.stateb)=0 v(xquant.xcomp6.hold)={vdd}

* KLU and a 200 ps step limit. reltol stays
* at the sign-off's 1e-4: at 1e-3 the search stopped with 'timestep too small'
* at vrefp after 25 edges (slow_cold, mismatch sample 2).
.option klu rshunt=1e12

.control
set num_threads=1
save v(otap) v(otan) v(clk) v(vp) v(vn) v(vdd) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6)

* v's common mode from ota2's operating point
op
let common = (v(otap) + v(otan))/2
alter vcommon dc = $&common
let common_mv = 1e3*common
echo "v_common_mv = $&common_mv"
destroy all

let period = 15.625n
let rounds = 6
let window = 48m

* ------------------------------------------------------------------------------
* Search
* ------------------------------------------------------------------------------
* Brackets start 48 mV either side of the nominal threshold, about four
* times the comparators' offset sigma, and count only once a decision on
* that side has been seen. Edge n tests comparator (n - 1) mod 7, and the
* difference between setting and v seen in one round corrects the next.
let nominal = (vector(7) - 3)*0.5/7
let low = nominal - window
let high = nominal + window
let seenlow = vector(7)*0
let seenhigh = vector(7)*0
let error = vector(7)*0
let decisions = vector(7)
let last = rounds*7

* the first test is also set for edge 0, which is discarded
let setting = nominal[0]
alter vsearch dc = $&setting
let edge = 1
let stoptime = 2n + 1.45*period
let tstop = 2n + (last + 0.5)*period
stop when time > $&stoptime
tran 50p $&tstop 0 200p

while edge <= last
  delete all
  let n = length(time)
  let half = v(vdd)[n-1]/2
  let decisions[0] = v(q0)[n-1] gt half
  let decisions[1] = v(q1)[n-1] gt half
  let decisions[2] = v(q2)[n-1] gt half
  let decisions[3] = v(q3)[n-1] gt half
  let decisions[4] = v(q4)[n-1] gt half
  let decisions[5] = v(q5)[n-1] gt half
  let decisions[6] = v(q6)[n-1] gt half
  let at = 2n + edge*period
  meas tran vpat find v(vp) at=$&at
  meas tran vnat find v(vn) at=$&at
  let tested = vpat - vnat
  let k = edge - 1 - 7*floor((edge - 1)/7)
  let error[k] = setting - tested
  if decisions[k] > 0.5
    let high[k] = tested
    let seenhigh[k] = 1
  else
    let low[k] = tested
    let seenlow[k] = 1
  end

  * next test
  let edge = edge + 1
  if edge <= last
    let k = edge - 1 - 7*floor((edge - 1)/7)
    let setting = (low[k] + high[k])/2 + error[k]
    alter vsearch dc = $&setting
    let stoptime = 2n + (edge + 0.45)*period
    stop when time > $&stoptime
    resume
  end
end
delete all

* ------------------------------------------------------------------------------
* Thresholds
* ------------------------------------------------------------------------------
* A comparator that never decided both ways inside its window prints no
* threshold.
let threshold = (low + high)/2
let spread = high - low
let resolution_mv = 1e3*vecmax(spread)
let k = 0
while k < 7
  if seenlow[k]*seenhigh[k] > 0.5
    let value = 1e3*threshold[k]
    echo "threshold{$&k}_mv = $&value"
  else
    echo "error: comparator $&k did not decide both ways within 48 mV of its threshold"
  end
  let k = k + 1
end
echo "search_resolution_mv = $&resolution_mv"
.endc
.end
