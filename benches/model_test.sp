model_test bench: conductance at opamp1's virtual ground with TEST low and high
* ==============================================================================
* model_test.sp        Test-mode gain of the input network
* ==============================================================================
* opamp1's offset sees the input network's conductance at the virtual ground,
* Rin and DAC1 with TEST low and Rin/2 from the shorted taps and DAC1 with
* TEST high. The virtual grounds and x1 are held by ideal sources, so each
* conductance is read as a current, with DAC1 at code 3 on its own
* references.

.param vcm=0.6 vrefp=0.85 vrefn=0.35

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
Vtest      test     0        0

* ------------------------------------------------------------------------------
* Pins, held by the tester through 50 ohm
* ------------------------------------------------------------------------------
Vdrive     drive    0        0
Bsourcep   sourcep  0        V = {vcm} + 0.5*v(drive)
Bsourcen   sourcen  0        V = {vcm} - 0.5*v(drive)
Rsourcep   sourcep  inp      50
Rsourcen   sourcen  inn      50

* ------------------------------------------------------------------------------
* Input network at DAC1 code 3, virtual grounds and x1 held
* ------------------------------------------------------------------------------
Xnetwork   inp inn vgp vgn x1p x1n test high high high low low low low
+          low low low high high high high vrefp vrefn 0 vdd vss input_network
Vgroundp   vgp      0        {vcm}
Vgroundn   vgn      0        {vcm}
Voutp      x1p      0        {vcm}
Voutn      x1n      0        {vcm}

.control
set num_threads=1
let step = 2e-3

* operating mode at rest
op
let rest = v(vgp)
let high_side = rest + step/2
let low_side = rest - step/2
let base = i(vgroundp) - i(vgroundn)
set rest = "$&rest"
set high_side = "$&high_side"
set low_side = "$&low_side"
set base = "$&base"

* virtual ground moved, as opamp1's offset moves it
alter vgroundp dc = $high_side
alter vgroundn dc = $low_side
op
let operating_us = -1e6*(i(vgroundp) - i(vgroundn) - $base)/step
set operating_us = "$&operating_us"
alter vgroundp dc = $rest
alter vgroundn dc = $rest

* pins moved, for Rin with its source
alter vdrive dc = $&step
op
let pin_us = 1e6*(i(vgroundp) - i(vgroundn) - $base)/step
set pin_us = "$&pin_us"
alter vdrive dc = 0

* test mode at rest, then the virtual ground moved
let supply = v(vdd)
alter vtest dc = $&supply
op
let base = i(vgroundp) - i(vgroundn)
set base = "$&base"
alter vgroundp dc = $high_side
alter vgroundn dc = $low_side
op
let test_us = -1e6*(i(vgroundp) - i(vgroundn) - $base)/step

echo "operating_us = $operating_us"
echo "test_us = $&test_us"
echo "pin_us = $pin_us"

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
