offset bench: input-referred offset of integrator1 at DAC1 codes 3 and 4
* ==============================================================================
* offset.sp        Input-referred offset of the first integrator
* ==============================================================================
.include circuits/integrator1.sp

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
* DAC1 bits and TEST
* ------------------------------------------------------------------------------
* q0 to q2 high and q4 to q6 low; bit 3 alone moves between the two codes
Vhigh      high     0        {vdd}
Vlow       low      0        0
Vq3        q3       0        0
Vqb3       qb3      0        {vdd}

* ------------------------------------------------------------------------------
* Input servo
* ------------------------------------------------------------------------------
* An ideal loop sets the differential input that holds x1 at zero difference.
Berror     drive    0        V = -{servo}*(v(x1p) - v(x1n))
Bsourcep   sourcep  0        V = {vcm} + 0.5*v(drive)
Bsourcen   sourcen  0        V = {vcm} - 0.5*v(drive)
Rsourcep   sourcep  inp      50
Rsourcen   sourcen  inn      50

* ------------------------------------------------------------------------------
* First integrator and its load
* ------------------------------------------------------------------------------
Xintegrator inp inn x1p x1n low high high high q3 low low low
+          low low low qb3 high high high vrefp vrefn vcm ib 0 vdd vss integrator1

* ota2's virtual grounds and outputs are held at VCM by the bench, because
* integrator2 has no DC operating point outside the modulator loop.
Vground2   ground2  0        {vcm}
Xload      x1p x1n inp inn ground2 ground2 ground2 ground2 ground2 ground2
+          low low low low low low low
+          high high high high high high high low low low low low low low
+          high high high high high high high vrefp vrefn 0 vdd vss loop_network

.control
set num_threads=1

* code 3
op
let supply = v(vdd)
let input3 = v(sourcep) - v(sourcen)
let output3 = v(x1p) - v(x1n)
set input3 = "$&input3"
set output3 = "$&output3"

* code 4
alter vq3 dc = $&supply
alter vqb3 dc = 0
op
let input4 = v(sourcep) - v(sourcen)
let output4 = v(x1p) - v(x1n)

let input_offset_mv = 500*($input3 + input4)
let dac_step_mv = 1000*(input4 - $input3)
let output_residual_mv = 1000*max(abs($output3), abs(output4))
echo "input_offset_mv = $&input_offset_mv"
echo "dac_step_mv = $&dac_step_mv"
echo "output_residual_mv = $&output_residual_mv"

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
