opamp1_loop bench: loaded DC gain and loop margins of opamp1 in integrator1
* ==============================================================================
* opamp1_loop.sp        Loaded gain and loop margins of opamp1
* ==============================================================================
* The deck repeats integrator1's wiring with the loop probe placed between
* opamp1's outputs and x1, where the parent has no net of its own to cut.

.param vcm=0.6 vrefp=0.85 vrefn=0.35 servo=100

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
* DAC1 code 3 and TEST low
* ------------------------------------------------------------------------------
Vhigh      high     0        {vdd}
Vlow       low      0        0

* ------------------------------------------------------------------------------
* Input servo
* ------------------------------------------------------------------------------
* The servo holds x1 at the target difference at DC; its 1000 s time constant
* keeps it out of every AC run.
Vtarget    target   0        0
Berror     error    0        V = {servo}*(v(target) - v(x1p) + v(x1n))
Rservo     error    drive    1meg
Cservo     drive    0        1m
Bsourcep   sourcep  0        V = {vcm} + 0.5*v(drive)
Bsourcen   sourcen  0        V = {vcm} - 0.5*v(drive)
Rsourcep   sourcep  inp      50
Rsourcen   sourcen  inn      50

* ------------------------------------------------------------------------------
* First integrator
* ------------------------------------------------------------------------------
Xopamp     vgp vgn outp outn vcm ib vdd vss opamp1
Xnetwork   inp inn vgp vgn x1p x1n low high high high low low low low
+          low low low high high high high vrefp vrefn 0 vdd vss input_network
XCWx1p     x1p vss cparasitic c=30f
XCWx1n     x1n vss cparasitic c=30f

* loop probe
Vprobep    x1p      outp     DC 0 AC 0
Vproben    x1n      outn     DC 0 AC 0
Iprobep    0        x1p      DC 0 AC 0
Iproben    0        x1n      DC 0 AC 0

* ------------------------------------------------------------------------------
* Load: integrator2 input
* ------------------------------------------------------------------------------
* ota2's virtual grounds and outputs are held at VCM by the bench, because
* integrator2 has no DC operating point outside the modulator loop.
Vground2   ground2  0        {vcm}
Xload      x1p x1n inp inn ground2 ground2 ground2 ground2 ground2 ground2
+          low low low low low low low
+          high high high high high high high low low low low low low low
+          high high high high high high high vrefp vrefn 0 vdd vss loop_network

.control
set num_threads=1

* loaded DC gain at opamp1's own pins
alter vtarget dc = 0.02
op
let outhigh = v(x1p) - v(x1n)
let inhigh  = v(vgp) - v(vgn)
set outhigh = "$&outhigh"
set inhigh  = "$&inhigh"
alter vtarget dc = -0.02
op
let gain = ($outhigh - v(x1p) + v(x1n))/($inhigh - v(vgp) + v(vgn))
let loop_gain_db = db(gain)
set loop_gain_db = "$&loop_gain_db"

* operating point
alter vtarget dc = 0
op
let idd_ma      = -1000*i(vdd)
let output_cm_v = 0.5*(v(x1p) + v(x1n))
let input_cm_v  = 0.5*(v(vgp) + v(vgn))
set idd_ma      = "$&idd_ma"
set output_cm_v = "$&output_cm_v"
set input_cm_v  = "$&input_cm_v"

* differential loop, voltage then current injection
alter @vprobep[acmag] = 0.5
alter @vproben[acmag] = -0.5
ac dec 40 1k 10g
let tv = -(v(outp) - v(outn))/(v(x1p) - v(x1n))
let opengain = db((v(outp) - v(outn))/(v(vgp) - v(vgn)))
let gbw_hz = 0
meas ac gbw_hz when opengain=0 fall=last
let gbw_mhz = gbw_hz/1e6
set gbw_mhz = "$&gbw_mhz"
set voltageplot = $curplot

alter @vprobep[acmag] = 0
alter @vproben[acmag] = 0
alter @iprobep[acmag] = 0.5
alter @iproben[acmag] = -0.5
ac dec 40 1k 10g
let ia = i(vprobep) - i(vproben)
let ti = ia/(1 - ia)

* Middlebrook's combination of the two return ratios
let loop = ({$voltageplot}.tv*ti - 1)/({$voltageplot}.tv + ti + 2)
let loopdb = db(loop)
let loopphase = 180/pi*ph(loop)
let loopphase = loopphase - 360*(loopphase gt 0)
let ugf_hz = 0
let crossover_phase_deg = -180
meas ac ugf_hz when loopdb=0 fall=last
meas ac crossover_phase_deg find loopphase at=ugf_hz
let phase_margin_deg = 180 + crossover_phase_deg
let ugf_mhz = ugf_hz/1e6
set phase_margin_deg = "$&phase_margin_deg"
set ugf_mhz = "$&ugf_mhz"

* common-mode loop
* The CMFB loop closes inside opamp1, so no probe at its pins cuts it. Its
* error pair takes sense - vcm, so vcm injects in series with the sense gate.
* The output's response to vcm, times the sense network's transfer from a
* second run, gives the return ratio free of vcm's capacitive feedthrough.
alter @iprobep[acmag] = 0
alter @iproben[acmag] = 0
alter @vcm[acmag] = 1
ac dec 40 1k 10g
let follow = 0.5*(v(outp) + v(outn))/v(vcm)
set followplot = $curplot

alter @vcm[acmag] = 0
alter @iprobep[acmag] = 0.5
alter @iproben[acmag] = 0.5
ac dec 40 1k 10g
let sensing = v(xopamp.sense)/(0.5*(v(outp) + v(outn)))
let cmloop = {$followplot}.follow*sensing/(1 - {$followplot}.follow*sensing)
let cmloopdb = db(cmloop)
let cmloopphase = 180/pi*ph(cmloop)
let cmloopphase = cmloopphase - 360*(cmloopphase gt 0)
let cm_ugf_hz = 0
let cm_crossover_phase_deg = -180
meas ac cm_ugf_hz when cmloopdb=0 fall=last
meas ac cm_crossover_phase_deg find cmloopphase at=cm_ugf_hz
let cm_phase_margin_deg = 180 + cm_crossover_phase_deg
let cm_ugf_mhz = cm_ugf_hz/1e6
let cm_dc_gain_db = cmloopdb[0]

* figures
echo "loop_gain_db = $loop_gain_db"
echo "phase_margin_deg = $phase_margin_deg"
echo "ugf_mhz = $ugf_mhz"
echo "gbw_mhz = $gbw_mhz"
echo "cm_phase_margin_deg = $&cm_phase_margin_deg"
echo "cm_ugf_mhz = $&cm_ugf_mhz"
echo "cm_dc_gain_db = $&cm_dc_gain_db"
echo "idd_ma = $idd_ma"
echo "output_cm_v = $output_cm_v"
echo "input_cm_v = $input_cm_v"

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
