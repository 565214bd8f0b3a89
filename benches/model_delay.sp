model_delay bench: clock edge to 50 % of a unit current of DAC1, DAC2 and DAC3
* ==============================================================================
* model_delay.sp        Clock-to-DAC delays of the three DACs for the model
* ==============================================================================
* Five edges find comparator 3's threshold by bisection, with the run paused
* after each decision. Bit 3 is then raised and lowered twice with v 13 mV
* either side of that threshold. Because regeneration time grows with the
* log of 1/overdrive, the delay at 13 mV (35.7 mV/e) is the mean delay for v
* spread evenly within half a threshold step of its nearest threshold.
.include circuits/quantizer.sp

.param vcm=0.6 vrefp=0.85 vrefn=0.35 period=15.625n

* ------------------------------------------------------------------------------
* Supplies, references and bias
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
* 2.2 kohm per side, as in quantizer_delay. The control block sets the source
* between edges and measures v at every edge.
Vsearch    search   0        0
Bsourcep   sourcep  0        V = v(common) + 0.5*v(search)
Bsourcen   sourcen  0        V = v(common) - 0.5*v(search)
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

* KLU, reltol 1e-3 and a 200 ps step limit, which resolves the DAC edges
.option klu reltol=1e-3 rshunt=1e12

.control
set num_threads=1
save v(otap) v(otan) v(clk) v(vp) v(vn) v(vdd) v(q3) v(vgp) v(hvg2p)
+ v(xdac1.dacp3_6) v(xdac23.dac3p3_5) v(xdac23.dac3sump) v(xdac23.dac2sharedp_2)

* v's common mode from ota2's operating point
op
let common = (v(otap) + v(otan))/2
alter vcommon dc = $&common
let common_mv = 1e3*common
echo "v_common_mv = $&common_mv"
destroy all

let period = 15.625n
let searches = 5
let window = 48m
let overdrive = 13m

* ------------------------------------------------------------------------------
* Threshold of comparator 3
* ------------------------------------------------------------------------------
let low = -window
let high = window
let seenlow = 0
let seenhigh = 0
let error = 0
let last = searches + 5
let setting = 0
let edge = 1
let stoptime = 2n + 1.45*period
let tstop = 2n + (last + 1)*period
stop when time > $&stoptime
tran 50p $&tstop 0 200p

while edge < last
  delete all
  let n = length(time)
  let half = v(vdd)[n-1]/2
  let decision = v(q3)[n-1] gt half
  let at = 2n + edge*period
  meas tran vpat find v(vp) at=$&at
  meas tran vnat find v(vn) at=$&at
  let tested = vpat - vnat
  if edge <= searches
    let error = setting - tested
    if decision > 0.5
      let high = tested
      let seenhigh = 1
    else
      let low = tested
      let seenlow = 1
    end
  end

  * next test, then the threshold less and plus the overdrive
  let edge = edge + 1
  if edge <= searches
    let setting = (low + high)/2 + error
  else
    let sign = 2*(edge - 2*floor(edge/2)) - 1
    let setting = (low + high)/2 + sign*overdrive + error
  end
  alter vsearch dc = $&setting
  if edge < last
    let stoptime = 2n + (edge + 0.45)*period
    stop when time > $&stoptime
  end
  resume
end
delete all
let threshold = (low + high)/2

