quantizer_delay bench: CLK edge to 50 % of the DAC1 unit current, 1 mV overdrive
* ==============================================================================
* quantizer_delay.sp        Clock-to-DAC1 delay of the flash quantizer
* ==============================================================================
* Comparator 3 sees -1 mV, +1 mV, -1 mV, -500 mV and +1 mV at five edges, so
* DAC1 unit 3 steps in both directions at 1 mV and once more right after a
* full-scale decision. v is driven through ota2's output resistance and
* loaded by the loop network, so kickback and the settling of v meet a
* realistic source. A held 0.6 V stands for opamp1's virtual ground, and
* unit 3's current is read from the voltage across its last segment, at its
* virtual-ground end.
.include circuits/quantizer.sp

.param vcm=0.6 vrefp=0.85 vrefn=0.35 overdrive=1m large=-0.5 period=15.625n
.param level0={-overdrive} level1={overdrive} level2={-overdrive} level3={large} level4={overdrive}

* ------------------------------------------------------------------------------
* Supplies, references and bias
* ------------------------------------------------------------------------------
Vdd        vdd      0        {vdd}
Vss        vss      0        0
Vrefp      refps    0        {vrefp}
Rrefp      refps    vrefp    10
Vrefn      refns    0        {vrefn}
Rrefn      refns    vrefn    10
Vcm        vcms     0        {vcm}
Rcm        vcms     vcm      10
Ibias      vdd      ib       20u
Rbias      vdd      ib       10meg

* ------------------------------------------------------------------------------
* Clock
* ------------------------------------------------------------------------------
* rising edges at 2 ns + n*period
Vclk       clks     0        pulse(0 {vdd} {2n-25p} 50p 50p {period/2-50p} {period})
Rclk       clks     clk      50

* ------------------------------------------------------------------------------
* v through ota2's output resistance
* ------------------------------------------------------------------------------
* 2.2 kohm per side stands for ota2's closed-loop output resistance
* 1/(gm*beta), which is highest at slow_hot (2.13 kohm, 1.71 kohm at
* slow_cold). The levels are trimmed below until v meets each target at its
* edge, through the tail that Ra and Cg leave after the large step.
Vstep      step     0        pwl(0 {level0}
+                                {2n+0.75*period}       {level0}
+                                {2n+0.75*period+0.1n}  {level1}
+                                {2n+1.75*period}       {level1}
+                                {2n+1.75*period+0.1n}  {level2}
+                                {2n+2.75*period}       {level2}
+                                {2n+2.75*period+0.1n}  {level3}
+                                {2n+3.1*period}        {level3}
+                                {2n+3.1*period+0.1n}   {level4})
Bsourcep   sourcep  0        V = {vcm} + 0.5*v(step)
Bsourcen   sourcen  0        V = {vcm} - 0.5*v(step)
Rsourcep   sourcep  vp       2.2k
Rsourcen   sourcen  vn       2.2k

* ------------------------------------------------------------------------------
* Held amplifier nodes
* ------------------------------------------------------------------------------
Vground1p  vgp      0        {vcm}
Vground1n  vgn      0        {vcm}
Vx1p       hx1p     0        {vcm}
Vx1n       hx1n     0        {vcm}
Vground2p  hvg2p    0        {vcm}
Vground2n  hvg2n    0        {vcm}
Vinput     inputs   0        {vcm}
Rinputp    inputs   inp      50
Rinputn    inputs   inn      50
Vtest      test     0        0

* ------------------------------------------------------------------------------
* Quantizer and DAC loads
* ------------------------------------------------------------------------------
Xquant     vp vn clk vrefp vrefn q0 q1 q2 q3 q4 q5 q6 qb0 qb1 qb2 qb3 qb4 qb5 qb6
+          d0 d1 d2 d3 d4 d5 d6 db0 db1 db2 db3 db4 db5 db6 vdd vss quantizer
Xdac1      inp inn vgp vgn hx1p hx1n test q0 q1 q2 q3 q4 q5 q6
+          qb0 qb1 qb2 qb3 qb4 qb5 qb6 vrefp vrefn 0 vdd vss input_network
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

.control
set num_threads=1
save v(clk) v(vp) v(vn) v(vdd) v(q3) v(vgp) v(xdac1.dacp3_6)

