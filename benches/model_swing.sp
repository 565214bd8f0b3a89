model_swing bench: differential output clip of opamp1 and ota2 with their real loads
* ==============================================================================
* model_swing.sp        Output swings of both amplifiers for the model
* ==============================================================================
* At DC neither integrator has feedback, so a differential input drives each
* amplifier into its output limit: opamp1 through the input network with
* integrator2's input as load, ota2 at its own inputs with the loop network
* as load. The quantizer draws no current at DC and is left off. The smaller
* of the two polarities is taken.
.param vcm=0.6 vrefp=0.85 vrefn=0.35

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
Vhigh      high     0        {vdd}
Vlow       low      0        0

* ------------------------------------------------------------------------------
* opamp1 in integrator1, DAC1 at code 3
* ------------------------------------------------------------------------------
Vdd1       vdd1     0        {vdd}
Ibias1     vdd1     ib1      20u
Rbias1     vdd1     ib1      10meg
Vdrive1    drive1   0        0
Bsourcep   sourcep  0        V = {vcm} + 0.5*v(drive1)
Bsourcen   sourcen  0        V = {vcm} - 0.5*v(drive1)
Rsourcep   sourcep  inp      50
Rsourcen   sourcen  inn      50
Xopamp     vgp vgn x1p x1n vcm ib1 vdd1 vss opamp1
Xnetwork   inp inn vgp vgn x1p x1n low high high high low low low low
+          low low low high high high high vrefp vrefn 0 vdd vss input_network
XCWx1p     x1p      vss      cparasitic c=30f
XCWx1n     x1n      vss      cparasitic c=30f
Vground1   ground1  0        {vcm}
Xload1     x1p x1n inp inn ground1 ground1 ground1 ground1 ground1 ground1
+          low low low low low low low
+          high high high high high high high low low low low low low low
+          high high high high high high high vrefp vrefn 0 vdd vss loop_network

* ------------------------------------------------------------------------------
* ota2 in integrator2, virtual grounds driven
* ------------------------------------------------------------------------------
Vdd2       vdd2     0        {vdd}
Ibias2     vdd2     ib2      20u
Rbias2     vdd2     ib2      10meg
Vdrive2    drive2   0        0
Bgroundp   vg2p     0        V = {vcm} + 0.5*v(drive2)
Bgroundn   vg2n     0        V = {vcm} - 0.5*v(drive2)
Xota       vg2p vg2n vp vn vcm ib2 vdd2 vss ota2
Vhold2     hold2    0        {vcm}
Rpin2p     hold2    pin2p    50
Rpin2n     hold2    pin2n    50
Xload2     hold2 hold2 pin2p pin2n ghold ghold vp vn vp vn high high high high low low low
+          low low low low high high high high high high high low low low
+          low low low low high high high vrefp vrefn 0 vdd vss loop_network
Vghold     ghold    0        {vcm}
XCWvp      vp       vss      cparasitic c=10f
XCWvn      vn       vss      cparasitic c=10f

.option klu rshunt=1e12

.control
set num_threads=1

* both polarities, drive1 at the pins and drive2 at ota2's inputs
alter vdrive1 dc = 0.4
alter vdrive2 dc = 0.1
op
let high1 = v(x1p) - v(x1n)
let high2 = v(vp) - v(vn)
set high1 = "$&high1"
set high2 = "$&high2"
alter vdrive1 dc = -0.4
alter vdrive2 dc = -0.1
op
let low1 = v(x1p) - v(x1n)
let low2 = v(vp) - v(vn)

* A swing of 0 marks an output that did not reverse with its drive.
let swing1_mv = 1e3*min(abs($high1), abs(low1))
let swing2_mv = 1e3*min(abs($high2), abs(low2))
if $high1*low1 ge 0
  let swing1_mv = 0
end
if $high2*low2 ge 0
  let swing2_mv = 0
end
let high1_mv = 1e3*$high1
let low1_mv = 1e3*low1
let high2_mv = 1e3*$high2
let low2_mv = 1e3*low2
echo "swing1_mv = $&swing1_mv"
echo "swing2_mv = $&swing2_mv"
echo "opamp1_high_mv = $&high1_mv"
echo "opamp1_low_mv = $&low1_mv"
echo "ota2_high_mv = $&high2_mv"
echo "ota2_low_mv = $&low2_mv"
.endc
.end
