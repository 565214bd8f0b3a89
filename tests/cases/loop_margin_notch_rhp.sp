loop_margin test case: Loop gain with a right-half-plane zero pair below 0 dB
* ==============================================================================
* loop_margin_notch_rhp.sp        Loop gain with a right-half-plane zero pair below 0 dB
* ==============================================================================
Rscale     scale    0        1k
Vscale     scale    0        DC 0 AC 1

.control
set num_threads=1
ac dec 100 1k 10g
let s = j(2*pi*real(frequency))
* A complex zero pair near 20 kHz turns the phase by 180 degrees where |T|
* is about -20 dB, and the band gain of 20 dB brings |T| above 1 from 29 kHz.
let wn = 2*pi*2e4
let wl = 2*pi*1e5
let wh = 2*pi*1e6
let wp = 2*pi*1e7
let notch = (s*s - 0.1*wn*s + wn*wn)/((s + wn)*(s + wn))
let loop = notch*10*(s/wl)/((1 + s/wl)*(1 + s/wh)*(1 + s/wp))
let margin_db        = db(loop)
let margin_phase     = 180/pi*cph(loop)
let margin_frequency = real(frequency)
.include benches/loop_margin.inc
echo "margin_deg = $&margin_deg"
echo "critical_deg = $&margin_critical_deg"
echo "crossover_hz = $&margin_crossover_hz"
.endc
.end
