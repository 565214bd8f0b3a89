test_short bench: residual of the TEST short with 20 mV left on the pins
* ==============================================================================
* test_short.sp        Residual input of the TEST short
* ==============================================================================
* The virtual grounds are held by ideal 0.6 V sources, so the integrator's
* input current is read directly and no servo is needed at DC.
* test_residual_mv is the differential pin voltage that, in normal mode, would
* drive the same integrator input current as the residual does in test mode:
* 20 mV times the current ratio of the two modes. This is the error it adds
* to the offset word.

.param vcm=0.6 vrefp=0.85 vrefn=0.35 left=0.02

* ------------------------------------------------------------------------------
* Supplies, references and bits
* ------------------------------------------------------------------------------
Vdd        vdd      0        {vdd}
Vss        vss      0        0
Vrefp      refps    0        {vrefp}
Rrefp      refps    vrefp    10
Vrefn      refns    0        {vrefn}
Rrefn      refns    vrefn    10
Vhigh      high     0        {vdd}
Vlow       low      0        0
Vtest      test     0        {vdd}

* ------------------------------------------------------------------------------
* Driver left on the pins
* ------------------------------------------------------------------------------
Vdrive     drive    0        {left}
Bsourcep   sourcep  0        V = {vcm} + 0.5*v(drive)
Bsourcen   sourcen  0        V = {vcm} - 0.5*v(drive)
Rsourcep   sourcep  inp      50
Rsourcen   sourcen  inn      50

* ------------------------------------------------------------------------------
* Input network at DAC1 code 3, ideal virtual grounds
* ------------------------------------------------------------------------------
Xnetwork   inp inn vgp vgn x1p x1n test high high high low low low low
+          low low low high high high high vrefp vrefn 0 vdd vss input_network
Vgroundp   vgp      0        {vcm}
Vgroundn   vgn      0        {vcm}
Voutp      x1p      0        {vcm}
Voutn      x1n      0        {vcm}

.control
set num_threads=1

* DAC current alone
alter vdrive dc = 0
op
let base = i(vgroundp) - i(vgroundn)
let basep = i(vgroundp)
set base = "$&base"
set basep = "$&basep"

* test mode with the driver's 20 mV
alter vdrive dc = 0.02
op
let shorted = i(vgroundp) - i(vgroundn) - $base
let taps = v(xnetwork.tapp) - v(xnetwork.tapn)
let pin = (v(sourcep) - v(inp))/50
let inner = i(vgroundp) - $basep
let test_switch_ohm = taps/(pin - inner)
let tap_residual_mv = 1000*taps
set shorted = "$&shorted"
set test_switch_ohm = "$&test_switch_ohm"
set tap_residual_mv = "$&tap_residual_mv"

* normal mode with the same 20 mV
alter vtest dc = 0
op
let normal = i(vgroundp) - i(vgroundn) - $base
let test_residual_mv = 20*$shorted/normal
let test_attenuation_db = db(normal/$shorted)

echo "test_residual_mv = $&test_residual_mv"
echo "test_switch_ohm = $test_switch_ohm"
echo "tap_residual_mv = $tap_residual_mv"
echo "test_attenuation_db = $&test_attenuation_db"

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