* ------------------------------------------------------------------------------
* Delays
* ------------------------------------------------------------------------------
* Unit 3 of DAC1 is read across its last segment at the virtual ground and
* unit 3 of DAC3 across its last segment at the summing node. DAC2 is read
* across its shared resistor's last segment at VG2, held, where only unit 3
* moves its current. Edges 7 and 9 raise bit 3 and edges 8 and 10 lower it,
* and DAC2 follows after the falling edge.
let unit1 = v(xdac1.dacp3_6) - v(vgp)
let unit3 = v(xdac23.dac3p3_5) - v(xdac23.dac3sump)
let unit2 = v(xdac23.dac2sharedp_2) - v(hvg2p)
let half = v(vdd)[0]/2
let delay1 = vector(4)*0 - 1
let delay3 = vector(4)*0 - 1
let delay2 = vector(4)*0 - 1
let steps = vector(4)*0
let overdrives = vector(4)*0
let j = 0
while j < 4
  let edge = searches + 2 + j
  let count = edge + 1
  meas tran clockedge when v(clk)=$&half rise=$&count
  let at = 2n + edge*period
  meas tran vpat find v(vp) at=$&at
  meas tran vnat find v(vn) at=$&at
  let overdrives[j] = vpat - vnat - threshold
  let early = clockedge - 0.05*period
  let middle = clockedge + 0.45*period
  let late = clockedge + 0.95*period
  meas tran before1 find unit1 at=$&early
  meas tran after1 find unit1 at=$&middle
  meas tran before3 find unit3 at=$&early
  meas tran after3 find unit3 at=$&middle
  meas tran before2 find unit2 at=$&middle
  meas tran after2 find unit2 at=$&late
  let steps[j] = after1 - before1
  let mid1 = (before1 + after1)/2
  let mid3 = (before3 + after3)/2
  let mid2 = (before2 + after2)/2
  let cross1 = -1
  let cross3 = -1
  let cross2 = -1
  meas tran cross1 when unit1=$&mid1 cross=1 from=$&clockedge
  meas tran cross3 when unit3=$&mid3 cross=1 from=$&clockedge
  meas tran cross2 when unit2=$&mid2 cross=1 from=$&middle
  if abs(after1 - before1) > 10m
    let delay1[j] = cross1 - clockedge
  end
  if abs(after3 - before3) > 10m
    let delay3[j] = cross3 - clockedge
  end
  if abs(after2 - before2) > 1m
    let delay2[j] = cross2 - clockedge
  end
  let j = j + 1
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
* Every step must be there, alternate in sign and come after its edge, and
* comparator 3 must have decided both ways in its search.
let stepped = seenlow*seenhigh
if vecmin(delay1) le 0
  let stepped = 0
end
if vecmin(delay3) le 0
  let stepped = 0
end
if vecmin(delay2) le 0
  let stepped = 0
end
if steps[0]*steps[1] ge 0
  let stepped = 0
end
if steps[2]*steps[3] ge 0
  let stepped = 0
end
if steps[0]*steps[2] le 0
  let stepped = 0
end
if stepped > 0.5
  let dac1_rise_ns = 1e9*(delay1[0] + delay1[2])/2
  let dac1_fall_ns = 1e9*(delay1[1] + delay1[3])/2
  let dac3_rise_ns = 1e9*(delay3[0] + delay3[2])/2
  let dac3_fall_ns = 1e9*(delay3[1] + delay3[3])/2
  let dac2_rise_ns = 1e9*(delay2[0] + delay2[2])/2
  let dac2_fall_ns = 1e9*(delay2[1] + delay2[3])/2
  echo "dac1_rise_ns = $&dac1_rise_ns"
  echo "dac1_fall_ns = $&dac1_fall_ns"
  echo "dac3_rise_ns = $&dac3_rise_ns"
  echo "dac3_fall_ns = $&dac3_fall_ns"
  echo "dac2_rise_ns = $&dac2_rise_ns"
  echo "dac2_fall_ns = $&dac2_fall_ns"
else
  echo "error: a DAC unit step is missing or out of order"
end
let threshold3_mv = 1e3*threshold
let overdrive_mv = 1e3*mean(abs(overdrives))
let overdrive_min_mv = 1e3*vecmin(abs(overdrives))
echo "threshold3_mv = $&threshold3_mv"
echo "overdrive_mv = $&overdrive_mv"
echo "overdrive_min_mv = $&overdrive_min_mv"
.endc
.end
