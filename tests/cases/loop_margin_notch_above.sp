loop_margin test case: two-pole loop with a sharp notch far above its crossover
* ==============================================================================
* loop_margin_notch_above.sp        Sharp notch above the crossover
* ==============================================================================
Rscale     scale    0        1k
Vscale     scale    0        DC 0 AC 1

.control
set num_threads=1
ac dec 100 1k 10g
let s = j(2*pi*real(frequency))
* The zero pair at 1 GHz has a damping of 1e-4, so the phase jumps by about
* 180 degrees between two points there, three decades above the crossover.
let wu = 2*pi*1e6
let wn = 2*pi*1e9
let notch = (s*s - 2e-4*wn*s + wn*wn)/((s + wn)*(s + wn))
let loop = notch*wu/(s*(1 + s/wu))
let margin_db        = db(loop)
let margin_phase     = 180/pi*cph(loop)
let margin_frequency = real(frequency)
.include benches/loop_margin.inc
echo "margin_deg = $&margin_deg"
echo "critical_deg = $&margin_critical_deg"
echo "crossover_hz = $&margin_crossover_hz"
.endc
.end
