# rotdsm design notes

## 1 Input devices at slow_cold

The input devices were characterised before sizing at slow_cold (ss, 1.08 V, -20 C), with the gate at VCM = 0.6 V and the drain near 0.45 V, in a characterisation deck run outside the benches (schematic, 10 µm wide device). The table gives the current density at gm/Id = 15 and the Vgs there for the NMOS of opamp1, and the tail voltage that is left.

| L | Density at gm/Id 15 | Vgs | Tail left |
|---|---|---|---|
| 0.3 µm | 6.3 µA/µm | 0.483 V | 0.117 V |
| 0.5 µm | 4.7 µA/µm | 0.450 V | 0.150 V |
| 1 µm | 2.6 µA/µm | 0.420 V | 0.180 V |
| 2 µm | 1.3 µA/µm | 0.395 V | 0.205 V |

opamp1 uses W = 100 µm, L = 1 µm per side at 176 µA (slow_cold), where Vgs = 0.398 V, gm/Id = 17.3 and the tail node sits at 0.202 V. An L of 0.3 µm would leave less than the 0.12 V that the tail needs. A short PMOS is weak at slow_cold (Vsg = 0.655 V for 4 µA/µm at L = 0.3 µm, against 0.545 V at tt). VCM therefore stays at 0.6 V.

## 2 Loop design

The loop design is described in the loop synthesis document. The failures met on the way are kept here.

1. An exact fit of the Butterworth target needs a negative DAC3 ratio (r ≈ -0.3) with DAC2 adding to the loop. Such loops are only conditionally stable. In the model, a tone that starts in overload drives the quantizer to one end, and the G1 integrator then runs away with nothing to stop it. The fix was to keep r small and positive and accept an approximate fit, judged by the realised NTF and by time-domain runs from rest.
2. A target with the enhancement pole written into the DT NTF, (1 - z^-1)/(1 - P·z^-1) times a second-order NTF, is not what the circuit makes. The continuous-time coupling of v through Ra forms a unity local loop, not a sampled-data factor, and fitting to that target gave loops that diverged at once. The target was changed to a plain third-order response with three zeros at DC.
3. With ota2 carried as a transconductor in the model, a least-squares fit of the first 24 pulse-response samples ran away (Cff of 10 to 19 times C2, or loops unstable at nominal RC). Because the G1 loop cancels C2's feedback at low frequency, ota2 leaves the third integrator lossy, and the late samples of the real loop grow about linearly where the target's grow quadratically, so no coefficients match them. The fit now holds kf, weights only the first four samples, and a robust search over RC and delay follows it (loop synthesis document, Section 4).
4. The first fits of the weighted scheme gave unstable loops at random, because the target NTF's cutoff was searched on an impulse response cut to the five samples of the fit, which misstates its peak. The cutoff is now searched on a 64-sample impulse response and the loop filter is cut afterwards.
5. Fitted without a feedforward, every stable point had an STF of 1.4 to 2.4 at 1 to 2 MHz (model, ota2 at tt), so a -6 dBFS tone near the band edge asks for more than the DAC's full scale and overloads the quantizer (review V10). A capacitor Cu from the same pin and a resistor Ru from the other pin into VG2 flatten the STF to within 3 % of one up to 2 MHz.
6. The refitted loop relies on ota2's measured speed. With an ideal ota2 the same coefficients overload the quantizer (peak |v| of 0.52 V, 18 % of clocks beyond 0.25 V, model at nominal RC). A redesigned ota2 therefore needs ota2_params rerun and the loop refitted with its figures before the two are combined.
7. The committed point's linear model runs away on a DC step of 40 % of full scale from rest, since it has no amplifier limits, which is the overload of review V3 in the model. The model's DC tests use 20 % of full scale. The refitted point converts a 40 % step (Section 5 of the loop synthesis document).
8. A second refit was made for ota2's second cut (717 MHz at tt, Section 4): the refit's coefficients diverged with that ota2 at RC x0.75 with a 0.2 Ts delay, since they had relied on ota2's lag. The new point (R2 44.0 kΩ, Cff 1.19 pF, Cg of 15 units, Ru 85.7 kΩ, DAC2 weight 846 kΩ, DAC3 weight 305 kΩ) read 67.9 dB at nominal RC and 63.2 dB at RC x1.22 in the model (8192 clocks, tt figures), about 1 dB above the committed point. On transistors (`tone`, no mismatch, integrator1 extracted, 32 + 512 clocks) the pair read 62.8, 61.9, 61.9 and 69.3 dB at tt, slow_cold, slow_hot and fast, against 67.7, 62.8, 62.3 and 69.6 dB for the committed point with the first cut, and 68.4 dB against 66.3 dB on `tone_edge` at tt. Its transistor record at tt lay 4 to 8 dB above the model's on the same start and record in every in-band group of bins (0.6 to 2 MHz), and 5 dB below the model's figure, where the committed point agrees with its model within 1 dB. The cause was not found in the time given. The committed point and ota2's first cut were kept, and the second refit is kept only in this note.

## 3 First integrator

1. The tail and sink mirrors were off by 20 to 40 %, because the finger widths differed from the bias diode and L = 0.5 µm gave an output resistance of only 3 to 6 kΩ. Every bias mirror now uses L = 1 µm with 4 µm fingers at 10 µA each.
2. The loaded gain was only 44 dB with an L = 0.5 µm input pair (ro = 3.9 kΩ at gm/Id 20). The pair is now W = 100 µm, L = 1 µm.
3. The CMFB trim devices were sized 2.5 times the diode instead of 5 times, and the output common mode sat at 0.70 V. The diode is now one 5 µm finger.
4. A common-mode probe at the op-amp pins read no loop at all, because the CMFB loop closes inside opamp1. The CM return ratio is now taken from an injection at vcm, combined with the sense network's transfer from a second run.
5. The input noise was 22 nV/√Hz at 100 kHz, 88 % of it 1/f noise from L = 0.3 µm PMOS loads. The loads are now W = 120 µm, L = 1 µm. Their gate capacitance made the first stage's local common-mode loop ring (19 dB peak), and 0.3 pF across each common-mode resistor damps it, at a cost of 7° of differential phase margin.
6. The DAC switch sizes first planned (NMOS 2 µm, PMOS 4 µm) measured 2.0 kΩ and 1.2 kΩ at slow_cold, 2.8 % of Ru1 against the 0.5 % budget. They are now NMOS 12 µm and PMOS 16 µm (about 300 Ω at slow_cold).
7. C1 was first drawn at 4.7 pF for a provisional tau1 of 3 clock periods. The design point needs tau1 = 6, and C1 is now 9.375 pF per side (drawn as eight equal units, Section 7).

The op-amp's white noise meets its budget (4.9 nV/√Hz at 2 MHz, tt), but 1/f noise raises the average over 1 kHz to 2 MHz to 7.5 nV/√Hz, against a budget of 6 nV/√Hz. These figures are estimates from `.noise` of the op-amp alone with a 1.2 pF and 260 kΩ load, run outside the benches. Meeting the budget needs a larger input pair and larger loads, which cost input capacitance and the stability of the local common-mode loop.
8. opamp1's phase margin at fast fell to 54.7° once C1 doubled and Cff grew to 1.77 pF with the design point. The Miller zero resistor was raised from 490 Ω to 650 Ω, which moves the left-half-plane zero nearer the crossover, and the margin is now 57.8° at fast and 62.5° at tt (`opamp1_loop`, schematic).
9. A margin of 56.5° at fast leaves no room for extraction against the 55° row. A larger zero resistor raised the crossover faster than the zero's phase lead (47° at fast with 975 Ω), and a smaller one lost the lead (53° with 490 Ω), so 650 Ω is kept and the Miller capacitors grow from 1.6 pF to 1.9 pF (1225 µm² a side, drawn as two 24.75 µm squares, Section 7). `opamp1_loop` on the schematic now reads 63.3° (fast), 66.8° (slow_cold), 68.0° (tt) and 72.4° (slow_hot), with a GBW of 157 MHz at tt and 119 MHz at slow_hot and CM margins of 65.0° to 75.1°.

## 4 Second integrator

ota2 is a folded cascode with an NMOS input pair and continuous-time CMFB. The input pair was characterised at slow_cold before sizing: at L = 0.5 µm and gm/Id 15 it needs Vgs = 0.43 V. In the present cut (the third) each input device carries 367 µA at W = 60 µm and each cascode branch 90 µA. The fixed top sources carry the bulk of the folding current and the CMFB trim sources the rest, 97 µA a side (1.05 mA in all at tt).

