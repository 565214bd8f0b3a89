loop_margin test case: Two poles, 1 MHz unity gain, second pole at 1 MHz
* ==============================================================================
* loop_margin_plain.sp        Two poles, 1 MHz unity gain, second pole at 1 MHz
* ==============================================================================
Rscale     scale    0        1k
Vscale     scale    0        DC 0 AC 1

.control
set num_threads=1
ac dec 100 1k 1g
let s = j(2*pi*real(frequency))
let wu = 2*pi*1e6
let loop = wu/(s*(1 + s/wu))
let margin_db        = db(loop)
let margin_phase     = 180/pi*cph(loop)
let margin_frequency = real(frequency)
.include benches/loop_margin.inc
echo "margin_deg = $&margin_deg"
echo "critical_deg = $&margin_critical_deg"
echo "crossover_hz = $&margin_crossover_hz"
.endc
.end