* Trim the levels until v meets its targets at the edges. Through 2.2 kohm
* three passes left the falling edge's v 0.29 mV off at slow_cold.
let lv1 = 1m
let lv2 = -1m
let lv4 = 1m
repeat 6
  alterparam level1 = $&lv1
  alterparam level2 = $&lv2
  alterparam level4 = $&lv4
  reset
  tran 50p 75n
  let vdiff = v(vp) - v(vn)
  meas tran got1 find vdiff at=17.625n
  meas tran got2 find vdiff at=33.25n
  meas tran got4 find vdiff at=64.5n
  let lv1 = lv1 + (1m - got1)
  let lv2 = lv2 + (-1m - got2)
  let lv4 = lv4 + (1m - got4)
  destroy all
end

* Levels and edges of the last run
alterparam level1 = $&lv1
alterparam level2 = $&lv2
alterparam level4 = $&lv4
reset
tran 50p 75n
let vdiff = v(vp) - v(vn)
let half = v(vdd)[0]/2
meas tran edge1 when v(clk)=$&half rise=2
meas tran edge2 when v(clk)=$&half rise=3
meas tran edge4 when v(clk)=$&half rise=5
meas tran sample1 find vdiff at=17.625n
meas tran sample2 find vdiff at=33.25n
meas tran sample3 find vdiff at=48.875n
meas tran sample4 find vdiff at=64.5n
let unit = v(xdac1.dacp3_6) - v(vgp)
meas tran before1 find unit at=17.4n
meas tran after1  find unit at=33.0n
meas tran after2  find unit at=48.6n
meas tran after4  find unit at=74.9n

* The unit's current falls when bit 3 rises. A missing step, one of the
* wrong sign, or an edge whose v missed its target by more than 0.2 mV
* leaves the delay at 99.
let step1 = after1 - before1
let step2 = after2 - after1
let step4 = after4 - after2
let mid1 = (before1 + after1)/2
let mid2 = (after1 + after2)/2
let mid4 = (after2 + after4)/2
let rise_ns = -1
let fall_ns = -1
let step_ns = -1
if step1 < -1m
  meas tran cross1 when unit=$&mid1 fall=1 from=$&edge1
  let rise_ns = (cross1 - edge1)*1e9
end
if step2 > 1m
  meas tran cross2 when unit=$&mid2 rise=1 from=$&edge2
  let fall_ns = (cross2 - edge2)*1e9
end
if step4 < -1m
  meas tran cross4 when unit=$&mid4 fall=1 from=$&edge4
  let step_ns = (cross4 - edge4)*1e9
end
let delay_ns = rise_ns
if fall_ns > delay_ns
  let delay_ns = fall_ns
end
if step_ns > delay_ns
  let delay_ns = step_ns
end
if rise_ns < 0
  let delay_ns = 99
end
if fall_ns < 0
  let delay_ns = 99
end
if step_ns < 0
  let delay_ns = 99
end
if abs(sample1 - 1m) > 0.2m
  let delay_ns = 99
end
if abs(sample2 + 1m) > 0.2m
  let delay_ns = 99
end
if abs(sample4 - 1m) > 0.2m
  let delay_ns = 99
end
let sample1_mv = sample1*1e3
let sample2_mv = sample2*1e3
let sample3_mv = sample3*1e3
let sample4_mv = sample4*1e3
echo "sample_rise_mv = $&sample1_mv"
echo "sample_fall_mv = $&sample2_mv"
echo "sample_large_mv = $&sample3_mv"
echo "sample_after_large_mv = $&sample4_mv"
echo "rise_delay_ns = $&rise_ns"
echo "fall_delay_ns = $&fall_ns"
echo "after_large_delay_ns = $&step_ns"
echo "delay_ns = $&delay_ns"

* cpu time, last because source loads a new deck
rusage time > cpu_time.txt
echo "* cpu time" > cpu_time.inc
echo ".control" >> cpu_time.inc
echo "sed -n 's/.*= */let cpu_s = /p' cpu_time.txt >> cpu_time.inc" > cpu_time.sh
shell sh cpu_time.sh
echo ".endc" >> cpu_time.inc
source cpu_time.inc
echo "cpu_s = $&cpu_s"
.endc
.end
