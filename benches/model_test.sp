model_test bench: gain of opamp1's offset at the code with TEST low and high
* ==============================================================================
* model_test.sp        Test-mode gain of the first integrator
* ==============================================================================
.include circuits/integrator1.sp

.param vcm=0.6 servo=10

* ------------------------------------------------------------------------------
* Supplies, pins and bias
* ------------------------------------------------------------------------------
Vdd        vdd      0        {vdd}
Vss        vss      0        0
Vcm        vcms     0        {vcm}
Rcm        vcms     vcm      10
Ibias      vdd      ib       20u
Rbias      vdd      ib       10meg

* The tester holds the pins at the common mode.
Vpins      pins     0        {vcm}
Rsourcep   pins     inp      50
Rsourcen   pins     inn      50

* ------------------------------------------------------------------------------
* DAC1 at code 3 and TEST
* ------------------------------------------------------------------------------
Vhigh      high     0        {vdd}
Vlow       low      0        0
Vtest      test     0        0

* ------------------------------------------------------------------------------
* Reference servo
* ------------------------------------------------------------------------------
* At code 3 DAC1 adds (VREFP - VREFN)/7 at the virtual ground, as an input
* would. The servo moves the references about VCM until x1 sits at the
* target, so the DAC level that balances opamp1's offset is read with the
* pins at rest in both modes. The drive is bounded to +-0.2 V because the
* references bias every DAC switch, and an unbounded servo sent them tens
* of volts away during the Newton iterations.
Vtarget    target   0        0
Berror     drive    0        V = 0.2*tanh(-{servo}*(v(x1p) - v(x1n) - v(target))/0.2)
Brefp      refps    0        V = {vcm} + 0.5*v(drive)
Rrefp      refps    vrefp    10
Brefn      refns    0        V = {vcm} - 0.5*v(drive)
Rrefn      refns    vrefn    10

* ------------------------------------------------------------------------------
* First integrator and its load
* ------------------------------------------------------------------------------
Xintegrator inp inn x1p x1n test high high high low low low low
+          low low low high high high high vrefp vrefn vcm ib 0 vdd vss integrator1

* ota2's virtual grounds and outputs are held at VCM by the bench, because
* integrator2 has no DC operating point outside the modulator loop.
Vground2   ground2  0        {vcm}
Xload      x1p x1n inp inn ground2 ground2 ground2 ground2 ground2 ground2
+          low low low low low low low
+          high high high high high high high low low low low low low low
+          high high high high high high high vrefp vrefn 0 vdd vss loop_network

.control
set num_threads=1
let held = 0.05
let held_low = -held

* Each mode holds x1 at +held and -held. The slope of the DAC level against
* the virtual ground's voltage is the gain that opamp1's offset sees.
* operating mode
alter vtarget dc = $&held
op
let level_high = (v(vrefp) - v(vrefn))/7
let vg_high = v(xintegrator.vgp) - v(xintegrator.vgn)
set level_high = "$&level_high"
set vg_high = "$&vg_high"
alter vtarget dc = $&held_low
op
let level_low = (v(vrefp) - v(vrefn))/7
let vg_low = v(xintegrator.vgp) - v(xintegrator.vgn)
let operating_vg_gain = ($level_high - level_low)/($vg_high - vg_low)
let operating_balance_mv = 500*($level_high + level_low)
set operating_vg_gain = "$&operating_vg_gain"
set operating_balance_mv = "$&operating_balance_mv"

* test mode
let supply = v(vdd)
alter vtest dc = $&supply
alter vtarget dc = $&held
op
let level_high = (v(vrefp) - v(vrefn))/7
let vg_high = v(xintegrator.vgp) - v(xintegrator.vgn)
set level_high = "$&level_high"
set vg_high = "$&vg_high"
alter vtarget dc = $&held_low
op
let level_low = (v(vrefp) - v(vrefn))/7
let vg_low = v(xintegrator.vgp) - v(xintegrator.vgn)
let test_vg_gain = ($level_high - level_low)/($vg_high - vg_low)
let test_balance_mv = 500*($level_high + level_low)

echo "operating_vg_gain = $operating_vg_gain"
echo "test_vg_gain = $&test_vg_gain"
echo "operating_balance_mv = $operating_balance_mv"
echo "test_balance_mv = $&test_balance_mv"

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
