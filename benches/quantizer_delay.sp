quantizer_delay bench: CLK edge to 50 % of the DAC1 unit current, 1 mV overdrive
* ==============================================================================
* quantizer_delay.sp        Clock-to-DAC1 delay of the flash quantizer
* ==============================================================================
* Comparator 3 sees +1 mV and -1 mV in turn, so DAC1 unit 3 steps in both
* directions while every other unit holds. A held 0.6 V stands for opamp1's
* virtual ground, and the unit current is read as the change of the current
* that this source sinks at vgp.
.include circuits/quantizer.sp

.param vcm=0.6 vrefp=0.85 vrefn=0.35 overdrive=1m period=15.625n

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
* Quantizer input
* ------------------------------------------------------------------------------
* -1 mV, +1 mV, -1 mV at the edges at 2 ns, 2 ns + period and 2 ns + 2 period.
* The input moves in the middle of each low clock phase.
Vdiff      diff     0        pwl(0 {-overdrive} {2n+0.75*period} {-overdrive}
+                                {2n+0.75*period+0.1n} {overdrive}
+                                {2n+1.75*period} {overdrive}
+                                {2n+1.75*period+0.1n} {-overdrive})
Bsourcep   sourcep  0        V = {vcm} + 0.5*v(diff)
Bsourcen   sourcen  0        V = {vcm} - 0.5*v(diff)
Rsourcep   sourcep  vp       50
Rsourcen   sourcen  vn       50

* ------------------------------------------------------------------------------
* Held amplifier nodes
* ------------------------------------------------------------------------------
Vground1p  vgp      0        {vcm}
Vground1n  vgn      0        {vcm}
Vx1p       x1p      0        {vcm}
Vx1n       x1n      0        {vcm}
Vground2p  vg2p     0        {vcm}
Vground2n  vg2n     0        {vcm}
Vinput     inputs   0        {vcm}
Rinputp    inputs   inp      50
Rinputn    inputs   inn      50
Vtest      test     0        0

* ------------------------------------------------------------------------------
* Quantizer and DAC loads
* ------------------------------------------------------------------------------
Xquant     vp vn clk vrefp vrefn q0 q1 q2 q3 q4 q5 q6 qb0 qb1 qb2 qb3 qb4 qb5 qb6
+          d0 d1 d2 d3 d4 d5 d6 db0 db1 db2 db3 db4 db5 db6 vdd vss quantizer
Xdac1      inp inn vgp vgn x1p x1n test q0 q1 q2 q3 q4 q5 q6
+          qb0 qb1 qb2 qb3 qb4 qb5 qb6 vrefp vrefn vdd vss input_network
Xdac23     x1p x1n vg2p vg2n vp vn q0 q1 q2 q3 q4 q5 q6 qb0 qb1 qb2 qb3 qb4 qb5 qb6
+          d0 d1 d2 d3 d4 d5 d6 db0 db1 db2 db3 db4 db5 db6
+          vrefp vrefn vdd vss loop_network

.control
set num_threads=1
save v(clk) v(q3) v(qb3) v(vdd) i(vground1p)
tran 50p 43n

* edges at 17.625 ns and 33.25 ns, current levels just before each
let half = v(vdd)[0]/2
meas tran edge1 when v(clk)=$&half rise=2
meas tran edge2 when v(clk)=$&half rise=3
meas tran before1 find i(vground1p) at=17.4n
meas tran after1  find i(vground1p) at=33.0n
meas tran after2  find i(vground1p) at=42.9n

* Rise and fall name the decision of comparator 3, and the unit current falls
* when the bit rises. A missing step or one of the wrong sign leaves the
* delay at 99.
let step1 = after1 - before1
let step2 = after2 - after1
let mid1 = (before1 + after1)/2
let mid2 = (after1 + after2)/2
let rise_ns = -1
let fall_ns = -1
if step1 < -1u
  meas tran cross1 when i(vground1p)=$&mid1 fall=1 from=$&edge1
  let rise_ns = (cross1 - edge1)*1e9
end
if step2 > 1u
  meas tran cross2 when i(vground1p)=$&mid2 rise=1 from=$&edge2
  let fall_ns = (cross2 - edge2)*1e9
end
let delay_ns = rise_ns
if fall_ns > rise_ns
  let delay_ns = fall_ns
end
if rise_ns < 0
  let delay_ns = 99
end
if fall_ns < 0
  let delay_ns = 99
end
let unit_ua = abs(step1)*1e6
echo "unit_step_ua = $&unit_ua"
echo "rise_delay_ns = $&rise_ns"
echo "fall_delay_ns = $&fall_ns"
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
