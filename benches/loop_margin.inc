* ==============================================================================
* loop_margin.inc        Phase margin from an unwrapped loop phase
* ==============================================================================
* Control lines for a deck's .control block, after an AC run whose plot holds
* margin_db, margin_phase (degrees, unwrapped with cph from the first point)
* and margin_frequency (Hz). They leave margin_deg and its companions in that
* plot, or print an error and leave no margin_deg.
*
* The band that ends at the last 0 dB crossing starts at the crossing below it
* where |T| rises through 1, or at the first point. The critical phase is the
* odd multiple of -180 degrees just below the phase at the band's start, and
* the margin is the least distance above it anywhere in the band. A phase that
* passes the critical phase while |T| >= 1 therefore reads negative, where a
* fold of the crossover phase alone would read a large margin.

* ------------------------------------------------------------------------------
* Crossings
* ------------------------------------------------------------------------------
let margin_points   = length(margin_db)
let margin_pair     = vector(margin_points - 1)
let margin_point    = vector(margin_points)
let margin_low      = margin_db[0,margin_points-2]
let margin_high     = margin_db[1,margin_points-1]
let margin_steps    = margin_phase[1,margin_points-1] - margin_phase[0,margin_points-2]
let margin_fall     = vecmax((margin_pair + 1)*(margin_low ge 0)*(margin_high lt 0)) - 1
let margin_rise     = vecmax((margin_pair + 1)*(margin_low lt 0)*(margin_high ge 0)*(margin_pair lt margin_fall)) - 1
let margin_step_deg = vecmax(abs(margin_steps)*(margin_pair le margin_fall))

* A phase step near 180 degrees cannot be unwrapped, so a step above 45
* degrees between neighbouring points up to the crossover stops the reading.
* Steps above the crossover do not enter the margin.
if margin_fall < 0
    echo "Error: loop_margin: the loop gain never falls through 0 dB"
else
if margin_step_deg > 45
    echo "Error: loop_margin: the phase steps by $&margin_step_deg degrees between points, too coarse to unwrap"
else

* ------------------------------------------------------------------------------
* Band and margin
* ------------------------------------------------------------------------------
let margin_share = margin_db[margin_fall]/(margin_db[margin_fall] - margin_db[margin_fall+1])
let margin_crossover_hz  = margin_frequency[margin_fall]*(margin_frequency[margin_fall+1]/margin_frequency[margin_fall])^margin_share
let margin_crossover_deg = margin_phase[margin_fall] + margin_share*(margin_phase[margin_fall+1] - margin_phase[margin_fall])
let margin_start_hz  = margin_frequency[0]
let margin_start_deg = margin_phase[0]
if margin_rise >= 0
    let margin_share = margin_db[margin_rise]/(margin_db[margin_rise] - margin_db[margin_rise+1])
    let margin_start_hz  = margin_frequency[margin_rise]*(margin_frequency[margin_rise+1]/margin_frequency[margin_rise])^margin_share
    let margin_start_deg = margin_phase[margin_rise] + margin_share*(margin_phase[margin_rise+1] - margin_phase[margin_rise])
end
let margin_critical_deg = 180*(2*floor((margin_start_deg - 180)/360) + 1)
let margin_band = (margin_point gt margin_rise)*(margin_point le margin_fall)
let margin_lowest_deg = vecmin(margin_phase + 1e6*(1 - margin_band))
if margin_crossover_deg < margin_lowest_deg
    let margin_lowest_deg = margin_crossover_deg
end
if margin_start_deg < margin_lowest_deg
    let margin_lowest_deg = margin_start_deg
end
let margin_deg = margin_lowest_deg - margin_critical_deg
end
end
