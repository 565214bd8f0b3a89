model_opamp1 bench: loaded DC gain and gain-bandwidth of opamp1 in integrator1
* ==============================================================================
* model_opamp1.sp        Loaded gain and GBW of opamp1 for the model
* ==============================================================================
* The circuit is that of opamp1_loop, with the probe between opamp1's outputs
* and x1. Only the loaded gain and the voltage-injection sweep that gives the
* unity-gain frequency of x1 against VG1 are run.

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

.option klu rshunt=1e12

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Loaded DC gain at opamp1's own pins
* ------------------------------------------------------------------------------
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
echo "loop_gain_db = $&loop_gain_db"

* ------------------------------------------------------------------------------
* Gain-bandwidth
* ------------------------------------------------------------------------------
alter vtarget dc = 0
alter @vprobep[acmag] = 0.5
alter @vproben[acmag] = -0.5
ac dec 20 1meg 3g
let opengain = db((v(outp) - v(outn))/(v(vgp) - v(vgn)))
let gbw_hz = 0
meas ac gbw_hz when opengain=0 fall=last
let gbw_mhz = gbw_hz/1e6
echo "gbw_mhz = $&gbw_mhz"
.endc
.end
