model_noise bench: input-referred noise of integrator1 in 2 MHz, from .noise
* ==============================================================================
* model_noise.sp        In-band input noise of the first integrator
* ==============================================================================
* The modulator is clocked, so this is an estimate: the DACs rest at code 3
* with their units connected as they are in every clock, and the switches'
* own sampling is left out. A slow servo holds x1 balanced at DC and stays
* out of the analysis.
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
* DAC1 code 3 and TEST low
* ------------------------------------------------------------------------------
Vhigh      high     0        {vdd}
Vlow       low      0        0

* ------------------------------------------------------------------------------
* Input through 50 ohm, with the servo
* ------------------------------------------------------------------------------
* Vinput is the noise analysis' input, one volt differential at the sources.
Vinput     input    0        DC 0 AC 1
Berror     error    0        V = -{servo}*(v(x1p) - v(x1n))
Rservo     error    drive    1meg
Cservo     drive    0        1m
Bsourcep   sourcep  0        V = {vcm} + 0.5*v(drive) + 0.5*v(input)
Bsourcen   sourcen  0        V = {vcm} - 0.5*v(drive) - 0.5*v(input)
Rsourcep   sourcep  inp      50
Rsourcen   sourcen  inn      50

* ------------------------------------------------------------------------------
* First integrator and its load
* ------------------------------------------------------------------------------
Xintegrator inp inn x1p x1n low high high high low low low low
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

* ------------------------------------------------------------------------------
* Noise in band
* ------------------------------------------------------------------------------
* Integrated from 10 kHz, where the model's 16384-sample record has its
* third bin, to the 2 MHz band edge.
noise v(x1p, x1n) vinput dec 20 10k 2meg
let noise_nv_rthz = 1e9*inoise_total/sqrt(2meg - 10k)
echo "noise_nv_rthz = $&noise_nv_rthz"

* spot densities, 20 points a decade from 10 kHz
setplot previous
let density_100k_nv_rthz = 1e9*inoise_spectrum[20]
let density_1meg_nv_rthz = 1e9*inoise_spectrum[40]
let spot_100k_hz = frequency[20]
let spot_1meg_hz = frequency[40]
echo "density_100k_nv_rthz = $&density_100k_nv_rthz"
echo "density_1meg_nv_rthz = $&density_1meg_nv_rthz"
echo "spot_100k_hz = $&spot_100k_hz"
echo "spot_1meg_hz = $&spot_1meg_hz"
.endc
.end