The table below gives the figures of `ota2_loop` at each corner in the loop network of the design point (schematic, no mismatch, runs `signoff sim signoff/rotdsm.toml ota2_loop --corner C --samples 0`). The unity-gain frequency (`gbw_mhz`) is that of an open-loop copy of ota2 driving a copy of the network with its virtual grounds held, with the quantizer as load. The loop gain and margins are those of ota2 in integrator2 with C2 and G1 in place. gm, the output conductance and the capacitances are per side, from a third copy with v and VG2 held by sources, and do not depend on the network. beta is C2 over all the capacitance at VG2 at 3 MHz (C2, Cg, Cff, the feedforward, ota2's input and wiring), and wc = beta·2π·f_u/fs.

| Figure | tt | slow_cold | slow_hot | fast |
|---|---|---|---|---|
| Unity-gain frequency, loaded | 514 MHz | 506 MHz | 402 MHz | 640 MHz |
| Loaded DC gain | 39.4 dB | 39.7 dB | 37.0 dB | 40.5 dB |
| Loop gain at 2 MHz | -5.5 dB | -2.8 dB | -5.1 dB | -7.5 dB |
| Loop crossover | 171 MHz | 175 MHz | 129 MHz | 214 MHz |
| Phase margin | 111.0° | 107.5° | 116.2° | 108.0° |
| CM phase margin | 76.9° | 77.2° | 79.7° | 77.1° |
| beta | 0.207 | 0.209 | 0.210 | 0.204 |
| Closed-loop corner wc | 10.5 | 10.4 | 8.3 | 12.8 |
| gm | 3.44 mS | 3.53 mS | 2.80 mS | 4.11 mS |
| gm phase at -45° | 602 MHz | 619 MHz | 570 MHz | 630 MHz |
| Output conductance | 9.1 µS | 11.3 µS | 13.2 µS | 7.7 µS |
| Input capacitance | 271 fF | 271 fF | 256 fF | 289 fF |
| Output capacitance | 75 fF | 77 fF | 81 fF | 73 fF |
| Tail voltage | 0.220 V | 0.165 V | 0.198 V | 0.245 V |
| Output common mode | 0.610 V | 0.595 V | 0.634 V | 0.595 V |
| Supply current | 1.05 mA | 0.98 mA | 1.02 mA | 1.09 mA |

wc is at least 8 at every corner, with 8.3 at slow_hot. The cuts before it are described in Section 4.2.

### 4.1 Reading the loop phase

The differential loop gain has no DC path through C2 or G1, and below 0.2 MHz it is held near -29 dB by coupling through the references' 10 Ω source, which DAC2 and DAC3 share (with a 1 mΩ source it falls to -58 dB at 1 kHz). The C2 and G1 feedback rises at 40 dB per decade and cancels that term near 0.22 MHz, where |T| dips to -46 dB and the phase falls through -180° at 0.26 MHz with |T| = -36 dB. A sweep of 2000 points a decade shows the locus passing below the origin there, so the unwrapped phase keeps that turn. |T| then rises through 0 dB at 2.5 MHz (-300°), peaks at 2.5 dB, and falls through 0 dB at 82 MHz with -406° (first cut, tt). Because the turn happens where |T| is below 0.02, it does not encircle -1. The critical phase for the band where |T| ≥ 1 is -540°, and the margin is 134°, the figure that the fold of the crossover phase had given.

The deck now reads the margin from the unwrapped phase with a shared control fragment (`benches/loop_margin.inc`, tested on loops of known margin). It takes the band that ends at the last 0 dB crossing, takes as critical phase the odd multiple of -180° just below the phase where that band starts, and reports the least distance above it anywhere in the band. A loop whose phase passes the critical phase while |T| ≥ 1 therefore reads negative, where the fold would read a large margin. The sweep has 100 points a decade, and a phase step of more than 45° between two points below the crossover stops the reading. In the loop network of the design point the band starts at 4.1 MHz (tt) and the crossover lies at 128 MHz with -418°, so the critical phase is again -540°.

The common-mode margin was read from out/(vcm - out) of a run driven from vcm, folded the same way. That ratio is not the CMFB's return ratio: the pairs' tail follows vcm, the outputs follow vcm with a gain of 1.08 at DC (second cut, tt), and the ratio starts at -180°. The deck now takes the return ratio as minus the product of the transfer from pctl to the outputs (vcm run) and the transfer from the outputs to pctl (a run with a common current into v). It reads 32 dB at DC for the first cut, where the old ratio read 23 dB, and margins 5° to 8° higher than the old figures.

### 4.2 Second attempt at wc

The first cut (input devices of 52 µm at 275 µA, cascode branches of 60 µA, 0.81 mA at tt) read the figures below in the same runs and network.

| Figure | tt | slow_cold | slow_hot | fast |
|---|---|---|---|---|
| Unity-gain frequency, loaded | 422 MHz | 416 MHz | 329 MHz | 528 MHz |
| Phase margin | 121.8° | 115.9° | 127.7° | 118.5° |
| CM phase margin | 68.6° | 69.3° | 71.0° | 68.1° |
| Closed-loop corner wc | 8.7 | 8.6 | 6.9 | 10.7 |
| gm | 2.69 mS | 2.77 mS | 2.21 mS | 3.20 mS |

A second cut raised the unity-gain frequency to 717 MHz at tt (1.39 mA: input devices of 100 µm at 440 µA, cascode branches of 185 µA), with wc of 14.1, 14.1, 11.2 and 17.1 and phase margins of 101° to 107° over the corners. The loop was refitted to it (Section 2, note 8), and the pair converted worse on transistors than the first cut in its own loop, so it was not kept. It stays in the history of `circuits/ota2.sp`.

The third cut keeps the loop network as it is and asks of ota2 only the 16 % of unity-gain frequency that wc needs at slow_hot. The tail goes from 550 µA to 733 µA and the input devices from 52 µm to 60 µm, which holds their Vgs and the tail's headroom at slow_cold. The cascode branches go from 60 µA to 90 µA, which passes more of the input pair's signal current past the fold node (note 7 of Section 4.3). The fixed tops grow to 16 fingers of 13 µm to match, and the PMOS and NMOS cascodes are widened in proportion to their current. The bias is unchanged. The steps are listed below, each from `signoff sim signoff/rotdsm.toml ota2_loop --corner C --samples 0` (schematic, no mismatch).

| Step | Corner | f_u | wc | Phase margin | CM phase margin | Output CM | Current |
|---|---|---|---|---|---|---|---|
| tail 660 µA, inputs 52 µm, branches 90 µA | tt | 475 MHz | 9.79 | 115.8° | 76.2° | 0.601 V | 0.97 mA |
| tail 660 µA, inputs 52 µm, branches 90 µA | slow_hot | 370 MHz | 7.72 | 121.2° | 78.8° | 0.621 V | 0.94 mA |
| tail 733 µA, inputs 60 µm, tops 15 fingers | tt | 516 MHz | 10.47 | 111.1° | 78.0° | 0.580 V | 1.05 mA |
| tail 733 µA, inputs 60 µm, tops 15 fingers | slow_hot | 404 MHz | 8.32 | 115.9° | 80.0° | 0.598 V | 1.01 mA |
| tail 733 µA, inputs 60 µm, tops 15 fingers | slow_cold | 507 MHz | 10.39 | 107.6° | 78.2° | 0.568 V | 0.98 mA |
| tail 733 µA, inputs 60 µm, tops 15 fingers | fast | 642 MHz | 12.80 | 108.2° | 77.9° | 0.570 V | 1.09 mA |

With 15 fingers of fixed tops the output common mode sat 20 to 32 mV low (note 13 of Section 4.3). The third cut's 16 fingers bring it to 0.595 to 0.634 V, with the figures of the table in Section 4. The model was then run on the third cut with mismatch (`signoff sim signoff/rotdsm.toml model --corner C --samples 5 -j 2`, opamp1 and input_network extracted, the other blocks schematic, five samples). Its figures are model figures, on parameters that the run's block decks took from the third cut.

The table below gives each sample's figures (16384 clocks, noise estimate from `.noise` included), beside the range of the last sign-off run with the first cut.

| Run | Sample 1 | Sample 2 | Sample 3 | Sample 4 | Sample 5 | First cut, sign-off |
|---|---|---|---|---|---|---|
| sndr_db, slow_hot | 63.44 | 64.30 | 64.06 | 64.27 | 64.45 | 62.10 to 62.54 |
| sndr_rc_db, slow_hot | 62.78 | 63.08 | 62.24 | 62.27 | 62.77 | 59.94 to 61.51 |
| sndr_db, tt | 66.33 | 66.45 | 66.37 | 66.14 | 66.19 | 64.42 to 65.06 |
| sndr_rc_db, tt | 65.44 | 65.35 | 64.79 | 65.32 | 64.71 | 62.14 to 64.71 |

The sndr and sndr_rc rows hold on every sample, and the worst sndr at slow_hot rises by 1.3 dB to 63.44 dB. The offset word error stays within 0.12 mV. The model's peak |v| on the -6 dBFS tone reads 197 to 214 mV at slow_hot and 215 to 232 mV at tt, against the quantizer's 250 mV range.

On transistors (`signoff sim signoff/rotdsm.toml tone --corner tt --samples 2 -j 2`, schematic, 32 + 512 clocks, mismatch samples 1 and 2) the third cut reads 63.86 and 67.76 dB with 3.37 and 3.34 mW, against 60.91 and 66.30 dB with 3.09 and 3.04 mW for the first cut in the last sign-off run. Unlike the second cut, it also converts better on transistors, in the loop network that was fitted for the first cut. `signoff sim signoff/rotdsm.toml overload --corner slow_hot --samples 0` (schematic, no mismatch) reads 9 clocks of recovery, as the first cut did. The third cut is kept. Samples 3 and 4 of `tone` were not run, so the transistor_sndr row (mean of four samples) is not judged here. The model at slow_cold and fast, `overload` at tt, and `tone_edge`, `g1_pole` and `quantizer_delay` with the third cut were not run.

In the sign-off run of this cut the start-up at slow_cold read 0.953 µs against 0.469 µs before, under the row's 1 µs. The codes show why: after RST_N is released the loop idles at ±1 until clock 48 (19 clocks later than before), then runs to +7 for ten clocks, the logic's overload reset clears the integrators, and the output settles at +3 from clock 61. The other corners read 0.391 µs as before. The cause of the later start at slow_cold (ota2's bias or common-mode loop coming up more slowly with the larger currents) was not traced, and the row is met with 47 ns to spare.

`model/nominal.params` and the loop synthesis document keep the previous cut's ota2 figures (gm 2.699 mS and go 6.06 µS at tt). The model bench measures ota2 at each corner and sample and does not read them, while the logic bench, the model's own tests and `make rc_sweep` use the file as written.

### 4.3 Failures met on the way

1. The cascode sinks were in triode (Vds 0.06 to 0.11 V), because a weak cascode diode set 0.55 V at every corner. A cascode-density diode on a triode foot now holds them at 0.16 to 0.25 V.
2. The output common mode was off by up to -76 mV, because the CMFB steered the whole top current through one diode and ran out of range between corners, and its bias node (two 100 µm devices) held the CM phase margin to 30 to 40°. The top sources are now split into fixed devices and smaller CMFB-driven trim devices.
3. A replica that copied the tail's Vds saturated the CMFB at every corner and was removed.
4. The PMOS cascode entered triode at slow_hot with +150 mV of output swing, and was widened.
5. g1_pole first read 2.38 at tt. DAC3 units of 140 kΩ and the summing node added 1.8 ns of distributed RC delay, which the fit from the switch nodes folds into the pole. Single rppd units of the full DAC2 and DAC3 weight (0.5 to 1.2 MΩ) would spread their current over several clock periods. Each DAC now feeds seven 35 kΩ units into a summing node that reaches its target through one shared resistor, so a unit weighs 7·Rshared + Runit and the delay falls to 0.35 ns (DAC3) and 1.35 ns (DAC2, six segments a unit).
6. Every operating point with the real quantizer as load fell from Newton to gmin stepping, from singular matrices at the internal nodes of the poly resistors, and the latches sat near metastability. The testbenches set nodesets on the latches.

Notes 7 to 11 were met on the second cut, which is not in the design (Section 4.2).

7. The first cut passed only 74 % of the input pair's signal current to the output. Its cascode branches carried 60 µA (gm 0.87 mS) against 0.31 mS of conductance at the fold node, and it measured 2.69 mS against a device gm of 3.52 mS. The second cut's branches carry 185 µA and pass 83 %.
8. The first scaled cut (tail 870 µA, tops at their old share) left the output common mode at 0.42 V at tt and 0.15 V at slow_cold, because the trim sources reached their limit before the tops matched the tail and sinks. The second cut's fixed tops were cut to 60 % of the folding current and the trims widened to five times the CMFB diode.
9. Sinks at L = 1 µm, mirrored from the L = 0.5 µm bias diode, carried 355 µA where 200 µA was meant. Every NMOS mirror of the second cut keeps the diode's L.
10. The same total width of fixed tops in 19 µm fingers in place of 12.4 µm fingers lowered the output common mode by 90 mV (0.51 V at tt), because the mirror ratio to the 13 µm bias diode follows the finger width too. The second cut's fingers stay at 12.4 µm.
11. PMOS cascodes at L = 0.4 µm raised the loaded gain by 0.7 dB but added 18 fF at the output and cost 35 MHz. The second cut's stay at L = 0.3 µm, since gain above about 50 dB buys nothing and 45 dB is already above the first cut.

Notes 12 and 13 were met on the third cut.

12. Its first step (tail 660 µA on the 52 µm input devices, cascode branches at 90 µA) reached wc of only 7.72 at slow_hot. gm rose by 14 %, but the wider cascodes added 16 fF at the output and the denser input devices lost gm/Id. A 733 µA tail on 60 µm input devices gives 8.3.
13. Fixed tops of 15 fingers (337 µA) left 120 µA a side to the trim sources, and the output common mode fell to 0.568 V at slow_cold and 0.580 V at tt, since the CMFB corrects the mismatch between the tops and the tail plus sinks only in part. With 16 fingers (360 µA) the trims carry 97 µA, close to the first cut's 110 µA, and the common mode sits at 0.595 to 0.634 V.

## 5 Quantizer

The comparator's input NMOS was characterised at slow_cold with the source at 0.12 V. At Vgs 0.48 V an L = 0.13 µm device carries 11.6 µA per 10 µm against 75.7 µA at L = 0.3 µm, from the reverse short-channel effect, so every input and latch NMOS has L ≥ 0.3 µm. In the final circuit Vgs equals the input voltage, and a 3/0.6 µm device carries 61 µA at gm/Id 7.6 for a 0.6 V input.

1. An SR latch of NAND gates driven directly by the StrongARM held 1 mV decisions at the previous value (over 1.5 mV of hysteresis), because the NAND input capacitance depends on the stored bit. Buffers with weak pull-ups now feed a NOR latch, and the hysteresis is 0.06 mV.
2. Regeneration was slow at slow_cold (outputs near 0.5 V for 400 ps), because an L = 0.13 µm NMOS has a threshold near 0.55 V there. The cross-coupled NMOS are now L = 0.3 µm.
3. Kickback from the clocked tail below the input pairs moved the outer thresholds by 30 to 40 mV when the signal and the ladder taps had different source impedances. Dummies, series resistors, a triode-input latch and two continuous-time preamplifiers were tried and dropped (area, delay, offset beyond 60 mV, or common-mode sensitivity). The clocked switch now sits above the input pairs, whose sources are at VSS, and a small NMOS capacitor from each input to ckb cancels the remaining drain kick. The cancellation depends on ckb's timing, so ckb comes from CLK through a deliberately weak inverter. The threshold errors are now within ±2.5 mV at every corner (threshold ramps of the whole quantizer driven through 2 kΩ and 0.5 pF, schematic, run outside the benches). This departs from the plan's tail-switched StrongARM, and that change of the architecture had its own review afterwards (design review, Section 3), whose findings are open.
4. Bias mirrors at L = 2 µm gave 7 to 14 % more current than intended, from drain-voltage mismatch, and are now L = 4 µm.

In the same runs, the quantizer's thresholds move by 9 to 11 mV at ±214 mV for a 20 mV difference between ota2's output common mode and the ladder's midpoint, which the two-pair comparator shares with any such scheme. ota2's output common mode lies 4 to 14 mV from 0.6 V over the corners.

`quantizer_delay` first drove v from an ideal 50 Ω source. After a -0.5 V decision, the current into Ra through that source left a 3.7 mV tail at the next edge, so the comparator's memory and kickback could not be judged. v is now driven through 2.2 kΩ per side, ota2's closed-loop output resistance 1/(gm·β) at slow_hot (Section 14.2), and loaded by the loop network. The testbench trims its source levels in three passes until v meets each target at its edge (within 3 µV in these runs), and adds a +1 mV decision right after a -0.5 V one (v reaches -0.42 V there through the source resistance). With the comparator of Section 14 it reads 2.40 ns at slow_cold and 2.36 ns at slow_hot, schematic.

## 6 Whole modulator

1. The operating point of the whole modulator leaves x1 at a rail, and the loop then spends about 55 clocks in overload before it converts. The first tone run measured 54.6 dB over a record that still held that transient. The tone and DC testbenches now start the integrators from reset with initial conditions on their nodes, as the behavioural model does, and the startup testbench covers the start from a supply ramp.
2. With the configuration's reltol of 1e-4 and the default solver, the whole modulator cost about 11 s of CPU per clock, and one run stopped with "timestep too small" at 0.5 µs. KLU, reltol = 1e-3 and a 200 ps step limit in the whole-modulator testbenches bring it to about 2.7 s per clock (24 minutes for the 544-clock tone run at tt).
3. The DAC switch sizes first planned for DAC1 measured 2.8 % of a unit at slow_cold and were enlarged, so the q and qb drivers were enlarged to match.
4. With the reset switches in place, `dc_transfer` at slow_cold stopped at 149 ns with 'timestep too small' at VREFP, after KLU met a singular matrix at the internal node of a ladder resistor (sign-off run of the design with the start-up hold). The deck now carries the 1 TΩ shunt at every node that the long-record deck already had, and reads 0.07 % FS at tt and 0.18 % FS at slow_cold, slow_hot and fast (`signoff sim`, no mismatch).
5. The first cut converted on transistors, but below the transistor_sndr row. Two attempts are recorded, both `tone` at tt without mismatch, schematic, 512-clock records.

| Attempt | Change | SNDR | Power |
|---|---|---|---|
| 1 | loop fitted with an ideal ota2 (wc = 20, td2 = 0.05 Ts) | 54.1 dB | 3.01 mW |
| 2 | coefficients fitted again with ota2's measured corner (wc = 10) and DAC2's delay (td2 = 0.09 Ts): R2 86.4 kΩ, Cff 2.06 pF, Ru2 427 kΩ | 57.2 dB | 3.01 mW |

With the four mismatch samples of the sign-off run, the second point reads 59.1, 61.1, 58.5 and 57.4 dB at tt, 59.0 dB on average. The model gives about 62.6 dB at the second point with ota2 as measured, so about 5 dB is lost in the circuit beyond ota2's gain and bandwidth. In the output spectrum the noise is well shaped up to about 1.4 MHz and rises towards the band edge. Candidates not yet checked are the comparator kickback into v, the distributed delay of the DAC1 units (0.53 ns at slow_cold, over its 0.4 ns budget), the folded phase of the ota2 loop reading, and opamp1's finite bandwidth, which the model leaves out.

The refitted loop (loop synthesis document, Sections 5 to 7) meets the row: 63.6 dB mean of four mismatch samples at tt (61.2, 63.9, 64.0 and 65.2 dB, sign-off run with integrator1 extracted).

## 7 First integrator layout

The first integrator is drawn by the Magic Tcl scripts in `layout/` (`make layout`), from the kit's device generators, plain rectangles and vias. Transistors stand in rows. Each row has a substrate or well tap above its devices, the sources, drains and upper resistor ends reach horizontal metal3 buses in a channel above through metal2 straps, and the gates and lower resistor ends reach buses in a channel below. Vertical metal4 trunks on the left side of each cell join the buses of one net, and the ports are labelled on the trunks.

The MIM capacitors are placed in rows of their own, and no cap_cmim is wider than 30 µm, so no TopMetal1 plate needs slots. The bottom plate is led out below on metal5. The top plate is led out above on TopMetal2, from a TopVia2 on the plate to a pad 2 µm clear of it, where TopVia2, TopVia1 and Via4 drop to a metal4 strap. The buses of the capacitor rows stand at a wider pitch than the 1 µm of the transistor rows, 2 µm in the Miller rows and 3.5 µm in the C1 array, to keep the two sides of each loop node apart.

Matching is arranged as follows.

| Block | Arrangement |
|---|---|
| opamp1 input pair, PMOS loads, output PMOS | one diffusion each, drains shared as A BB AA BB AA BB AA BB AA BB A, so both devices have the strip's centre as centroid; a one-finger dummy tied to the rail at each end |
| opamp1 tail and bias diode | tail fingers on both sides of the diode, shorted dummy fingers at the ends |
| opamp1 output sinks and CMFB tail | sinks as P NN PP NN P, the CMFB tail in the middle, the second half mirrored |
| opamp1 Miller capacitors | two 24.75 µm cap_cmim per side, cross-coupled in a 2 x 2 array (P N above N P) |
| DAC1 and Rin | each DAC1 unit is a column of its seven series rppd segments, so every unit covers the full height; columns of the P and N units alternate as P NN PP .. N, the Rin columns are placed symmetrically at both ends (P N .. N P) with dummy segments below them, and a dummy column closes each end |
| C1 | eight 27.95 µm cap_cmim per side in a 4 x 4 array with the rows A B B A, B A A B, B A A B and A B B A, so each side is symmetric about both axes of the array; a ring of 5 µm dummy cap_cmim tied to vss surrounds it |

Seven P and seven N unit columns cannot share one centroid in a single row, because the column positions add up to an odd number. The P and N centroids differ by 1/7 of a column pitch (0.36 µm over a 50 µm array).

### 7.1 Areas and checks

The cell areas are the bounding boxes that Magic writes.

| Cell | Size | Area |
|---|---|---|
| opamp1 | 105.6 µm x 251.3 µm | 0.027 mm² |
| input_network | 298.2 µm x 439.3 µm | 0.131 mm² |
| integrator1 | 405.7 µm x 451.3 µm | 0.183 mm² |

The checks of the committed layout gave the results below. Magic's counts come from `make layout`, which stops on any error in either rule style and lists the errors in `build/layout/CELL.drc_STYLE.txt`. The KLayout deck, LVS and extraction are those of `signoff run signoff/integrator1.toml`, which lists the three cells and ends SIGNOFF PASS. The deck runs on one thread, without the density and antenna rules.

| Check | opamp1 | input_network | integrator1 |
|---|---|---|---|
| Magic, default rules | 0 errors | 0 errors | 0 errors |
| Magic, full rules | 0 errors | 0 errors | 0 errors |
| KLayout deck of the kit | 0 errors | 0 errors | 0 errors |
| LVS (Magic extraction, netgen) | matched | matched | matched |

The same run plants the open DAC1 segment (the metal2 jumper of unit P3 left out), rebuilds the layout and sees LVS of integrator1 fail.

### 7.2 Extracted wiring capacitance

The wiring capacitance is the sum of the capacitors in the netlists that `signoff extract` writes (Magic, capacitance only, no wire resistance). The figures before the capacitors were split into units are given for comparison.

| Cell | Wiring capacitance | Before the split |
|---|---|---|
| opamp1 | 981 fF | 945 fF |
| input_network | 3331 fF | 3278 fF |
| integrator1 | 4467 fF | 4378 fF |

The nodes that set the loop dynamics carry the totals below (`signoff extract signoff/rotdsm.toml opamp1 input_network`, each cell extracted alone). The last column is the part of each total that lies between the two sides.

| Node | Capacitance | Between the two |
|---|---|---|
| gatep, gaten | 161 fF, 150 fF | 35 fF |
| outp, outn | 148 fF, 150 fF | 46 fF |
| millerp, millern | 43 fF, 40 fF | 10 fF |
| vgp, vgn | 173 fF, 179 fF | 58 fF |
| x1p, x1n | 181 fF, 182 fF | 36 fF |

### 7.3 Simulated after extraction

`opamp1_loop` was run at every corner with opamp1 and input_network extracted and loop_network as a schematic (`signoff sim signoff/rotdsm.toml opamp1_loop --corner C`, no mismatch), and again with `--schematic`. The schematic runs have no estimated wire loads in input_network, because a drawn block loses them. The DC loop gain does not change, since only capacitance is extracted.

| Corner | Loop gain | Phase margin, schematic | Phase margin, extracted | CM phase margin, schematic | CM phase margin, extracted | Loop crossover, extracted |
|---|---|---|---|---|---|---|
| tt | 49.7 dB | 68.1° | 62.6° | 68.9° | 57.3° | 166 MHz |
| slow_cold | 49.5 dB | 66.8° | 62.0° | 75.1° | 64.4° | 174 MHz |
| slow_hot | 47.1 dB | 72.6° | 67.0° | 71.4° | 61.1° | 127 MHz |
| fast | 51.6 dB | 63.4° | 58.1° | 65.0° | 52.2° | 209 MHz |

Extraction costs 4.7° to 5.5° of differential phase margin and 10.4° to 12.8° of common-mode margin. The worst figures, 58.1° and 52.2° at fast, hold the 55° and 45° rows. Before the split the extracted margins at fast were 58.1° and 53.0°.

The input-referred offset (|mean| + 3σ, `offset` at tt with 30 mismatch samples) holds the specification's 8 mV on every netlist.

| Netlist | Run | Offset | σ |
|---|---|---|---|
| integrator1 extracted as a whole | `signoff run signoff/integrator1.toml` | 3.17 mV | 0.94 mV |
| opamp1 and input_network extracted, loop_network schematic | `signoff sim signoff/rotdsm.toml offset --corner tt` | 3.76 mV | 1.15 mV |
| schematic | the same with `--schematic` | 3.56 mV | 1.16 mV |

Two versions of the layout that differed only in the pitch of the capacitor buses, which cannot move a DC offset, read 4.14 mV and 3.17 mV in the integrator1 run. The figure therefore moves by about 1 mV with the draws alone, and the rows above do not differ by more than that.

### 7.4 Failures met

1. Magic's `label`, `getcell` and `identify` fail inside a Tcl namespace, with an empty message. The helpers call them at the global level.
2. Adjacent fingers of 0.13 µm and 0.2 µm devices with separate gate contacts broke Metal1 spacing (M1.b), because the generator draws 0.43 µm contacts at a pitch of 0.51 µm to 0.58 µm. The DAC1 switches now use the generator's connected gates, and the CMFB loads of opamp1 have one finger per device.
3. A dummy finger with its gate on the rail and its drain on a signal net stayed in the layout netlist as an off transistor, so LVS counted one device too many. Dummies are now fully shorted to the rail, in one-finger segments of their own.
4. Magic writes rppd and rhigh without EXTBlock (111/0) and rhigh without nSD (7/0), so LVS found no resistors. `layout/resistor_marks.py` adds both layers over each resistor cell's pSD in KLayout.
5. In a Magic session that had already written opamp1's GDS, the GDS of integrator1 came out with no pSD in any resistor cell. Each written cell now gets its own Magic session.
6. KLayout in batch mode returned 0 when the marking script stopped with SystemExit, so a broken GDS would have passed the build. The script raises an error instead, which KLayout returns as 1.
7. The tap vias lacked the 0.045 µm Metal2 end cover of Via1 (M2.c1). The tap straps now start below the via.
8. The estimated wire loads of input_network were removed once it was drawn. The two wire loads on x1p and x1n in the integrator1 schematic (the run to integrator2) made LVS refuse that schematic as holding ideal elements, and the planted open DAC1 segment could not be shown while LVS failed without it. The loads now stand in rotdsm, the parent that holds the run, and LVS of integrator1 matches.
9. Magic's full rules reported Slt.c on the TopMetal1 of the 35 µm Miller capacitors and the 55.9 µm C1 devices, because TopMetal1 wider than 30 µm needs slots, which the generator does not draw. The KLayout deck accepts a MIM of up to 5625 µm² and did not see it. Each Miller capacitor is now two 24.75 µm units and each C1 half four 27.95 µm units, the same area, with one schematic instance for each drawn unit. The perimeter term of the kit's model adds 2 fF to each Miller capacitor and 18 fF to each side of C1.
10. Magic's full rules reported MIM.e where the TopMetal1 tab drawn in the parent met the top plate of a generated cap_cmim. The rule counts every TopMetal1 that crosses the MIM edge as unrelated metal. It flagged the tab also when the cap was flattened into the parent, and it flags the generator's own arrays with connected top plates. The top plate is now led out one level higher, on TopMetal2 through a TopVia2 on the plate, and no TopMetal1 crosses a MIM edge.
11. With the capacitors split and the buses still at 1 µm pitch, vgp and vgn rose to 310 fF and 314 fF (154 fF between them) and x1p and x1n to 308 fF (127 fF between them), and the extracted phase margin at fast fell to 56.5° (CM 52.4°). The C1 buses now stand at 3.5 µm and the Miller buses at 2 µm, which brings the nodes back to the figures of Section 7.2 and the margin at fast to 58.1°.
12. The planted Miller fault of the modulator configuration cut the capacitors in the opamp1 schematic only. Once opamp1 was simulated from its layout, the extracted netlist no longer saw the cut, so the fault could not move opamp1_phase_margin. The fault now sizes the Miller units at 11 µm (a fifth of the area) in both the schematic and the layout script, and its entry rebuilds the layout. On a copy of the project with it applied, `make layout` passed its checks and `opamp1_loop` at tt (extracted, no mismatch) read a phase margin of 17.5° and a CM margin of 18.9°.

## 8 Overload recovery and reset

The overload testbench (`overload`) drives the whole modulator from reset with +0.6 V differential, 120 % of full scale, through the 50 Ω sources for 48 clocks, then with the -6 dBFS tone of the tone testbench, switched on at its positive peak so that the input steps from +0.6 V to +0.25 V. Its figure is the number of clocks from the last code decided under overload (clock 48) to the last code of the last run of four full-scale codes (+7 or -7). A record that still ends in such a run, or is short or garbled, gives no figure. The project row `overload_recovery` allows 64 clocks at tt and slow_hot.

With the first-cut loop network and ota2's second cut, the amplifiers' own clipping recovered the loop in 42 to 48 clocks at tt and slow_hot. During the overload ota2's output clips near ±0.57 V per side and x1 winds up by about 65 mV per clock, and after the release the codes stay at +7 while x1 runs down, swing through one run of -7 and then convert. The refitted design point does not recover so: the table below gives the runs (`signoff sim`, no mismatch, 304 clocks, integrator1 extracted, every other block from its schematic).

| Loop | Corner | Recovery | CPU |
|---|---|---|---|
| design point, ota2's first cut, no reset | tt | 101 clocks | 1111 s |
| design point, ota2's first cut, no reset | slow_hot | 36 clocks | 1052 s |
| design point, ota2's second cut, no reset | tt | 102 clocks | 812 s |
| design point, ota2's second cut, no reset | slow_hot | 42 clocks | 753 s |
| design point, ota2's first cut, with reset | tt | 5 clocks | 1847 s |
| design point, ota2's first cut, with reset | slow_hot | 9 clocks | 1749 s |

The start-up testbench showed the same at fast: from the supply ramp the loop fell into a full-scale limit cycle (runs of seven to ten +7 codes and three to five -7 codes, about 14 clocks a period) and never settled in the 3 µs run, with either loop point (2.72 µs and 3.03 µs read, both at the run's end). The loop has a second, large-signal state, and its amplifiers do not clip it out.

Trials with ideal switches in scratch copies of the testbenches showed what must be reset. At the overload's release (ota2's second cut, tt), shorting C2 and Cg left 91 clocks and shorting C1 alone 92, while shorting C1, C2 and Cg for two clocks left none. From the supply ramp at fast, shorting all three until 200 ns settled the loop in 0.17 µs, while C2 and Cg alone (3.03 µs) or C1 alone (2.77 µs) did not.

The integrators therefore have NMOS reset switches across C1 (16 µm, L = 0.5 µm a side, in input_network and drawn) and across C2 and Cg (2 µm each, in loop_network), driven by a new port rst. The logic raises rst for two clocks after eight full-scale codes in a row, registered on the falling CLK edge, and holds it while RST_N is low. `benches/logic_reset.inc` carries that part of the logic as XSPICE digital gates in the overload and start-up testbenches, and the logic testbench compares `rtl/rotdsm_logic.sv` with the same gates every clock (Section 12.3). The gates' events add about 60 % to a run's time points (a 51-clock tone at tt: 11908 against 7497), so the tone and DC testbenches hold rst low. In the tone runs at every corner (schematic, integrator1 extracted, no mismatch) no two full-scale codes followed each other; the DC records were not counted. The start-up testbench holds RST_N low through the supply ramp. The table below gives its settling time for each release (`signoff sim`, no mismatch; the 150 ns row at tt, slow_cold and slow_hot comes from a sign-off run that was stopped after its start-up runs).

| RST_N released at | tt | slow_cold | slow_hot | fast |
|---|---|---|---|---|
| 0 (high from the start) | | 0.734 µs | | 0.484 µs |
| 100 ns (end of the ramp) | | 1.000 µs | | |
| 150 ns | 0.109 µs | 1.234 µs | 0.547 µs | 0.125 µs |
| 400 ns | 0.391 µs | 0.469 µs | 0.391 µs | 0.391 µs |

Released 50 ns after the ramp, the loop at slow_cold rang through runs of up to seven full-scale codes, one short of the detector's eight, for about 70 clocks, and at slow_hot for about 30. Released 300 ns after the ramp it settled at once at slow_cold. The release at 0 shows the detector alone catching the limit cycle at fast. The testbench releases RST_N at 400 ns, and the README's integration notes ask for RST_N low until 300 ns after the supply is up.

## 9 In-band floor on long records

`tone_long` runs the tone testbench's -6 dBFS tone (12 cycles, 375 kHz) over 32 settling and 2048 recorded clocks, and `make floor` runs it once without mismatch and on two mismatch samples. Its post script gives the SNDR in 2 MHz (bins 1 to 64), the mean power per bin from bin 20 to bin 48 (0.625 MHz to 1.5 MHz, the range of review V8) against the tone with the harmonics' bins left out (floor_dbc), hd2 and hd3, and the peak-to-peak ripple across VREFP and VREFN. One run costs about 90 minutes of CPU.

The first runs were made on the design point with ota2's second cut (tt, no mismatch, integrator1 extracted), one change at a time.

| Run | Change | SNDR | Floor | hd2 | hd3 | Reference ripple |
|---|---|---|---|---|---|---|
| 1 | none | 63.5 dB | -85.1 dBc | -79.6 dBc | -78.4 dBc | 19.7 mV |
| 2 | a 1 TΩ shunt at every node (KLU's singular DAC3 node) | 63.8 dB | -84.3 dBc | -84.9 dBc | -78.8 dBc | 19.7 mV |
| 3 | 2 x 7.35 pF across VREFP and VREFN and 3.75 pF from each to VSS | 58.4 dB | -85.1 dBc | -80.6 dBc | -80.4 dBc | 7.3 mV |
| 4 | references through 0.1 Ω in place of 10 Ω, with the shunt | 59.7 dB | -84.3 dBc | -82.0 dBc | -71.3 dBc | 0.2 mV |

The floor between 0.6 and 1.5 MHz lies near -85 dBc per bin in every run, 13 dB below the -72 dBc of the first cut's mismatch samples, and does not follow the reference ripple. The SNDR moves by 5 dB between runs that leave the floor alone, since it is set by the noise that rises toward the band edge (bins 48 to 64), whose level changes from record to record. Decoupling the references is therefore not taken into the design; the capacitors' netlist of run 3 was a scratch file and is not kept.

`make floor` was then run on the committed circuit (ota2's first cut, the reset switches held open, integrator1 extracted, tt, 32 settling and 2048 recorded clocks), once without mismatch and on mismatch samples 1 and 2. The table below gives its figures.

| Run | SNDR | Floor | hd2 | hd3 | Power | CPU |
|---|---|---|---|---|---|---|
| no mismatch | 63.5 dB | -84.6 dBc | -82.2 dBc | -70.9 dBc | 3.02 mW | 6511 s |
| mismatch sample 1 | 62.2 dB | -83.3 dBc | -80.7 dBc | -66.5 dBc | 3.06 mW | 6684 s |
| mismatch sample 2 | 66.0 dB | -84.0 dBc | -76.4 dBc | -73.9 dBc | 3.01 mW | 6363 s |

The floor stays between -83 and -85 dBc per bin with mismatch, 11 to 12 dB below the first cut's samples, so the low-frequency floor of review V8 is closed on the committed circuit. The third harmonic of sample 1 (-66.5 dBc) is that sample's largest in-band term and costs it about 1.5 dB against the run without mismatch. Two mismatch samples are too few for a distribution, and the distortion's source in that sample (DAC1 units or the comparators' thresholds) was not separated.

## 10 Crossing corners

Three crossings of the corners were run once outside the sign-off (`make crossings`, `benches/crossings.toml`, schematic with integrator1 extracted, no mismatch): slow_hot_fast_rc (ss, 1.08 V, 85 C, bcs passives: slow amplifiers in the fastest loop), fast_hot_low (ff, 1.08 V, 85 C, typical passives) and fast_cold_slow_rc (ff, 1.32 V, -20 C, wcs passives: fast amplifiers in the slowest loop). Each block's shortest bench ran at all three, and the whole-modulator tone at the first two.

| Figure | slow_hot_fast_rc | fast_hot_low | fast_cold_slow_rc | Row |
|---|---|---|---|---|
| opamp1 loaded gain | 45.1 dB | 46.4 dB | 51.8 dB | at least 40 dB |
| opamp1 phase margin | 65.9° | 69.5° | 60.3° | at least 55° |
| opamp1 CM phase margin | 55.0° | 59.0° | 67.3° | at least 45° |
| ota2 phase margin | 147.3° | 129.7° | 109.8° | at least 55° |
| ota2 CM phase margin | 72.9° | 70.7° | 66.0° | at least 45° |
| ota2 unity-gain frequency, wc | 372 MHz, 7.6 | 375 MHz, 7.7 | 467 MHz, 9.6 | |
| quantizer_dac_delay | 2.13 ns | 1.55 ns | 1.32 ns | at most 2.5 ns (stated at the slow corners) |
| enhancement_pole | 4.11 | 3.35 | 2.83 | at least 2.5 |
| test_short_residual | 0.45 mV | 0.26 mV | 0.08 mV | at most 0.5 mV |

Every block meets its rows at the crossings. The TEST short's residual at slow_hot_fast_rc, 0.45 mV, comes nearest its limit: its long-channel NMOS reads 105 Ω there.

The whole-modulator tone (`tone`, 32 + 512 clocks, with the reset switches) read 62.3 dB and 2.57 mW at slow_hot_fast_rc and 65.6 dB and 2.93 mW at fast_hot_low, both above the 62 dB of transistor_sndr on a single record without mismatch. The slow amplifiers in the fastest loop come nearest the row, as slow_hot does in the sign-off's corners.


## 11 Behavioural model

`model/rotdsm_model.sv` is a real-number SystemVerilog model of the loop as `scripts/loop.tcl` describes it, one side of the differential circuit in differential volts. Its `slope` function holds the node equations of the loop synthesis document (Section 2), one for each node: opamp1 as one pole into x1, the node currents at vg1, VG2, v and g, and ota2 as a transconductor with its output conductance and the two poles of its gm driving the real admittances at VG2, v and g. The input feedforward through Cu and Ru, and DAC1, DAC2 and DAC3 as Thevenin sources of their own unit weights, enter the same equations. DAC1 switches at td, DAC3 at td + td3 and DAC2 at 0.5 Ts + td2. Every resistor and passive capacitor is scaled by the square root of `rc`. The capacitance matrix of VG2, v and g is inverted once at start-up, together with the smaller one that is left while v is held at its swing. The parameters come from one file in the format of the model parameter interface, and the model stops with `$fatal` on a missing, repeated, unknown, garbled or non-finite entry. `model/nominal.params` holds the schematic's nominal values with the amplifier figures at tt (opamp1 at 48.9 dB and 181 MHz with the design point's network, loop synthesis document, Section 7).

The state is advanced by a fixed fourth-order Runge-Kutta step of Ts/128, and a step that would straddle a DAC edge is split there. The fastest mode of the node equations lies at 180/Ts at nominal RC and at 187/Ts at RC x0.65 with gm +30 %, from ota2's gm poles against the node capacitances, so 64 steps a clock (h·λ = 2.9) would lie outside the step's stability limit of 2.78, and 128 steps give 1.46. x1 is held at ±swing1_v and v at ±swing2_v while the amplifier drives outward. While rst is high, switches of 600 Ω across C1 and 5 kΩ across C2 and Cg, the estimates of the netlists, discharge the integrators. The quantizer decides on the rising edge. vin, TEST and a noise sample are taken there once a clock, and vin and the noise are interpolated linearly over the next period, so they arrive one clock late and Cu sees a continuous signal. The offset sits at opamp1's input and the noise enters through Rin, and while TEST is high the input network is the one of the TEST short (Section 15). rst is taken at both edges, so the reset switches act half a clock after the logic's falling-edge change.

`model/model_run.sv` drives the model and `rtl/rotdsm_logic.sv` from one vector file (vin, TEST and RST_N low, one line a clock) and writes one line a clock (Q, the logic's code, v and x1 at the rising edge, the logic's rst). `scripts/model.tcl` holds the procedures below, which the model bench calls.

| Procedure | Does |
|---|---|
| `model::read_parameters path` | reads and checks a parameter file, returns a dict |
| `model::build folder` | verilates and compiles the runner, the model and the logic into `folder/obj`, from scratch every time, and fails if a makefile or the environment sets -march |
| `model::tone folder params_path ?options?` | -6 dBFS tone in bin 97 of 16384 clocks (379 kHz), RST_N low for the first clock, 256 settling clocks; returns codes, sndr_db (2 MHz band, bin 1 counted as noise), peaks and overload counts; options -rc, -set, -level_dbfs, -bin, -clocks, -settle, -reset, -phase |
| `model::test_word folder params_path` | TEST high from clock 4 for 64 + 4096 clocks and 128 more, returns the logic's offset word in mV |
| `model::test_level folder params_path clocks` | TEST high from the start, 64 waiting clocks, mean of Q in volts over clocks (the code level before the logic divides the test-mode gain out) |
| `model::dc_mean folder params_path level clocks` | DC input of level volts, 32 settling clocks, mean of Q in volts over clocks |

One build takes 11 s of wall time with two compile jobs (17 s of CPU). One tone run of 16641 clocks takes 0.3 s in the binary and 1.1 s with its vector files and the SNDR.

### 11.1 Noise

The input noise is white, of density `noise_v_rthz`, and is an estimate from `.noise`, since the transient devices are silent. One sample is drawn a clock with rms N·√(fs/2) from a xorshift64* generator seeded from `seed` and a Box-Muller step, and it enters as the current g_in·n through Rin (Section 15), so the first integrator sees a one-sided density N in band and a run repeats exactly. With 1 µV/√Hz the model reads 41.3 dB against the 41.9 dB that the density gives over 2 MHz for a -6 dBFS tone, since the feedforward through Cu and Ru carries no noise. The nominal 29.9 nV/√Hz is a hand estimate, not a run: the `.noise` estimate of opamp1 alone (7.5 nV/√Hz over the band, Section 3) doubled by its noise gain of 2, with the thermal noise of Rin and of the DAC1 units (18.3 nV/√Hz each at 27 C). At each corner the model bench takes it from `.noise` of integrator1.

### 11.2 Agreement with the Tcl model

The model was compared with `loop::circuit_run` at the nominal parameters without noise (`tests/model_sv.test`). No record below reached either swing. The table lists the comparisons.

| Comparison | SystemVerilog model | Tcl model |
|---|---|---|
| v at each of 64 clocks, 0.1 V DC from rest, nominal | within 5·10⁻⁸ V, the resolution of the output file | |
| the same with unequal DAC1 units, RC x1.3 and gm -20 % | within 5·10⁻⁸ V | |
| mean SNDR of 8 tone phases, -6 dBFS, 379 kHz, 16384 clocks | 66.74 dB | 66.82 dB |
| tone amplitude at 1.875 MHz, same record | 0.9996 of the Tcl model's | |
| mean of Q at +40 % of full scale (0.2 V), 32 + 256 clocks, with noise | 0.19866 V | |
| offset word for +3.00 mV and -1.70 mV, with noise | +2.98 mV and -1.70 mV | |

The DC gain of the input is 10 kΩ / 10.05 kΩ with the 50 Ω source, so 0.2 V is expected to read 0.19900 V. In test mode the code holds 1.4913 times the offset and the word 0.9942 times it (Section 15), so the two offsets are expected to read +2.983 mV and -1.690 mV. The single records of the tone scatter as shown below (same phases in both, no noise).

| Tone phase (rad) | 0.0 | 0.7 | 1.4 | 2.1 | 2.8 | 3.5 | 4.2 | 4.9 |
|---|---|---|---|---|---|---|---|---|
| SystemVerilog model | 67.51 | 66.39 | 67.08 | 67.20 | 66.02 | 66.58 | 67.13 | 66.01 |
| Tcl model | 65.76 | 67.18 | 66.79 | 67.61 | 66.35 | 66.29 | 67.01 | 67.56 |

### 11.3 Sweeps

`make rc_sweep` writes `doc/model_sweep.txt` from the model at `model/nominal.params` (tt figures, noise included, 16384 clocks). None of the 119 points from RC x0.65 to x1.45 and gm -30 % to +30 % failed (an overload reset, or SNDR under 56 dB), and the lowest SNDR is 60.2 dB at RC x1.45 with gm -30 % and -20 %. At nominal gm the model reads 65.8 dB at RC x1.00, 66.7 dB at x0.85 and 64.5 dB at x1.15. From gm -30 % to +30 % SNDR rises by 2.0 to 6.2 dB at every RC scale, and neighbouring points scatter by about 1 dB. Against the input level it rises from 12.9 dB at -60 dBFS to 65.8 dB at -6 dBFS. At 0 dBFS the loop overloads, 6023 of the record's codes are at full scale and the logic's overload reset is high for 1526 clocks, so the record reads 16.2 dB. Single runs of the same tone at -5 to -1 dBFS (outside the sweep, before the model's input noise moved to Rin, Section 15) read 66.8 to 71.0 dB without a reset, so the loop converts up to at least -1 dBFS. These are model figures at the tt parameters only, and no corner's parameters were swept.

### 11.4 Failures met

1. Eight noiseless records of the -6 dBFS tone at different phases differed from the Tcl model's by up to 1.75 dB, two of them by more than 1 dB. Without noise each model locks into a periodic orbit of its own, and the inputs part in the first clock (held and interpolated against an exact sinusoid). The test now compares the mean of the eight phases, which agree within 0.08 dB, and holds each record within 2.5 dB.
2. A model with the sign of Cu's current flipped still read within 1 dB of the Tcl model on the 379 kHz tone (66.7 dB against 67.4 dB), so the SNDR comparison alone does not see the feedforward. The band-edge tone's amplitude moved by 10.7 % with that fault, and its comparison within 1 % is now a test.
3. A tone started with RST_N low in its first clock holds the integrators over that period, so its record is not the Tcl model's start from rest. The comparisons start without the reset (`-reset 0`), and the runs of the model bench keep it, since the logic needs it.
4. A relative run folder broke every run after the build, because the runner starts the binary from the run's own folder. The procedures now take the folder as an absolute path.

## 12 Test-mode logic

`rtl/rotdsm_logic.sv` registers Q, drives the integrators' reset, runs the offset test and serves the serial port. Q is registered on the falling CLK edge, in the middle of its valid window, and its count of ones n gives the code 2n - 7 (-7 to +7, odd). A bubble in the thermometer therefore shifts the code by one step only. The code register and the overload reset are the only registers on the falling edge, and every other register runs on the rising edge, so the sum reads each code half a period after it is registered. RST_N clears every register at once, and its release reaches the rising-edge registers and the code register through a two-flop synchroniser.

The overload reset counts the falling-edge samples in a row with q6 high (+7) and with q0 low (-7). A count of eight sets the first of two flags on the next falling edge, the second flag follows one clock later, and rst is high while either flag is set or RST_N is low. These are the gates of `benches/logic_reset.inc`, which the transistor testbenches carry, and like them the counters release with RST_N itself.

### 12.1 Offset test

TEST passes a two-flop synchroniser, and its rising edge clears valid and starts a test. Counting the rising CLK edges from the first that samples TEST high as edge 1, the test waits until edge 67 and then sums the 4096 codes registered on the falling edges just before edges 68 to 4163. The word is loaded at edge 4164, and pass and valid are set at edge 4165, 65.1 µs after TEST rises. If TEST falls before that, the test is abandoned and valid stays low. The offset word is

    offset_word = round(S · FS · 2 / (7 · 4096 · 10 µV · 3))

with S the sum of the codes and FS = FULL_SCALE_UV (500000 µV), so one code unit is FS/7. The factor 2/3 takes out the test mode's gain of 3/2 on opamp1's offset, which the TEST short at the Rin taps gives (Section 15), so the word reads the input-referred offset. With the default full scale this is round(S · 3125 / 2688). Halves round up, toward positive words, and the word saturates at -32768 and +32767 (S of -28186 and below, or 28185 and above). Each code adds its exact share of the word as a whole part and a fraction in 2688ths, from a table of eight pairs, so the sum needs neither a multiplier nor a divider. The fraction starts at one half, so the whole part is already rounded when the sum ends. pass is set when window_low ≤ offset_word ≤ window_high.

The table below lists the registers that the testbench reads by name.

| Register | Width | Reset | Written |
|---|---|---|---|
| offset_word | signed 16 bits, 10 µV units | 0 | at the end of a test |
| pass | 1 bit | 0 | at the end of a test |
| valid | 1 bit | 0 | cleared as a test starts, set at its end |
| window_low | signed 16 bits, 10 µV units | -800 (-8 mV) | by a complete write frame |
| window_high | signed 16 bits, 10 µV units | +800 (+8 mV) | by a complete write frame |

### 12.2 Serial port

SCLK, CS_N and SDI pass two-flop synchronisers in the CLK domain. The port works in SPI mode 0, MSB first: SCLK idles low, SDI is sampled on the rising SCLK edge, and SDO changes after the falling one. A frame starts when CS_N falls. The result (offset word, pass, valid) is latched then, and its first bit is on SDO before the first SCLK edge. The first bit on SDI selects the frame: 1 writes the window and 0 reads. A write frame has exactly 33 bits, and the window is loaded as CS_N rises only if exactly 33 bits were clocked, so a short or long write leaves it alone. A read frame needs 18 bits and may run longer. SDO is low between frames.

The frame is given below, with bit 0 taken on the first rising SCLK edge.

| Bit | SDI in a write frame | SDI in a read frame | SDO |
|---|---|---|---|
| 0 | 1 | 0 | offset_word[15] |
| 1 to 15 | window_low[15:1] | ignored | offset_word[14:0] |
| 16 | window_low[0] | ignored | pass |
| 17 | window_high[15] | ignored | valid |
| 18 to 32 | window_high[14:0] | ignored | 0 |

The timing below holds with the 64 MHz CLK, and the testbench runs the port at these limits.

| Parameter | Value |
|---|---|
| SCLK frequency | at most 8 MHz |
| SCLK high and low time | at least 62.5 ns |
| CS_N falling to the first rising SCLK edge | at least 62.5 ns |
| last falling SCLK edge to CS_N rising | at least 62.5 ns |
| CS_N high between frames | at least 125 ns |
| SDI | changes only after the falling SCLK edge |
| SDO valid after the falling SCLK edge, or after CS_N falls for bit 0 | at most 47 ns (three CLK periods) plus the output delay |

At 8 MHz SDO is therefore valid at least 15 ns before the rising edge on which the tester samples it.

### 12.3 Testbenches

`tests/logic/logic_bench.sv` is a self-checking Verilator testbench around `model/rotdsm_model.sv` and the logic, with the model's Q delayed by 0.2 ns into the logic. A transcription of the reset gates and a model of the code register are compared with rst and the code at every rising edge throughout. Every test checks the clearing and setting of valid at edges 3 and 4165, checks the word against the sum of the codes that the testbench itself saw, checks pass against the window, and reads the result back through the port. The logic bench (`benches/logic.tcl`) runs the testbench eleven times in its run folder, each run from a fresh parameter file, and prints the number of failures with a line for each.

For each of five offsets (-30, -4.2, +0.55, +3.3 and +30 mV, given to the model through a copy of `model/nominal.params` with offset_v changed) the testbench runs four tests. A first run records the four words with a window of the whole range. A second run places the window's edge on each recorded word (low edge on it, low edge just above it, high edge on it, high edge just below it) and expects pass, fail, pass and fail. This holds because the window's bits never reach the model, so the second run repeats the first run's codes, and the testbench fails if a word differs. Each word must also lie within 1 mV of the model's offset. A third kind of run checks the frames first: the window and the result after reset, a write, and writes of 32, 34 and 1 bits and a 33-bit read that must leave the window alone. It then drives Q from patterns to check a word of 0, the rounding of halves (S = ±1344 gives +1563 and -1562), scrambled codes, both saturations, a read during a test, a test cut short, runs of 7, 8 and 9 full-scale codes of each sign with bubbles, and RST_N during a test. It ends with the model overloaded at ±0.6 V for 48 clocks.

The words read with the nominal parameters are given below (`signoff sim signoff/rotdsm.toml logic`, model, noise included, 4096-code sums).

| offset_v | Words of the four tests | In mV |
|---|---|---|
| -30 mV | -2982, -2982, -2982, -2982 | -29.82 |
| -4.2 mV | -415, -419, -419, -419 | -4.15 to -4.19 |
| +0.55 mV | 56, 52, 52, 56 | 0.52 to 0.56 |
| +3.3 mV | 331, 328, 328, 328 | 3.28 to 3.31 |
| +30 mV | 2982, 2982, 2982, 2982 | 29.82 |

The model's input gain of 10 kΩ / 10.05 kΩ (Section 11.2) takes 30 mV to 29.85 mV. The logic bench read 0 failures and 0 unknown outputs, in 21 s of wall time including the build.

`tests/logic/logic_reset_test.sv` runs the logic alone in Icarus (`iverilog -g2012`). RST_N falls after two clocks and rises after eight more, with Q at code +1, TEST low, SCLK low, CS_N high and SDI low. The test then holds those inputs for 300 clocks, runs one test and one read frame, and looks at every output bit a quarter period after each CLK edge, from 1 ns after RST_N falls. It prints the number of output bits that were ever x or z, which was 0.

The planted fault `tests/faults/logic_sum_4095.patch` stops the sum one code early. Applied to a copy of the project, it gave 72 failures in the logic bench.

### 12.4 Clock gating and flow

In operation only the code register, the overload reset and the synchronisers need CLK, so the offset test and the serial port run on four integrated clock gates (`rotdsm_clock_gate`). Each gate is enabled on exactly the clocks on which one of its registers can change, and the registers keep their own update conditions, so the logic works cycle for cycle as without the gates. The gates are listed below.

| Gate | Registers | Count | Enabled |
|---|---|---|---|
| test_gate | running, step, whole, part | 43 | as the synchronised TEST rises, and while a test runs |
| result_gate | offset_word, pass, valid | 18 | as a test starts, and at edges 4164 and 4165 of a test |
| port_gate | shift, bit_count, write, serial_out | 40 | as CS_N falls or rises, and on each synchronised SCLK edge of a frame |
| window_gate | window_low, window_high | 32 | as CS_N rises |
| none (CLK) | code register, overload reset, reset and input synchronisers | 26 | always |

In synthesis the gate is the kit's sg13g2_lgcp_1, a latch_posedge integrated clock gate, selected by the SYNTHESIS define that the flow's slang front end sets. In Verilator and Icarus it is the same function, a latch that is transparent while CLK is low followed by an AND. The gate module is placed in `rtl/rotdsm_logic.sv` itself, because the model's vector runner compiles that file alone. In operation (TEST low, no frame) the four enables stay low, so 133 of the 159 registers get no clock edge.

`flow/run.tcl` (the flow bench) runs the kit's stock OpenROAD flow scripts on rotdsm_logic in its run folder with `flow/config.mk` and `flow/rotdsm_logic.sdc`. The flow synthesises with the slang front end and the ABC area script and places at 40 % core utilisation. It times and repairs at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) libraries together, with a hold margin of 0.1 ns, clusters of eight clock sinks and the cells' own track pitches. CTS builds a tree for each gated clock below its gate and delays the ungated branch to match. The SDC runs CLK at 15.625 ns with a 5 % early and late derate, 0.1 ns of setup and 0.05 ns of hold uncertainty, and buf_4 drivers with 20 fF loads. Q has an input delay of 2.5 ns (max) and 0 (min) against the rising CLK edge. SCLK, CS_N, SDI and TEST are timed against a virtual SCLK clock of 125 ns, bounded at 4 ns into their synchronisers and without a hold check, and RST_N is a false path. The outputs have 2 ns (max) and 0 (min) against CLK.

After the flow, `flow/final_checks.tcl` reads the final database with its extracted parasitics at both corners, runs check_setup and reports the worst setup and hold slack and check_antennas. It also requires a timed setup and hold check on the enable of every clock gate, which the timing analysis takes from the gate's Liberty as a clock gating check, and the flow bench fails without them. The bench adds the detailed router's markers and the errors of the platform's maximal KLayout deck on the final GDS, run on one thread without the density rules, which apply to a finished tile.

Power is reported by `flow/power.tcl` on the final database and its parasitics at the slow, fast and typical libraries, the typical one (sg13g2_stdcell_typ_1p20V_25C.lib, 1.2 V, 25 C) for power only. It is run once with the analysis' default activity and once with each of two workload records, and the bench prints the totals as power_ACTIVITY_CORNER_mw. The records come from `tests/logic/logic_workload.sv`, which the flow bench builds with Verilator and runs before the flow. It drives the logic from the model (`model/nominal.params`) with Q delayed by 0.2 ns, as the logic testbench does, and dumps a VCD of the logic.

| Record | Content | Length |
|---|---|---|
| operation | a -6 dBFS tone (0.25 V, 67 cycles in 4096 clocks, 1.047 MHz) after 64 clocks of settling, TEST low, no frame | 4096 clocks, 64.0 µs |
| test | TEST high through one whole offset test (4200 clocks), then an 18-bit read frame at 8 MHz | 68.2 µs |

The analysis' own VCD reader matches only the 19 port bits to the flattened netlist. `flow/activity.tcl` therefore counts the transitions and the high time of every bit in the record, and power.tcl gives them to each net of the same name, which covers the registers, the enables and the gated clocks (147 nets, 966 pins). A buffer passes its input's activity on, so each gated clock's activity reaches every clock pin of its branch. Nets that the flow named itself take the activity that the analysis propagates from these. With the default activity the analysis propagates an activity through the gates from the default activity of their enables (test_gate's output at 0.60 of the clock's transition rate), so the default figures describe no workload either.

The figures are given below, before and with the gating. Both columns come from `tclsh flow/run.tcl` with SIGNOFF_DIR set to a scratch folder, the flow bench's command (extracted layout, one OpenRCX rule set for all corners, wall time 4 min 7 s on two cores with the gating). The column before the gating is the flow at the parent commit, the ungated logic, with power.tcl run by hand on its final database and the same two records, whose register values are the same cycle for cycle.

| Figure | Before gating | With gating |
|---|---|---|
| worst setup slack | 2.665 ns at slow | 3.063 ns at slow (code register to the sum, half a period) |
| worst hold slack | 0.098 ns at fast | 0.109 ns at fast (TEST synchroniser to running) |
| worst clock gating check, both corners | none | 13.18 ns setup, 0.303 ns hold |
| slack_ns | 0.098 ns | 0.109 ns |
| router markers, antenna nets, KLayout errors | 0, 0, 0 | 0, 0, 0 |
| violations | 0 | 0 |
| check_setup | clean | clean |
| synthesised cells | 1055 (15344 µm²), 159 registers | 1038 (15382 µm²), 159 registers, 4 clock gates |
| placed instances, fill aside | 1161, 45.0 % utilisation | 1160, 45.0 % utilisation |
| die | 230.9 µm × 230.9 µm | 231.1 µm × 231.1 µm |
| setup clock skew | 0.17 ns | 0.60 ns |
| power, default activity (slow, fast, typ) | 0.873, 1.336, 1.089 mW | 0.547, 0.835, 0.682 mW |
| power, operation record (slow, fast, typ) | 0.786, 1.201, 0.980 mW | 0.215, 0.328, 0.267 mW |
| power, test record (slow, fast, typ) | 1.043, 1.590, 1.295 mW | 0.642, 0.976, 0.794 mW |

In operation the logic now stays within the 0.4 mW that the plan's power budget gives it at every corner. At slow the registers take 0.079 mW, mostly the 26 that stay on CLK, the clock tree 0.074 mW and the rest of the logic 0.063 mW. The test record takes more because the sum runs on every clock of the test, but it lasts only 65 µs a test. The gated branches start later than the gate's own clock pin, which raises the setup skew to 0.60 ns, and hold is repaired at the paths from the ungated synchronisers into the gated registers.

No gate-level simulation was run. Icarus cannot compile the kit's cell models ("ifnone with an edge-sensitive path is not supported"), so the activity of the nets that the flow named comes from propagation and not from simulation. Only the typical library at 1.2 V was used for the typical figures. The signoff command's own timing and layout checks of a digital block were not run on this layout, since the configuration is of kind models.

### 12.5 Failures met

1. In the first cut every register ran on the falling edge. sg13g2_stdcell has no falling-edge flip-flop, so each register took an inverted clock, and the flow's clock inverter repair placed 160 inverters beside the registers (1286 instances, and 0.34 mW of 0.87 mW in the clock tree at slow). Only the code register and the overload reset stay on the falling edge now, which leaves 15 clock inverters, 1130 instances and 0.28 mW in the clock tree.
2. The platform's minimal KLayout deck found 14 errors on the first routed layout, every one a density rule (the global density of Activ and of Metal1 to Metal5, the 800 µm window coverage and TopMetal1 and TopMetal2). The flow's metal fill left 10 of them, since a 0.23 mm block cannot reach the global Activ density of 35 %. Density is a rule of the finished tile, so the flow now runs the maximal deck without the density rules and leaves fill to the tile. That deck found no error.
3. The testbench's first runs judged the outputs before RST_N had ever fallen. Verilator starts every register at zero, so no reset edge had occurred and the code read -7 in place of its reset value of +1. The checks now start at the first RST_N, which the testbench gives after four clocks.
4. Verilator stopped the first build of the clock gate's latch model with COMBDLY, a fatal warning for a non-blocking assignment in a latch, which it would have run as a blocking one. The latch now assigns with a blocking assignment, which gives the same result because the latch is closed while the rising-edge registers update.
5. The first workload figure read 1.49 mW at slow in operation, more than the default. set_power_activity takes densities in transitions per library time unit, and they had been given per second. power.tcl now scales them by the library's time unit, which gave 0.215 mW.

## 13 Model parameters

The model bench (`model`) is a Tcl command that runs nine block decks at its corner and mismatch sample through the run's header and netlist, writes the parameter file into its run folder, builds the model and runs it from that file. `dc_transfer` runs the same decks after its transistor run, through the same procedures. Nothing is cached, and no result passes between runs. opamp1 and input_network come from their extracted layout and the other blocks from their schematics. The circuit values that no deck measures (Rin, Ru1, C1, R2, Cff, C2, Cu, Ru, Ru2, Cg, the wire and rppd-end capacitances) are the design point that `make design` prints, and `rc` is 1. A test holds that table to the printed design.

The table below lists each parameter, its deck and how it is taken.

| Parameter | Deck | Taken as |
|---|---|---|
| a1, gbw1 | `model_opamp1`, the circuit of `opamp1_loop` | loaded DC gain from two operating points (x1 at ±20 mV), and the unity-gain frequency of x1 against VG1 from one voltage-injection sweep |
| gm, go, cin, cout, fnd, fnd2, cq | `ota2_params` | `loop::ota2_from_figures` |
| offset_v | `offset` | minus the input that balances x1 at codes 3 and 4, plus DAC1's midscale error from the unit weights |
| td, td3, td2 | `model_delay` | 50 % crossing of unit 3's current after the rising edge, rise and fall averaged: DAC1 at the virtual ground, DAC3 at its summing node, DAC2 at VG2 after its shared resistor; td3 relative to td, td2 relative to half a period |
| weights, weights2, weights3 | `model_dac` | each unit's step in differential current from code 0, against its DAC's mean step |
| thresholds | `model_quantizer` | bisection at v, the comparators taking turns, six rounds from ±48 mV |
| ra, ru3 | `g1_pole`, `model_dac` | node g's pole (v and VG2 held) times the RC factor, made by scaling Ra and the DAC3 units together |
| rc_corner | `model_dac` | Rin·C1 from a DC step and a 1 MHz sweep, against 10 kΩ times 9.375 pF |
| noise_v_rthz | `model_noise` | input-referred `.noise` of integrator1 with integrator2's input as load, integrated from 10 kHz to 2 MHz |
| swing1_v, swing2_v | `model_swing` | differential output of each amplifier driven into its limit with its real load, the smaller polarity |
| seed | | the sample's seed, 1 without mismatch |

### 13.1 Choices in the decks

The delay is taken at 13 mV of overdrive. A StrongARM's regeneration time grows with the log of 1/overdrive, so for v spread evenly within 35.7 mV of its nearest threshold the mean delay is the delay at 35.7 mV/e. `model_delay` first finds comparator 3's own threshold in five edges, because under mismatch it lay up to 21 mV from zero, and then steps v 13 mV either side of it. Its threshold agrees with that of `model_quantizer` within the two searches' resolution (21.3 mV against 21.7 mV at slow_hot, sample 2). The delay row's deck, `quantizer_delay`, keeps 1 mV, and reads 0.08 ns more at tt.

`model_quantizer` drives v through 150 Ω per side, a tenth of ota2's closed-loop output resistance. Through 1.5 kΩ each decision's DAC3 step came back through Ra and moved v by several millivolts from one test to the next, so the bisection stopped near 8 mV. v is measured at every edge and the brackets hold measured values. DAC1's switch gates are left off this deck since they set only the edge rate of q, which saves 40 % of its time.

Node g's pole carries the corner's RC shift. An RC product larger by the corner's RC factor lowers the pole by that factor, so the measured pole is multiplied by the factor (its time constant divided) before Ra and Ru3 are scaled to make it. Scaling both leaves the local loop gain K·Ga/(Ga + Gb) and DAC3's share alone. The node pole is used, not the pole seen from DAC3's switches, because DAC3's own RC delay is in td3. The RC factor is measured on the extracted input network, whose C1 reads 9.447 pF at tt, so at tt it is 1.008 and not 1.

The offset bench balances x1 at codes 3 and 4, so its input also holds DAC1's unit errors at midscale, FS/7·(w0 + w1 + w2 - w4 - w5 - w6). The model takes those errors again from the weights, so that term is added back to offset_v and the model balances at the bench's input. The model adds offset_v at its input, and the bench prints the balancing input, so the two differ in sign.

The rppd resistors make thermal noise in `.noise`. A scratch deck with one rppd segment of 10.0 kΩ in parallel with an ideal 10 kΩ resistor read 9.104 nV/√Hz at the node, the figure of 5 kΩ at 27 C, where the ideal resistor alone would give 6.44 nV/√Hz. `model_noise` runs without KLU.

### 13.2 Parameters at tt and slow_hot

The parameters below come from `signoff sim signoff/rotdsm.toml model --corner tt --samples 0` and the same at slow_hot (opamp1 and input_network extracted, the other blocks schematic, no mismatch).

| Parameter | tt | slow_hot |
|---|---|---|
| a1 (loaded gain) | 278.1 (48.9 dB) | 207.3 (46.3 dB) |
| gbw1 | 158.6 MHz | 121.6 MHz |
| gm, go | 2.699 mS, 6.06 µS | 2.218 mS, 8.75 µS |
| cin, cout, cq | 241.1 fF, 60.6 fF, 187.7 fF | 226.4 fF, 65.0 fF, 181.2 fF |
| fnd, fnd2 | 1047 MHz, 1630 MHz | 1063 MHz, 1418 MHz |
| offset_v | 0.00 mV | 0.00 mV |
| DAC1 delay, rise and fall | 1.36 ns, 1.51 ns | 2.02 ns, 2.12 ns |
| DAC3 delay, rise and fall | 0.84 ns, 0.92 ns | 1.35 ns, 1.45 ns |
| DAC2 delay from the rising edge | 8.91 ns, 8.89 ns | 9.21 ns, 9.26 ns |
| td, td3, td2 (of Ts) | 0.0920, -0.0357, 0.0696 | 0.1324, -0.0429, 0.0910 |
| thresholds q0 to q6 | -212.4, -141.8, -71.2, -0.6, 71.5, 141.0, 212.6 mV | -214.6, -142.2, -71.4, 0.8, 70.4, 142.2, 213.2 mV |
| search resolution | 1.85 mV | 2.04 mV |
| unit weights | 1 in all three DACs | 1 in all three DACs |
| node g pole, measured | 3.486 | 2.861 |
| rc_corner (Rin·C1) | 1.0077 (94.47 ns) | 1.2312 (115.43 ns) |
| node g pole at nominal RC | 3.513 | 3.523 |
| ra, ru3 | 6.706 kΩ, 203.4 kΩ | 6.687 kΩ, 202.8 kΩ |
| noise_v_rthz (estimate from `.noise`) | 31.0 nV/√Hz | 36.3 nV/√Hz |
| swing1_v, swing2_v | 1.163 V, 1.074 V | 1.038 V, 0.948 V |

The noise is an estimate from `.noise` with the DACs at rest at code 3. At tt its spot densities are 33.4 nV/√Hz at 100 kHz and 28.2 nV/√Hz at 1 MHz, and over 2 MHz it gives 72.1 dB of SNR against a -6 dBFS tone.

### 13.3 Model figures

The model figures below come from the same runs, and with mismatch from `signoff sim ... model --corner tt -j 1` (five samples). Every one is a model figure on parameters from the blocks named above.

| Run | sndr_db | sndr_rc_db (RC x0.85, x1.15) | offset_word_error_mv |
|---|---|---|---|
| tt, no mismatch | 65.80 | 64.06 (67.36, 64.06) | 0.000 |
| slow_hot, no mismatch | 63.14 | 62.27 (65.25, 62.27) | 0.000 |
| tt, five samples | 63.64 to 65.84 | 61.87 to 64.07 | 0.012 to 0.147 |
| slow_hot, five samples | 59.26 to 62.53 | 57.74 to 61.38 | 0.015 to 0.134 |

The sndr row holds at tt and is missed at slow_hot, where three of the five samples read 59.26, 60.48 and 61.96 dB. The comparator offsets cause it. Over the ten samples the seventy thresholds lie within 27 mV of their nominal values with an rms deviation of 11 mV, just over the plan's budget of 10 mV sigma for the comparator, and with the nominal thresholds of slow_hot in its place sample 2 reads 63.2 dB (three tone phases, 63.05 to 63.43 dB) against 59.3 to 59.9 dB as measured. At slow_hot without mismatch the model keeps 1.1 dB over the row, and without its input noise estimate it reads 64.0 to 64.8 dB (three tone phases). A smaller comparator offset needs a change of the comparator's input pairs, so the row stays pending. slow_cold and fast were not run.

`dc_transfer` at tt (`signoff sim signoff/rotdsm.toml dc_transfer --corner tt`, no mismatch, 32 + 256 clocks, transistors with integrator1 extracted, then the model on that run's parameters) reads the results below.

| Figure | Value | Row |
|---|---|---|
| dc_error_pct (transistors) | 0.067 % FS | within ±1 % FS |
| transistors' 256-clock mean | 200.33 mV | |
| model's 256-clock mean | 198.66 mV | |
| model_error_pct | -0.335 % FS | within ±0.5 % FS |

The 50 Ω source costs both means 1 mV (0.2 V times 50 Ω/10.05 kΩ). The rest, +1.3 mV on transistors and -0.3 mV in the model, is of the size of the quantization residual of a 256-clock mean (design review, R12).

### 13.4 CPU time

The table gives the CPU time of each deck in the runs of Section 13.2.

| Deck | tt | slow_hot |
|---|---|---|
| `model_opamp1` | 5.5 s | 3.6 s |
| `ota2_params` | 7.2 s | 46.2 s |
| `offset` | 6.0 s | 2.7 s |
| `g1_pole` | 7.4 s | 29.0 s |
| `model_dac` | 2.4 s | 2.4 s |
| `model_quantizer` | 60.0 s | 60.8 s |
| `model_delay` | 22.6 s | 30.9 s |
| `model_noise` | 7.0 s | 3.2 s |
| `model_swing` | 5.9 s | 3.5 s |
| All decks | 124 s | 182 s |

The model's build takes about 9 s and its three tones and the test mode about 4 s, so one model run took 2 min 20 s of wall time at tt. With mismatch the decks took 132 s to 223 s at tt and 136 s to 265 s at slow_hot. `dc_transfer` adds its transistor run, 763 s of CPU at tt.

### 13.5 Failures met

1. The threshold search through 1.5 kΩ stopped with brackets near 8 mV, because each decision's DAC3 step reached v through Ra. An integrating bench servo on the source lagged the per-clock steps of the target by 5 mV and more. The source is now 150 Ω and the setting error of one round corrects the next.
2. Comparator offsets under mismatch reached 23 mV at tt and put comparator 6 outside a first window of ±24 mV at sample 1. The window is now ±48 mV, and a comparator that never decides both ways inside it stops the run.
3. The DAC weight deck copied unit currents through strings, which keep six digits, and two units of one sample read the same weight. The currents are now copied between plots as vectors.
4. The G1 pole was first divided by the RC factor, as the review's wording reads, which doubled the corner's shift and asked for a node capacitance of 424 fF at slow_hot. The pole is a frequency, so it is multiplied.
5. The pole was first refitted through cpg, which went negative at tt sample 2, whose pole at nominal RC lay just above what Cg alone allows with the nominal Ra and DAC3. Ra and Ru3 are now scaled instead.
6. offset_v first held DAC1's midscale error a second time. With the planted fault the test word read 11.7 mV against an offset_v of 5.9 mV. The term is now taken out, as Section 13.1 gives.
7. `opamp1_loop` took 49 s for four sweeps of 280 points. `model_opamp1` keeps its circuit with the two operating points and one sweep of 61 points under KLU, 4.4 s for the same figures.
8. Under mismatch the operating points of `ota2_params` and `g1_pole` fell back to a transient op, 86 s and 44 s at tt sample 1. The model bench adds KLU with the 1 TΩ node shunt to these two decks, which read the same figures in 9 s and 33 s. At slow_hot without mismatch KLU is the slower of the two (46 s against 12 s for `ota2_params`), and it is kept for the worst case.
9. The sndr row is missed at slow_hot with mismatch (Section 13.3). The cause is the comparators' offset, and its fix lies in the circuit and is not made here (design review, Section 3: input pairs alone do not close it).
10. In the sign-off run of the datasheet's commit, `model_quantizer` at slow_cold, mismatch sample 2, stopped after 25 edges with 'timestep too small' at vrefp under reltol 1e-3, so that model run printed no figure. The deck now keeps the sign-off's reltol of 1e-4. Run alone on the same netlist (ngspice, one thread), it then completes, and its seven thresholds agree within 1.6 mV with those of a run under the trapezoidal method at 1e-3, inside the search's resolution of 1.5 mV per round.

### 13.6 Planted fault

`tests/faults/dac1_unit_six_segments.patch` starts the metal2 jumper above the third segment of DAC1 unit P4 at that segment's lower contact in the layout script, so the unit is drawn with six segments (60 kΩ). Applied to a copy of the project and rebuilt with `make layout`, the model bench read weight 1.071 for unit 4 against 0.988 for the others, sndr_db of 40.2 and 40.4 dB (tt, two samples) and offset_word_error_mv of 4.9 and 5.0 mV, so the sndr row fails. Without the patch the same row holds at 63.64 dB and above (tt, five samples).

The sign-off aims the fault at the project row dac1_unit_error, which the `dac_units` bench reads from the same deck, `model_dac`, at each corner without mismatch: the largest step of one DAC1 unit against the mean unit step, at most 0.1 %. The model, at `model/nominal.params` with one unit's weight raised and three tone phases, reads 66.13, 66.22 and 65.70 dB with equal units, 65.74 to 66.03 dB with one unit 0.1 % high, 64.93 to 65.32 dB at 0.2 % and 63.51 to 63.94 dB at 0.5 %, so 0.1 % costs at most about 0.4 dB. The extracted input network carries no wire resistance, and its units read equal to within 3·10⁻¹¹ % at tt (`signoff sim signoff/rotdsm.toml dac_units --corner tt`). With the patch applied to a copy and `make layout` rerun, the same run read unit 4 at 1.0699 against 0.98834 for the others, 6.99 %, so the row fails. The fault's run costs a layout build and four DC decks, where the model bench's twenty runs took 42 minutes of the sign-off's fault phase.

## 14 Comparator offset

The comparator's threshold deviation under mismatch comes mostly from the regeneration path, not from the input pairs. When the clocked switches close, the pair drains (pairn, pairp) are at VSS and take their charge from drainn and drainp, so the latch NMOS conduct at once and the pairs have no integration phase ahead of them. The switch and latch NMOS mismatch then reaches the threshold with a gain near one. A 20 fF cap_cmim on drainn and on drainp now holds these nodes higher after the charge sharing, so the pairs integrate before the latch NMOS take over. No other device was resized.

### 14.1 Sensitivity

The share of each device group was measured by a threshold search on 28 separate comparators in one deck at slow_hot, mismatch seed 2, with the kit's `mm_ok` instance switch set on one group at a time. Every seven comparators share a clock driver, and each comparator has its v through 150 Ω with 130 fF per side and its reference taps through 700 Ω with 1 pF, at the seven nominal thresholds of the flash. Twelve bisection edges from ±48 mV give 0.023 mV of resolution. This deck is a scratch run of the schematic outside the project's benches (about 65 s of CPU a run), so its figures compare the groups with each other and are not the model's thresholds. The rms is taken over the 28 deviations from the same deck's thresholds without mismatch (±0.13 mV), and with 28 samples each rms is known to about ±13 %.

The table below gives each group's rms deviation in the circuit before this change, the Pelgrom estimate from the kit's Vth mismatch for the same devices referred with unity gain (4 pair devices and 2 of each other group, summed), and the same groups with the integration capacitors at 40 fF, the nearest variant that was split by group.

| Group | Devices | Pelgrom, unity gain | Before this change | 40 fF on drainn, drainp |
|---|---|---|---|---|
| input pairs | 4 × 3/0.6 µm NMOS | 5.8 mV | 5.6 mV | 7.6 mV |
| clocked switches | 2 × 10/0.13 µm NMOS | 4.8 mV | 5.8 mV | 1.9 mV |
| latch NMOS | 2 × 2/0.3 µm | 7.1 mV | 7.2 mV | 5.1 mV |
| latch PMOS | 2 × 2/0.13 µm | 6.1 mV | 1.9 mV | 1.2 mV |
| precharge | 4 × 1/0.13 µm PMOS | | 1.7 mV | 1.2 mV |
| SR-latch buffers | 2 × 1/0.13 µm NMOS, 2 × 0.5/0.13 µm PMOS | | 1.0 mV | 1.0 mV |
| kick compensation, NOR latch, drivers | | | 0.1 mV | |
| all devices | | | 13.4 mV | 8.2 mV |

The pairs and the latch NMOS follow the Pelgrom estimate at unity gain, which shows that the pairs give no gain ahead of the latch. The switches read above their own Vth term because their length mismatch (2 nm on 0.13 µm) adds a current term. The latch PMOS are attenuated by about three. The root sum of the groups, 11.1 mV, lies within the sampling error of the full run's 13.4 mV. The kit's draws change with the set of devices under mismatch, so the groups cannot be added sample by sample.

Other variants, each a full-mismatch run of the same deck at slow_hot, are listed below with the delay row's deck at slow_cold where it was run (`quantizer_delay`, 2.2 kΩ source, schematic).

| Variant | Threshold deviation, rms | quantizer_dac_delay, slow_cold |
|---|---|---|
| circuit before this change | 13.4 mV | 2.29 ns |
| pairs 6/1.2, switches 20/0.26, latch NMOS 8/0.3, latch PMOS 4/0.26 µm | 10.4 mV | not run |
| switches 4/0.5, latch NMOS 2/0.8 µm | 22.6 mV | not run |
| 20 fF on drainn and drainp (committed) | 8.7 mV | 2.40 ns |
| 40 fF on drainn and drainp | 8.2 mV | not run |
| 40 fF, pairs 6/1.2, latch NMOS 3/0.45 µm | 7.8 mV | 2.46 ns (1.5 kΩ source) |
| 100 fF, pairs 6/1.2, latch NMOS 3/0.45 µm | 6.1 mV | 2.69 ns |
| 80 fF, pairs 4.5/0.9, latch NMOS 3/0.45 µm | 6.3 mV | 2.70 ns |

Weaker switches and latch NMOS raise the deviation, because the pairs then stay longer in triode. Wider latch devices alone help little. The integration capacitors work, but 20 fF cost 0.11 ns at slow_cold, and the variants that reach about 6 mV in this deck miss the delay row by 0.2 ns. The committed 20 fF keeps 0.10 ns of the delay margin. The comparator's input capacitance is unchanged, so ota2's load cq and its phase margin stay as they were.

### 14.2 Testbench changes

The delay decks (`quantizer_delay`, `model_delay`) drive v through 2.2 kΩ per side, which stands for ota2's closed-loop output resistance 1/(gm·β) at slow_hot (2.13 kΩ, 1.71 kΩ at slow_cold). Through 2.2 kΩ the three trim passes of `quantizer_delay` left the falling edge's v 0.29 mV from its target at slow_cold, which the deck reports as a delay of 99 ns, so it now trims in six passes. `model_quantizer` keeps its 150 Ω (Section 13.5, item 1).

`model_quantizer` and `model_delay` drive v's common mode at ota2's output common mode. Each deck holds a copy of ota2 with resistive feedback, reads its outputs' common mode from an operating point at the run's corner and sample, sets the source there and prints it as `v_common_mv`. At slow_hot it read 599.2 to 612.6 mV over the five mismatch samples of the run below.

### 14.3 Runs

The table below lists the runs that judge the change. opamp1 and input_network are extracted in the model runs, the other blocks are schematic, and the SNDR figures are model figures on those parameters.

| Run | Command | Result |
|---|---|---|
| model, slow_hot, 5 mismatch samples | `signoff sim signoff/rotdsm.toml model --corner slow_hot -j 3` | sndr row met on every sample, 62.25, 63.03, 62.44, 62.28 and 62.71 dB; sndr_rc 60.30 to 61.84 dB; offset_word_error_mv at most 0.134 |
| quantizer_delay, slow_cold | `signoff sim signoff/rotdsm.toml quantizer_delay --corner slow_cold` | 2.40 ns (2.38 rising, 2.37 falling, 2.40 after the large step) |
| quantizer_delay, slow_hot | `signoff sim signoff/rotdsm.toml quantizer_delay --corner slow_hot` | 2.36 ns (2.30 rising, 2.36 falling, 2.32 after the large step) |
| ota2_loop, slow_hot | `signoff sim signoff/rotdsm.toml ota2_loop --corner slow_hot` | phase margin 127.7°, common-mode phase margin 71.0° |

The same model run on the circuit before the change (sign-off run of the last landing, slow_hot, five samples) read 60.90, 59.24, 61.52, 62.01 and 62.79 dB.

Over the 35 thresholds of each five-sample run, taken from the ideal ladder values (±214.3, ±142.9, ±71.4 and 0 mV) so that the systematic part is included, the rms deviation went from 12.7 mV to 10.1 mV and the worst from -28.8 mV (sample 1, q6) to +24.1 mV (sample 1, q0). The second run also drives v at ota2's common mode, and the changed netlist draws other mismatch values, so the two runs are separate sets of five samples. The sndr row holds with 0.25 dB to spare on the worst sample, and the deviation stays about twice the budget of 5.5 mV rms. Reaching that budget in this topology takes about 100 fF on each drain node with 6/1.2 µm pairs (6.1 mV in the scratch deck against 13.4 mV for the committed circuit before the change), which needs about 0.2 ns more of the delay row than is left, so a faster regeneration path (a stronger latch at slow_cold, or the plan's tail-switched StrongARM with its kick solved) would have to come with it.

The model at tt with five samples, slow_cold and fast, and the whole-modulator benches were not run on the new comparator. `model_quantizer` was not made faster. It took 72 to 85 s of CPU per sample in the slow_hot run above, against 146 s for sample 2 in the sign-off run of the last landing, under a shared load on both.

The sign-off run after the test-mode change of Section 15, whose model carries the input noise as a current through Rin, read 62.10 to 62.54 dB at slow_hot on the same comparator (worst sample 3), 0.15 dB under this run on the worst sample.

### 14.4 Third attempt

The third attempt combined the integration capacitors with wider latch devices, and then with larger input pairs. The committed comparator is unchanged. At the present pair size the four input devices alone read 6.4 to 7.5 mV rms at two mismatch seeds, above the budget of about 5.5 mV (rotdsm design review, Section 3, C2), so no change of the regeneration path can bring the comparator to it. Every variant that keeps the present pairs ends at 7.6 to 7.7 mV at seed 2. The one variant near 6 mV within the delay row doubles the comparator's input capacitance.

The sensitivity deck was written again for this attempt in the arrangement of 14.1, with 28 comparators at slow_hot (mos_ss_mismatch and cap_wcs_mismatch), four clock drivers of seven comparators each, v through 150 Ω and 130 fF per side, the taps through 700 Ω and 1 pF, 100 fF on q and qb and 25 fF on d and db. Each comparator's threshold is found by twelve bisection decisions from a first step of 24 mV, which leaves 0.012 mV of resolution, and the search moves v in the reset half of each clock. The rms is taken from the ideal thresholds, so the systematic part is included. The same deck without mismatch read ±0.29 mV for the committed comparator. A run took 93 to 130 s of CPU. The committed comparator read 8.69 mV at seed 2, against 8.7 mV in the deck of 14.1.

The delay figures of the variants come from scratch copies of the netlist that `signoff sim` wrote for the committed comparator at slow_cold, with the comparator replaced, `.temp 85` for slow_hot. B and E were run with four trim passes, and C with the deck's six. With four passes the falling edge's v lands up to 0.07 mV past its 1 mV target and reads a little early, so the three edges are given separately. The sign-off deck itself was run only on the committed comparator, and read 2.40 ns at slow_cold (2.38 rising, 2.37 falling, 2.40 after the large step), as in 14.3.

The table below gives the commands. The generator and the decks of the first two rows are scratch files and are not kept.

| Run | Command |
|---|---|
| sensitivity deck, one variant and seed | `tclsh /tmp/comp3/sens/gen.tcl VARIANT.sp 1 DECK.sp SEED`, then `ngspice -b DECK.sp`, and with 0 in place of 1 for the deck without mismatch |
| delay of a variant | `ngspice -b run.sp` in a copy of the committed comparator's run folder |
| delay of the committed comparator | `signoff sim signoff/rotdsm.toml quantizer_delay --corner slow_cold --out /tmp/comp3/qd_base_sc` |
| input capacitance | `ngspice -b` of a single comparator at slow_hot without mismatch, CLK low, v at 0.6 V, ac current into inp at 10 MHz |

The table below lists the variants. Every figure is from the schematic at mismatch seed 2 unless a second seed is given, and the pair size is that of all four input devices.

| Variant | Pairs | drainn, drainp | Latch NMOS | Latch PMOS | Deviation, rms | Worst, seed 2 | Delay, slow_cold (rising, falling, after large) | Delay, slow_hot (rising, falling, after large) |
|---|---|---|---|---|---|---|---|---|
| committed | 3/0.6 µm | 20 fF | 2/0.3 µm | 2/0.13 µm | 8.69 mV, 6.88 mV at seed 3 | -15.5 mV | 2.38, 2.37, 2.40 ns | 2.36 ns (14.3) |
| committed, mismatch on the pairs only | 3/0.6 µm | 20 fF | 2/0.3 µm | 2/0.13 µm | 7.52 mV, 6.44 mV at seed 3 | -12.5 mV | | |
| B | 3/0.6 µm | 40 fF | 4/0.3 µm | 3/0.13 µm | 7.71 mV | -16.5 mV | 2.57, 2.55, 2.58 ns | not run |
| E | 3/0.6 µm | 60 fF | 4/0.3 µm | 3/0.13 µm | 7.57 mV | -16.0 mV | 2.73, 2.71, 2.73 ns | not run |
| C | 4.5/0.9 µm | 40 fF | 4/0.3 µm | 3/0.13 µm | 6.69 mV, 5.53 mV at seed 3 | -11.9 mV | 2.43, 2.41, 2.44 ns | 2.38, 2.44, 2.39 ns |
| C, mismatch on the pairs only | 4.5/0.9 µm | 40 fF | 4/0.3 µm | 3/0.13 µm | 5.27 mV | -9.2 mV | | |
| G | 6/1.2 µm | 40 fF | 4/0.3 µm | 3/0.13 µm | 7.34 mV | +15.5 mV | not run | not run |

At seed 2 the pairs of the committed comparator read 7.5 mV against the 5.8 mV that the kit's Vth term gives for four 3/0.6 µm devices at unity gain, and at seed 3 they read 6.4 mV. The two seeds differ by 17 %, about the spread to be expected of 28 samples, and both lie above the Pelgrom estimate. The pairs of C read 5.3 mV at seed 2, close to the ratio of the square roots of the two gate areas, since the same seed draws the same normal values. Wider latch devices with 40 fF or 60 fF remove nearly all of the rest, so B and E land on the pairs' own figure, but they cost 0.18 and 0.33 ns at slow_cold and miss the delay row. With the present pairs and the wider latch, each 10 fF added to drainn and drainp above the committed 20 fF costs 0.08 to 0.09 ns at slow_cold.

C reads 6.7 mV at seed 2 and 5.5 mV at seed 3, 6.1 mV rms over the 56 comparators, at about 2.44 ns at both slow corners. It is 0.14 ns faster than B, which has the same capacitors and latch, and this points to more current in its 0.9 µm pairs at the same W/L. The pair current was not measured. G, with four times the pair area, read no better than C at seed 2 and was not taken further. C was not kept, because its input capacitance is 48.0 fF per comparator against 22.7 fF for the committed comparator (slow_hot, CLK low). Over seven comparators that adds about 177 fF to ota2's load Cq, which the loop synthesis puts at 188 fF per side (rotdsm loop synthesis, Section 2).

ota2_loop was run on C at every corner without mismatch, from a scratch copy of the project with C in place of the comparator (`signoff sim signoff/rotdsm.toml ota2_loop --corner CORNER --out /tmp/comp3/ota2_vC_CORNER`). The table below sets its figures beside those of the committed comparator in Section 4.

| Figure, committed and C | tt | slow_cold | slow_hot | fast |
|---|---|---|---|---|
| Phase margin | 121.8°, 130.4° | 115.9°, 122.2° | 127.7°, 136.0° | 118.5°, 128.0° |
| CM phase margin | 68.6°, 66.7° | 69.3°, 67.7° | 71.0°, 69.6° | 68.1°, 65.7° |
| Unity-gain frequency, loaded | 422, 359 MHz | 416, 358 MHz | 329, 284 MHz | 528, 443 MHz |
| Loop crossover | 128, 94 MHz | 136, 106 MHz | 95, 70 MHz | 163, 117 MHz |

The ota2_phase_margin row holds at every corner, but the loaded unity-gain frequency falls by about 15 % and the loop crossover by about 25 %, which moves integrator2's closed-loop corner and the loop synthesis's design point.

The model bench was run on C from the same scratch copy at slow_hot with five mismatch samples (`signoff sim signoff/rotdsm.toml model --corner slow_hot -j 2 --out /tmp/comp3/model_vC_sh`, opamp1 and input_network extracted, the other blocks schematic). It met the sndr row on every sample, with 63.45, 63.09, 62.80, 62.33 and 62.41 dB, sndr_rc 60.25 to 61.55 dB and offset_word_error_mv at most 0.114. Over its 35 thresholds, taken from the ideal ladder values, the rms deviation was 8.88 mV and the worst +19.7 mV (sample 1, q0), against 10.1 mV in the run of 14.3 on the committed comparator. The changed netlist draws other mismatch values, so the two runs are separate sets of five samples. These are model figures on parameters that the model bench measured with C in place, and the whole-modulator benches were not run on C.

Reaching 5.5 mV therefore needs input devices of about twice the present area, or devices with a lower mismatch coefficient (the kit's PMOS, 2.2 mV·µm against 3.9 mV·µm), and either change moves ota2's load. Such a change must come with ota2_loop at every corner, the loop synthesis's Cq and the model bench.

Failures met:

1. Holding drainn and drainp with 60 fF and wider latch devices (E) read 7.6 mV but 2.73 ns at slow_cold, 0.23 ns over the delay row, because the present pairs must discharge the added capacitance before the latch NMOS conduct. It was not kept.
2. Doubling the latch NMOS and widening the latch PMOS with 40 fF (B) gave 7.7 mV at 2.58 ns, for the same reason at a smaller scale, and was not kept.
3. Three trim passes in the scratch delay deck left the falling edge's v at -1.30 mV for C at slow_cold, where it read 2.40 ns against 2.43 ns on the rising edge. C was run again with six passes at both slow corners.

## 15 Test-mode gain

The TEST short of input_network joins the two taps halfway along each Rin, 5 kΩ from the pin and 5 kΩ from opamp1's virtual ground. In operation the virtual ground sees Rin to the pins and DAC1's seven units. In test mode the pins are cut off at the taps, and the virtual ground sees Rin/2 to the shorted taps, which sit at the common mode. opamp1's own offset therefore reaches the code with a larger gain in test mode than in operation, and the logic divides that gain out so that the offset word reads the input-referred offset, as the test_mode_offset row asks.

### 15.1 Equations

The equations are written per side in differential volts, as the model holds them. The conductances are g_in = 1/rin for Rin (rin holds the 50 Ω source, 10.05 kΩ), g_tap = 2/rin for Rin/2, and g1 = Σ w_k/ru1 for DAC1's units. DAC1 subtracts its level y, the code times FS/7. With the virtual ground at opamp1's offset Vos, the DC current into the virtual ground balances as follows.

    operation:   g_in·(u - Vos) - g1·(y + Vos) = 0
    test mode:   g_tap·(0 - Vos) - g1·(y + Vos) = 0

The offset bench balances the integrator at y = 0 with the input -offset_v (Section 13.1), so offset_v keeps its meaning and sets opamp1's offset.

    Vos    = -offset_v · g_in / (g_in + g1)
    y      = (g_in / g1) · (u + offset_v)                                   (operation)
    y_test = -Vos · (g_tap + g1) / g1
           = offset_v · (g_in / g1) · (g_tap + g1) / (g_in + g1)            (test mode)

opamp1's offset reaches the code (g_in + g1)/g1 times over in operation and (g_tap + g1)/g1 times over in test mode. With Ru1 = 7·Rin these are 2 and 3, and the test-mode code reads 3/2 of the input-referred offset. With the model's nominal rin the factor is 1.4913, and the logic's word reads 2/3 of it, 0.9942 of the input-referred offset.

The model carries these terms as they stand. opamp1's node equation is x1' = w1·(vg1 - Vos) - w1/a1·x1, and the current from the input network into vg1 is g_in·(u - vg1) with TEST low and g_tap·(0 - vg1) with TEST high. TEST is taken at the rising edge and acts from that edge on. The input noise estimate enters as the current g_in·n, the noise that `.noise` refers to the input through Rin, and while TEST is high it is multiplied by the test-mode gain (g_tap + g1)/(g_in + g1), so it follows the offset. The feedforward through Cu and Ru is wired to the pins and not to the taps, so it still sees vin in test mode.

### 15.2 Logic

rotdsm_logic scales the sum S of the 4096 codes to volts with the DAC full scale and divides the test-mode gain out.

    offset_word = round(S · FS/(7 · 4096) · TEST_GAIN_DENOMINATOR/TEST_GAIN_NUMERATOR / 10 µV)
                = round(S · 3125/2688)

The gain is given by the parameters below, the ratio of the two gains of 15.1 at Ru1 = 7·Rin. The logic does not read the model's parameter file.

| Parameter | Value | Meaning |
|---|---|---|
| FULL_SCALE_UV | 500000 | DAC full scale, µV |
| TEST_GAIN_NUMERATOR | 3 | gain from opamp1's offset to the code in test mode, (2/Rin + 7/Ru1)/(7/Ru1) |
| TEST_GAIN_DENOMINATOR | 2 | the same in operation, (1/Rin + 7/Ru1)/(7/Ru1) |

Each code still adds a whole part and a fraction from a table of eight pairs, now in 2688ths (12 bits). Halves round up, so S = +1344 gives +1563 and S = -1344 gives -1562. The word saturates at +32767 for S of 28186 and above and at -32768 for S of -28186 and below, so seven-code full scale (S = ±28672, ±33333 before saturation) still saturates.

### 15.3 Check against the transistors

`benches/model_test.sp` is run by the model bench after the model's test word, at the bench's corner and sample, through the run's header and netlist. It holds input_network with DAC1 at code 3 on its references (through 10 Ω), the pins at VCM through 50 Ω, and opamp1's virtual grounds and x1 on ideal sources, as the test_short bench does. Moving the virtual grounds apart by 2 mV, as opamp1's offset moves them, draws a current that gives the conductance which the offset sees, g_in + g1 with TEST low (vg_operating_us) and g_tap + g1 with TEST high (vg_test_us). Moving the pins apart by 2 mV with TEST low gives g_in with the source (pin_us). The model bench prints the circuit's ratios tap = g_tap/g_in and dac = g1/g_in and its test-mode gain (tap + dac)/(1 + dac), which is vg_test_us/vg_operating_us, beside the model's own from rin, ru1 and the weights. opamp1 does not enter the gain, since its offset reaches the code only through these conductances.

The table gives the figures of `signoff sim signoff/rotdsm.toml model --corner C --samples 2 -j 2` at each corner (input_network extracted, two mismatch samples each).

| Corner, sample | tap ratio | dac ratio | test_gain (circuit) | model_test_gain | Model against circuit |
|---|---|---|---|---|---|
| tt, 1 | 2.0028 | 1.0023 | 1.5008 | 1.4988 | -0.138 % |
| tt, 2 | 2.0018 | 1.0025 | 1.5003 | 1.4988 | -0.103 % |
| slow_cold, 1 | 1.9931 | 1.0005 | 1.4964 | 1.4988 | +0.157 % |
| slow_cold, 2 | 1.9922 | 1.0009 | 1.4959 | 1.4988 | +0.194 % |
| slow_hot, 1 | 1.9916 | 1.0008 | 1.4956 | 1.4988 | +0.210 % |
| slow_hot, 2 | 1.9907 | 1.0012 | 1.4951 | 1.4988 | +0.246 % |
| fast, 1 | 2.0077 | 1.0033 | 1.5030 | 1.4988 | -0.283 % |
| fast, 2 | 2.0067 | 1.0036 | 1.5025 | 1.4988 | -0.247 % |

At every corner the model's test-mode gain lies within 0.3 % of the circuit's, which moves a word of 8 mV by at most 0.03 mV.

The model's tap ratio is exactly 2, since its rin holds the 50 Ω source in both modes. In the circuit the source lies outside the taps, which raises the ratio by 0.5 %, and the resistance of the TEST short lowers it, most at the slow corners, where the short's NMOS is weakest. The model's dac ratio of 1.005 leaves out DAC1's switches, which the circuit's figure holds. Since the code reads an input g_in/g1 times over, the circuit's test-mode word reads (2/3)·test_gain/dac times the input-referred offset, 0.9956 to 0.9987 in these samples, against 0.9942 in the model.

### 15.4 Runs

With the nominal parameters and offset_v of +3.00 mV and -1.70 mV, the model's test-mode code level read +4.499 mV and -2.546 mV (`model::test_level`, 4096 codes, noise included) against the +4.474 mV and -2.535 mV of the equations, and its word read +2.98 mV and -1.70 mV. The mean SNDR of eight tone phases (-6 dBFS, 379 kHz, 16384 clocks, nominal noise) read 65.62 dB, against 65.79 dB with the noise at the pins as before.

The model bench runs of Section 15.3 gave the rows below. Every figure is a model figure on parameters from the blocks named in Section 13.

| Corner, sample | sndr_db | sndr_rc_db | offset_word_error_mv |
|---|---|---|---|
| tt, 1 | 65.63 | 64.21 | 0.086 |
| tt, 2 | 63.49 | 62.47 | 0.033 |
| slow_cold, 1 | 64.75 | 62.79 | 0.083 |
| slow_cold, 2 | 63.46 | 62.12 | 0.025 |
| slow_hot, 1 | 61.88 | 58.75 | 0.094 |
| slow_hot, 2 | 59.75 | 58.07 | 0.015 |
| fast, 1 | 67.40 | 66.10 | 0.079 |
| fast, 2 | 65.71 | 64.59 | 0.023 |

At tt the two samples' offset_v was -0.665 mV and -0.457 mV and their words -0.58 mV and -0.49 mV. The sndr row is missed at slow_hot on both samples, as Section 13.3 reports for the comparators' offsets. The test-mode deck took 0.8 s to 1.1 s of CPU, against 114 s to 131 s for the nine parameter decks at tt.

`tclsh benches/logic.tcl` (with SIGNOFF_DIR set to a scratch folder) read 0 failures and 0 unknown outputs. The words that it read with the nominal parameters (model, noise included, 4096-code sums) are given below.

| offset_v | Words of the four tests | In mV |
|---|---|---|
| -30 mV | -2988, -2988, -2988, -2988 | -29.88 |
| -4.2 mV | -416, -419, -419, -416 | -4.16 to -4.19 |
| +0.55 mV | 53, 53, 53, 56 | 0.53 to 0.56 |
| +3.3 mV | 330, 328, 328, 328 | 3.28 to 3.30 |
| +30 mV | 2988, 2988, 2988, 2988 | 29.88 |

The planted fault `tests/faults/logic_sum_4095.patch` still applies (10 lines lower) and, in a copy of the project, gave 72 failures in the logic bench.

`tclsh flow/run.tcl` read slack_ns = 0.098 ns (hold at fast, as before) and 0 violations. The worst setup slack at slow is 2.665 ns, and synthesis gave 1055 cells (15344 µm²).

The planted fault `tests/faults/dac1_unit_six_segments.patch` (Section 13.6) still fails the test_mode_offset row. Applied to a copy of the project and rebuilt with `make layout`, the model bench (`--corner tt --samples 0`) read unit 4's weight at 1.070, offset_v of 0.07 mV, a word of 3.98 mV, offset_word_error_mv = 3.91 and sndr_db = 39.34.

### 15.5 Failures met

1. The first test-mode deck kept opamp1 and balanced x1 by moving VREFP and VREFN about VCM, since at code 3 DAC1 adds (VREFP - VREFN)/7 at the virtual ground. Without a bound on the servo, gmin stepping failed on its second operating point, the Newton iterations drove the references far outside the supply (the kit's resistor models warned of their voltage limits), and the deck took 480 s of CPU at tt. Bounded to ±0.2 V and with a servo gain of 10 it took 11 s.
2. With its references near VCM, that deck's DAC1 switches passed poorly. At slow_cold without mismatch its gains from the virtual ground to the code read 2.415 and 3.785, a ratio of 1.567, and the tap ratio taken from their excesses over 1 read 1.968, while with mismatch it scattered from 1.872 to 1.917 over two samples, because the weak switches no longer matched. The deck now holds the virtual grounds and reads the conductances with DAC1 on its own references, and reads 1.992 and 1.993 on the same two samples.
3. The noise was first moved with the offset to opamp1's input as a voltage. A voltage there also reaches x1 directly and not only through the integration, and with 1 µV/√Hz the model read 40.8 dB against the 41.9 dB that the density gives over 2 MHz. It now enters as a current through Rin and reads 41.3 dB. The 0.4 dB against the noise at the pins of before (41.7 dB) is the feedforward through Cu and Ru, which no longer carries the noise, as in the circuit, where the feedforward is wired to the pins and the noise arises in integrator1.
4. The logic bench's periodic pattern of ±1 codes with a period of 64 can only make sums that are multiples of 128, and with 2688ths no such sum lands on a half. The period is now 128, and 85 and 43 codes of +1 give S = +1344 and -1344.

## 16 Simulation time

A whole-modulator run on transistors spends its time in device evaluation. In the last sign-off the tone testbench at tt, mismatch sample 1, took 1751 s of analysis, 1500 s of it in matrix load, for 79274 time points (146 a clock) and 262389 iterations. The records are fixed by the rows (32 settling and 512 recorded clocks for the tone, 32 and 256 for the DC transfer), so the time of each clock was cut, and the start-up and overload runs lost the clocks that their rows do not need. Every run of this section was simulated on the schematic, with opamp1 and input_network from their extracted layouts, at one thread.

### 16.1 Solver settings

The settings were compared on the tone testbench's circuit and start at tt, mismatch sample 1 (the netlist of the last sign-off), over its first 33 clocks. Each run wrote the differential x1 and v at every rising clock edge and the code at the following sample, and was held against a reference run with a 50 ps step limit and reltol 1e-5. One quantizer step is 71 mV at v.

The first comparison found the start undefined. The operating point leaves every comparator output near 0.07 V, between the rails. With a 50 ps or 200 ps step limit the SR latches resolved within 2 ns, with a limit of 400 ps or more, or none, they held until the first clock edge, and the first code already differed (x1 of -25 mV against -0.4 mV at the first edge). The tone, DC, overload and long-record testbenches now set the comparators' SR latches to code +1 by `.ic`, beside the integrators' reset. The start-up testbench starts from a supply ramp and is unchanged.

With that start, the table below gives each setting's cost and its largest deviation from the reference over the clocks whose codes agree. Gear and KLU are kept unless the table says otherwise. CPU times come from a shared machine and vary by 20 % with its load, so the iterations are the better measure of cost.

| Step limit | Other options | Iterations | Time points | CPU | x1 deviation | v deviation | Codes equal to the reference |
|---|---|---|---|---|---|---|---|
| 50 ps | reltol 1e-5 (reference) | 67675 | 21922 | 289 s | | | |
| 50 ps | reltol 1e-4 | 46393 | 15317 | 207 s | 0.01 mV | 0.24 mV | all 32 clocks |
| 200 ps | reltol 1e-3 (before) | 15992 | 4817 | 69 s | 0.05 mV | 1.13 mV | clocks 0 to 26 |
| 400 ps | reltol 1e-3 | 13107 | 3713 | 62 s | 0.04 mV | 0.96 mV | clocks 0 to 26 |
| 1 ns | reltol 1e-3 (chosen) | 11484 | 3145 | 46 s | 0.05 mV | 1.14 mV | clocks 0 to 26 |
| none | reltol 1e-3 | 11255 | 3038 | 45 s | 0.05 mV | 1.13 mV | clocks 0 to 26 |
| none | reltol 1e-3, maxord 3 | 11255 | 3038 | 52 s | 0.05 mV | 1.13 mV | clocks 0 to 26 |
| none | reltol 1e-3, vntol 10 µV, abstol 100 pA | 10972 | 3038 | 51 s | 0.05 mV | 1.14 mV | clocks 0 to 26 |
| none | reltol 1e-3, trtol 14 | 9104 | 2233 | 45 s | 0.08 mV | 2.14 mV | clocks 0 to 26 |
| none | reltol 2e-3 | 8892 | 2234 | 42 s | 0.08 mV | 2.16 mV | clocks 0 to 26 |
| none | reltol 5e-4 | 14525 | 3980 | 59 s | 0.03 mV | 0.57 mV | all 32 clocks |
| none | reltol 1e-3, trapezoidal | 8074 | 2062 | 36 s | 0.13 mV | 2.03 mV | all 32 clocks |
| none | reltol 5e-4, trapezoidal | 10242 | 2683 | 41 s | 0.07 mV | 1.13 mV | all 32 clocks |

At clock 27 the reference's v lay within 0.5 mV of where that comparator's decision turns, and every setting at reltol 1e-3 under gear decided the other way there, the old one included. The deviation at v follows reltol, not the step, and it is a change of v by about 1 % of its value rather than an error that grows from clock to clock. Without a limit the steps never exceeded 2.9 ns, and the points gather at the clock edges, where the breakpoints, the latch regeneration and the DAC switching set them.

A setting was taken as acceptable if v stays within 2 % of a quantizer step (1.4 mV) and x1 within 0.1 mV of the reference, and the codes agree up to the reference's first decision within 0.5 mV of its threshold. The bound at v is an eighth of the comparators' threshold spread of 11 mV rms (Section 13.3). A limit of 1 ns or none, with reltol 1e-3, meets it with the accuracy of the old setting and 28 % to 30 % fewer iterations. A bound of 1 mV at v would reject the old setting too, and would take reltol 5e-4 without a step limit, 0.57 mV at 9 % fewer iterations than the old setting. Maxord 3 changed nothing under gear, and looser Newton tolerances saved 3 % of the iterations. Reltol 2e-3 or trtol 14 double the deviation. The trapezoidal method doubles it at reltol 1e-3 and saves 9 % of the iterations at 5e-4 with a larger deviation at x1, and gear is kept, since it is the kit's cure for 'timestep too small' stops (Kit and tool notes, Section 2).

Without a step limit, `dc_transfer` stopped with 'timestep too small' at vrefp at slow_cold and fast (Section 16.7), and with a 1 ns limit it ran through at both. The whole-modulator decks (`tone_run.inc` for `tone` and `tone_edge`, `tone_long`, `startup`, `overload`, `dc_transfer`) now run `tran 15.625n` with a 1 ns step limit under `.option klu reltol=1e-3`.

### 16.2 Record lengths

The start-up run was 3 µs (192 clocks) against a row of at most 1.0 µs that read 0.391 µs to 0.469 µs. It now runs 1.5 µs (96 clocks), so that a 16-clock mean that settles at the row's 64th clock is still checked over two windows after it. The post script fails on a record of fewer than 96 clocks, and a record that never settles reads one clock past its end (1.516 µs), which fails the row.

The overload run was 304 clocks, 48 under overload and a tail of 256, against a recovery row of at most 64 clocks that read 5 and 9. It now runs 176 clocks, a tail of 128, twice the row. The tail holds the tone's negative peak (85 clocks after the release), and a run of full-scale codes that ends 65 clocks after the release is still counted. The post script requires exactly 177 codes, and fails as before on a record that ends inside a run of full-scale codes.

### 16.3 G1 pole testbench

`g1_pole` ran an `op` and then four ac sweeps, each of which solves its own operating point again. Under mismatch every one of the five went through gmin stepping, about 5 s each at tt sample 1. The separate `op` is gone, and the figures are unchanged to the last printed digit at every corner without mismatch and at tt sample 1 in the model bench's form of the deck. Two other changes were tried in a scratch copy of the model bench's deck at tt sample 1 and not kept. Skipping gmin stepping for source stepping (`gminsteps=0`) landed on another operating point, which moved `inloop_pole` from 2.556 to 2.804, and `noopiter` saved about 3 s there. The four sweeps drive different sources, and the two networks share the references through 10 Ω, so no two sweeps were merged.

The table below compares `g1_pole` before (the last sign-off) and after (`signoff sim signoff/rotdsm.toml g1_pole --corner C --out /tmp/speed/runs/g1_C`, no mismatch). Every printed figure is the same.

| Corner | sp_magnitude | inloop_pole | CPU before | CPU after |
|---|---|---|---|---|
| tt | 3.380 | 2.555 | 2.4 s | 1.4 s |
| slow_cold | 2.831 | 2.204 | 2.9 s | 1.6 s |
| slow_hot | 2.783 | 2.047 | 18.8 s | 7.6 s |
| fast | 4.169 | 3.204 | 20.4 s | 8.1 s |

In the model bench's form at tt sample 1 the deck took 27.4 s before and 20.2 s after on this machine (53 s in the last sign-off, under its load), and in `dc_transfer` at tt without mismatch 8.1 s before and 5.3 s after.

### 16.4 Testbench runs

The table below gives each testbench before (the last sign-off, `.ci/run`) and after (`signoff sim signoff/rotdsm.toml BENCH --corner C --samples 0 --out /tmp/speed/runs/NAME`, one corner at a time, at most three runs at once). `signoff sim` takes no `--samples 1`, so the tone ran with `--samples 2`, samples 1 and 2 side by side. Records scatter by about ±3 dB in SNDR, so the SNDR figures do not test the setting, and the tone records start from the new latch state and are different records. The sign-off ran eight decks on eight cores and took 6.1 ms to 7.1 ms of CPU an iteration, where these runs took 3.8 ms to 4.7 ms, so the iterations compare the settings and the CPU times do not. The runs were made without a step limit, before the DC testbench's stops set the 1 ns limit. The rows marked 1 ns were made with it, and the `dc_transfer` run at fast under 1 ns is the testbench's deck run alone by ngspice on the netlist that `signoff sim` wrote, so it carries no model figure.

| Bench | Corner, samples | Record | Figures before | Figures after | Iterations before | Iterations after | CPU before | CPU after |
|---|---|---|---|---|---|---|---|---|
| `tone` | tt, sample 1 | 32 + 512 clocks | 61.23 dB, 3.059 mW | 63.01 dB, 3.060 mW | 262389 | 185127 | 1751 s | 750 s |
| `tone` | tt, sample 2 | 32 + 512 clocks | 63.87 dB, 3.007 mW | 66.73 dB, 3.006 mW | 251271 | 175876 | 1720 s | 726 s |
| `tone`, 1 ns | tt, sample 1 | 32 + 512 clocks | 61.23 dB, 3.059 mW | 61.69 dB, 3.059 mW | 262389 | 186590 | 1751 s | 787 s |
| `tone`, 1 ns | tt, sample 2 | 32 + 512 clocks | 63.87 dB, 3.007 mW | 66.73 dB, 3.006 mW | 251271 | 178577 | 1720 s | 762 s |
| `tone_edge` | tt, none | 32 + 512 clocks | 66.47 dB, 3.019 mW | 66.40 dB, 3.020 mW | 257550 | 183647 | 1637 s | 746 s |
| `startup` | tt, none | 192, then 96 clocks | 0.391 µs | 0.391 µs | 139210 | 56084 | 848 s | 264 s |
| `startup` | slow_cold, none | 192, then 96 clocks | 0.469 µs | 0.469 µs | 143766 | 61837 | 894 s | 232 s |
| `startup` | slow_hot, none | 192, then 96 clocks | 0.391 µs | 0.391 µs | 128811 | 54818 | 801 s | 222 s |
| `startup` | fast, none | 192, then 96 clocks | 0.391 µs | 0.391 µs | 144021 | 59743 | 855 s | 236 s |
| `overload` | tt, none | 304, then 176 clocks | 5 clocks | 5 clocks | 217024 | 102970 | 1389 s | 419 s |
| `overload` | slow_hot, none | 304, then 176 clocks | 9 clocks | 9 clocks | 208093 | 101550 | 1325 s | 422 s |
| `dc_transfer` | tt, none | 32 + 256 clocks | 0.067 %, model -0.335 % FS | 0.067 %, model -0.335 % FS | 136330 | 98060 | 973 s | 372 s |
| `dc_transfer` | slow_hot, none | 32 + 256 clocks | 0.179 %, model -0.446 % FS | 0.067 %, model -0.335 % FS | 118418 | 87212 | 861 s | 343 s |
| `dc_transfer` | slow_cold, none | 32 + 256 clocks | 0.179 %, model -0.446 % FS | stopped at 1.82 µs | 134730 | | 969 s | |
| `dc_transfer` | fast, none | 32 + 256 clocks | 0.179 %, model -0.335 % FS | stopped at 3.79 µs | 144540 | | 1023 s | |
| `dc_transfer`, 1 ns | slow_cold, none | 32 + 256 clocks | 0.179 %, model -0.446 % FS | 0.179 %, model -0.446 % FS | 134730 | 99715 | 969 s | 404 s |
| `dc_transfer`, 1 ns | fast, none | 32 + 256 clocks | 0.179 % | 0.179 % | 144540 | 104121 | 1023 s | 430 s |

At the sign-off's cost an iteration, the runs above come to about 21 minutes of CPU for a tone sample or the band-edge tone (29 and 27 before), 11 minutes for an overload corner (23), 6 minutes for a start-up corner (14) and 12 minutes for the DC transfer's transistor run at tt (16). The model's block decks in `dc_transfer` took 116 s after against 157 s before at tt.

### 16.5 Not run

The long-record testbench (`tone_long`) and the tone testbench's samples 3 and 4 were not run with the new setting. `startup`, `overload`, `tone_edge` and `dc_transfer` at tt and slow_hot were run without a step limit and not again with the 1 ns limit. No full `signoff run` was made, and the model bench was not run on its own.

### 16.6 Sign-off run time

`.ci/run` on a clean clone of the merged design (the comparator of Section 14, the test mode of Section 15 and the settings above, before the clock gating of Section 12.4), with an empty HOME on 8 cores, printed '242 passed, 0 failed' and ended SIGNOFF PASS for both configurations after 40 minutes. Its spec phase took 2242 s, against 4227 s in the run before these changes, and its fault phase 83 s, against 2563 s, since the DAC1 fault now reruns `dac_units` (Section 13.6) in place of twenty model runs. The runs start in the order of the rows, so `tone_edge` and `overload`, whose rows are the project's own and follow the specification's rows, started 25 minutes into the spec phase, and `tone_edge` alone ran in its last 14 minutes. The tone runs took 14.1 to 14.4 minutes each under that load, the model runs 3.0 to 4.6 minutes, `dc_transfer` 8.6 to 10.3 minutes, `startup` 3.9 to 4.4 minutes and `overload` 7.0 to 7.3 minutes.

The sign-off run after ota2's third cut (Section 4.2) and the clock gating (Section 12.4), on a clean clone with an empty HOME, printed '253 passed, 0 failed' and ended SIGNOFF PASS for both configurations after 43 minutes, with 2415 s in its spec phase and 98 s in its fault phase.

### 16.7 Failures met

1. The tone, DC, overload and long-record testbenches started with every comparator's SR latch between its states, because the operating point found no reason to choose. The first half clock then depended on the solver's step, and with a 50 ps or 200 ps limit the first code differed from that under a 400 ps limit. The latches now start at code +1 by `.ic`.
2. Without a step limit `dc_transfer` stopped with 'timestep too small' at vrefp (timestep 2e-20 s) at slow_cold after 1.82 µs and at fast after 3.79 µs, each time at a rising clock edge, where the 200 ps limit had run through. A 1 ns limit ran through at both corners, as did 400 ps at slow_cold (113808 iterations against 99715 for 1 ns). The decks keep the 1 ns limit. A limit does not rule such a stop out, and the corners and samples that were not run may still meet one.
3. The startup post script ran as a bare script, so no test could reach it, and it judged a record of any length from 150 samples up. It is now a procedure with tests (`tests/startup.test`), and it fails below 96 clocks.
