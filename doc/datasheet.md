# rotdsm datasheet

## 1 Description

rotdsm is a continuous-time delta-sigma modulator for the baseband of a broadband receiver on IHP SG13G2. It converts a 2 MHz band at a 64 MHz clock into a 3-bit thermometer code. The loop is second order with feedforward capacitors summed at the virtual ground of its second integrator, and first-order NTF enhancement makes it third order: the quantization error returns to that integrator through a passive high-pass G1(s) = s/(s - Sp), whose resistors are shared with the resistive DAC3. A DAC2 retimed on the falling clock edge compensates the excess loop delay. The first integrator is an active-RC integrator around a two-stage Miller op-amp, the second a folded-cascode OTA, and the quantizer seven StrongARM comparators on a resistor ladder. Every loop resistor is rppd and every loop capacitor cap_cmim, so all RC products track across corners.

The digital part `rotdsm_logic` registers the code, resets the integrators after an overload, and runs an offset test that a production tester reads through a serial port. In test mode the input is shorted inside the first integrator, the logic sums 4096 codes, scales the sum to an offset word, and compares it with a pass window that the tester loads.

The macro's own figures come from three sources, named with each figure: the schematic (ngspice on the hand-written netlists with estimated wire loads), the extracted layout (the first integrator, opamp1 and input_network, drawn in Magic), and the real-number SystemVerilog model, whose parameters come from block runs at the same corner. The noise of the clocked circuit is an estimate from `.noise`, since ngspice's devices are silent in transient analysis.

## 2 Ports

The analog macro `rotdsm` has the ports below.

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 V to 1.32 V |
| INP, INN | analog in | differential input, common mode 0.6 V, full scale 1 Vpp differential (FS = 0.5 V peak) |
| VREFP, VREFN | analog in | 0.85 V and 0.35 V, references of the DACs and the ladder; every figure assumes each reference driven from 10 Ω, as in every testbench |
| VCM | analog in | 0.6 V, common-mode reference of both CMFB loops, draws no DC current |
| IBIAS | analog in | 10 µA into a diode-connected NMOS |
| CLK | digital in | 64 MHz, 50 % duty cycle |
| TEST | digital in | high shorts the input inside the first integrator |
| RST | digital in | high discharges C1, C2 and Cg; must come from the logic's rst, whose overload reset can also act in the first clocks after RST_N is released, with inputs inside the specified range |
| Q[6:0] | digital out | thermometer code, Q0 on the lowest threshold, valid 2.5 ns after the rising CLK edge until the next one |

The logic `rotdsm_logic` (sg13g2_stdcell) has the ports below.

| Port | Direction | Description |
|---|---|---|
| clk | in | CLK, 64 MHz |
| rst_n | in | RST_N, active low, asynchronous assertion |
| q[6:0] | in | Q from the macro, registered on the falling CLK edge |
| test | in | TEST from the tester, synchronised |
| sclk, cs_n, sdi | in | serial port, up to 8 MHz, synchronised |
| sdo | out | serial data out |
| code[3:0] | out | signed code, -7 to +7 in odd steps, changes on the falling CLK edge |
| rst | out | to the macro's RST |

## 3 Operating conditions

The macro is specified over the conditions below. The sign-off corners combine them with the kit's process corners.

| Parameter | Value |
|---|---|
| Supply VDD | 1.08 V to 1.32 V, 1.2 V typical |
| Temperature | -20 C to 85 C |
| Clock | 64 MHz, 50 % duty cycle |
| Signal band | 2 MHz |
| Input full scale | 1 Vpp differential, common mode 0.6 V |
| Input source impedance | 50 Ω per pin in every testbench |
| Reference source impedance | 10 Ω per reference in every testbench; every figure assumes it |

The four sign-off corners are listed below. wcs and bcs move rppd and cap_cmim by +10 % and -10 % each, so every RC product moves by about +22 % at the slow corners and -20 % at the fast one.

| Corner | MOS | VDD | Temperature | Passives |
|---|---|---|---|---|
| tt | tt | 1.2 V | 27 C | typical |
| slow_cold | ss | 1.08 V | -20 C | wcs |
| slow_hot | ss | 1.08 V | 85 C | wcs |
| fast | ff | 1.32 V | -20 C | bcs |

## 4 Performance

The table below gives each row of the specification with its limit and its figure. "Sign-off" marks one `signoff run signoff/rotdsm.toml` on a clean clone of the design, and `signoff sim` single runs of one testbench. Schematic figures carry opamp1 and input_network from their extracted layout wherever they appear.

| Row | Limit | Figure | Run | Source |
|---|---|---|---|---|
| SNDR, transistors (transistor_sndr) | ≥ 62 dB, mean of 4 samples | 65.3 dB (63.9, 67.8, 63.8, 65.8) | `tone`, tt, 512 clocks, sign-off | schematic |
| SNDR, band edge (project row) | ≥ 62 dB | 71.4 dB | `tone_edge`, tt, 1.875 MHz, sign-off | schematic |
| SNDR, model (sndr) | ≥ 62 dB | 63.4 dB (slow_hot) to 68.2 dB (fast), each corner's transistor parameters at nominal RC, without the corner's own RC shift | `model`, four corners, 5 samples a corner, sign-off | model |
| SNDR, RC ±15 %, model (sndr_rc) | ≥ 56 dB | 62.2 dB (slow_hot) to 66.3 dB (fast), every RC product moved by 15 % either way from nominal, not from the corner's own RC | `model`, four corners, 5 samples a corner, sign-off | model |
| Input-referred offset, \|mean\| + 3σ (input_offset) | ≤ 8 mV | 3.34 mV | `offset`, tt, 30 samples, `signoff run signoff/integrator1.toml` | extracted |
| opamp1 loaded DC gain (opamp1_loop_gain) | ≥ 40 dB | 46.3 dB (slow_hot) to 50.8 dB (fast) | `opamp1_loop`, four corners, sign-off | extracted |
| opamp1 phase margin (opamp1_phase_margin) | ≥ 55° | 61.7° (fast) to 71.8° (slow_hot) | `opamp1_loop`, four corners, sign-off | extracted |
| opamp1 common-mode phase margin | ≥ 45° | 53.5° (fast) to 66.0° (slow_cold) | `opamp1_loop`, four corners, sign-off | extracted |
| ota2 phase margin | ≥ 55° | 107.5° (slow_cold) to 116.2° (slow_hot) | `ota2_loop`, four corners, sign-off | schematic |
| ota2 common-mode phase margin | ≥ 45° | 76.9° (tt) to 79.7° (slow_hot) | `ota2_loop`, four corners, sign-off | schematic |
| Quantizer decision and DAC switching (quantizer_dac_delay) | ≤ 2.5 ns | 2.40 ns (slow_cold), 2.36 ns (slow_hot) | `quantizer_delay`, 1 mV overdrive, sign-off | schematic |
| Enhancement pole \|Sp\|·Ts (enhancement_pole) | ≥ 2.5 | 2.78 (slow_hot) to 4.17 (fast) | `g1_pole`, four corners, sign-off | schematic |
| Supply power (power) | ≤ 7 mW at tt | 3.32 to 3.39 mW | `tone`, tt, 4 samples, sign-off | schematic |
| DC transfer at 40 % of full scale (dc_transfer) | within ±1 % FS | 0.07 % FS at every corner | `dc_transfer`, four corners, sign-off | schematic |
| Model against transistors (model_agreement) | within ±0.5 % FS | -0.22 % FS (tt) to -0.45 % FS (fast) | `dc_transfer`, four corners, sign-off | model and schematic |
| Test-mode word against the model's offset (test_mode_offset) | ≤ 1 mV | at most 0.129 mV (fast) | `model`, four corners, 5 samples a corner, sign-off | model |
| Start-up (startup) | ≤ 1 µs | 0.391 µs (tt, slow_hot, fast) to 0.953 µs (slow_cold) | `startup`, four corners, sign-off | schematic |
| Overload recovery (project row) | ≤ 64 clocks | 5 clocks (tt), 9 clocks (slow_hot) | `overload`, sign-off | schematic |
| TEST short residual (project row) | ≤ 0.5 mV | 0.10 mV (fast) to 0.37 mV (slow_hot) | `test_short`, four corners, sign-off | schematic |
| Largest DAC1 unit error (project row) | ≤ 0.1 % | below 10⁻⁹ % | `dac_units`, four corners, sign-off | extracted |
| Logic testbench failures (logic_bench) | 0 | 0 | `logic`, sign-off | RTL and model |
| Unknown outputs after reset (logic_reset) | 0 | 0 | `logic`, Icarus, sign-off | RTL |
| Flow slack at slow and fast, 5 % derate (flow_slack) | ≥ 0 ns | 0.109 ns (hold, fast); setup 3.063 ns (slow, `tclsh flow/run.tcl`) | `flow`, sign-off | routed layout |
| Flow violations (flow_violations) | 0 | 0 | `flow`, sign-off | routed layout |

The sign-off run is `.ci/run` on a clean clone of the design as described here, made before the last change to this datasheet's figures, and it ended SIGNOFF PASS for both configurations. The input offset comes from the first integrator's own configuration in the same run. The model's SNDR row holds at slow_hot with 1.4 dB to spare on its worst sample, while the comparators' threshold deviations, about 10 mV rms there, stay over the review's budget (design notes, Section 14). The stretch rows (68 dB SNDR and a 5 mV offset) gate nothing; the model reads at most 68.2 dB and the extracted offset meets 5 mV. The extracted input network carries capacitance only, so its DAC1 units read equal.

The figures of the model rows at every corner are given below, each line from runs of the `model` testbench (SystemVerilog model, parameters from fresh block runs at that corner and sample, 16384 clocks, noise estimate included). sndr takes each corner's transistor parameters at nominal RC, and sndr_rc moves every RC product by 15 % either way from nominal, so neither includes the corners' own RC shift of Section 3 (about +22 % at the slow corners, -20 % at fast); the corner names below name the transistor parameters only.

| Corner | sndr_db | sndr_rc_db | offset_word_error_mv | Circuit test-mode gain |
|---|---|---|---|---|
| tt, 5 samples | 66.14 to 66.45 | 64.71 to 65.44 | 0.018 to 0.117 | 1.4997 to 1.5011 |
| slow_cold, 5 samples | 65.19 to 66.60 | 64.24 to 64.84 | 0.009 to 0.103 | 1.4952 to 1.4967 |
| slow_hot, 5 samples | 63.44 to 64.45 | 62.24 to 63.08 | 0.005 to 0.094 | 1.4944 to 1.4959 |
| fast, 5 samples | 67.51 to 68.24 | 65.56 to 66.25 | 0.002 to 0.129 | 1.5018 to 1.5033 |

Every line comes from the sign-off run. The circuit's test-mode gain (`model_test`) spans 1.4944 to 1.5033 over all twenty runs, within 0.3 % of the model's 1.4988.

The parameters that the model took at tt and slow_hot without mismatch are listed in the design notes, Section 13.

## 5 Noise

The input-referred noise density is an estimate from `.noise` of integrator1 (opamp1, Rin, the DAC1 units and C1, with integrator2 as load) at each corner, since ngspice's devices are silent in transient analysis. The estimate is 31.0 nV/√Hz at tt and 36.3 nV/√Hz at slow_hot (`model` testbench, no mismatch, extracted integrator1). Over 2 MHz this is 43.8 µV and 51.3 µV rms, 72.1 dB and 70.7 dB below a -6 dBFS tone (0.25 V peak), so the noise estimate adds to the quantization noise rather than dominating it. The model adds this density as white noise with a fixed seed, and every model SNDR above includes it. The transistor SNDR figures contain no device noise.

## 6 Curves

The output spectrum below is a 2048-clock record of the whole modulator on transistors at tt without mismatch (`tone_long`, `make floor`, -6 dBFS at 375 kHz, 32 settling clocks, periodic Hann window, opamp1 and input_network extracted). It reads 63.5 dB of SNDR in 2 MHz, with hd3 at -70.9 dBc and a mean in-band floor of -84.6 dBc per bin from 0.6 to 1.5 MHz (design notes, Section 9); the curve is regenerated by `make plots`.

![Output spectrum at tt](spectrum_tt.png)

The model's SNDR against the input level (nominal parameters, tone at 379 kHz, 16384 clocks, `make rc_sweep`) rises by about 6 dB for 6 dB of input up to -6 dBFS. At 0 dBFS the loop overloads and the logic's reset acts, and single model runs convert up to -1 dBFS (design notes, Section 11.3).

![SNDR against input level, model](sndr_level.png)

The model's SNDR against the RC scale is given for ota2's gm at -30 %, nominal and +30 % (`make rc_sweep`, nominal parameters otherwise). Every point from x0.65 to x1.45 converts without an overload reset and reads at least 60.2 dB.

![SNDR against RC scale, model](sndr_rc.png)

The layout of the first integrator (opamp1, input_network and their assembly) is shown below, from `make png`.

![Layout of integrator1](integrator1_layout.png)

## 7 Test mode

The tester raises TEST, which shorts the input inside the first integrator and starts a test in the logic. The short joins the taps halfway along each input resistor, so opamp1's offset reaches the code with a gain of 3/2 against its gain in operation. The logic waits 64 clocks, sums the next 4096 codes S, and loads the offset word

    offset_word = round(S · FS · 2 / (7 · 4096 · 10 µV · 3))

in units of 10 µV, with FS = 0.5 V (the parameter FULL_SCALE_UV), the gain 3/2 (the parameters TEST_GAIN_NUMERATOR and TEST_GAIN_DENOMINATOR), halves rounded up and the word saturated to 16 bits. The model bench reads the circuit's own test-mode gain at 1.4944 to 1.5033 over the four corners and five samples each of the sign-off run, against 1.4988 in the model (`model_test`, design notes, Section 15). It then compares the word with the window (window_low ≤ offset_word ≤ window_high) and sets pass and valid, 65.1 µs after TEST rises. valid is cleared when a test starts, and a test cut short by TEST falling leaves it low. The word is the input-referred offset of the modulator, which is twice opamp1's offset plus the resistor terms. With 20 mV of DC left on the pins through 50 Ω, the short leaves at most 0.37 mV at the input (`test_short`, four corners, schematic, sign-off).

The result registers are listed below.

| Register | Width | Reset | Written |
|---|---|---|---|
| offset_word | signed 16 bits, 10 µV units | 0 | at the end of a test |
| pass | 1 bit | 0 | at the end of a test |
| valid | 1 bit | 0 | cleared as a test starts, set at its end |
| window_low | signed 16 bits, 10 µV units | -800 (-8 mV) | by a complete write frame |
| window_high | signed 16 bits, 10 µV units | +800 (+8 mV) | by a complete write frame |

## 8 Serial port

The port works in SPI mode 0, MSB first. SCLK idles low, SDI is sampled on the rising SCLK edge and SDO changes after the falling one. A frame starts when CS_N falls, and the result (offset word, pass and valid) is latched at that edge. The first SDI bit selects a write (1) or a read (0). A write has exactly 33 bits, and the window is loaded as CS_N rises only after exactly 33 bits, so a short or long write leaves it alone. A read needs 18 bits.

The frame is given below, bit 0 on the first rising SCLK edge.

| Bit | SDI in a write frame | SDI in a read frame | SDO |
|---|---|---|---|
| 0 | 1 | 0 | offset_word[15] |
| 1 to 15 | window_low[15:1] | ignored | offset_word[14:0] |
| 16 | window_low[0] | ignored | pass |
| 17 | window_high[15] | ignored | valid |
| 18 to 32 | window_high[14:0] | ignored | 0 |

The port's timing with the 64 MHz CLK is given below.

| Parameter | Value |
|---|---|
| SCLK frequency | at most 8 MHz |
| SCLK high and low time | at least 62.5 ns |
| CS_N falling to the first rising SCLK edge | at least 62.5 ns |
| last falling SCLK edge to CS_N rising | at least 62.5 ns |
| CS_N high between frames | at least 125 ns |
| SDO valid after the falling SCLK edge, or after CS_N falls for bit 0 | at most 47 ns plus the output delay |

## 9 Integration

- Hold RST_N low until at least 300 ns after VDD is within its range. While RST_N is low the logic holds the integrators in reset, and the modulator settles within 0.96 µs of the ramp at every corner (`startup`, sign-off, schematic).
- The logic resets the integrators for two clocks after eight full-scale codes in a row. An input beyond full scale causes it, and it can also act in the first clocks after RST_N is released, with inputs inside the specified range (`startup` at slow_cold records one such reset, sign-off, schematic). RST must come from the logic's rst, not from a plain level, and the reset is no overload flag. After 48 clocks at 120 % of full scale the loop converts again within 5 clocks at tt and 9 at slow_hot (`overload`, schematic).
- Inputs up to -6 dBFS are specified. The model converts up to -1 dBFS at its nominal parameters, and 0 dBFS overloads the loop (single model runs, design notes, Section 11.3).
- VREFP and VREFN drive the DACs and the ladder. DAC2, DAC3 and the switching edges of every DAC load the references, DAC2 and DAC3 with a current that depends on the code, so a source impedance above the 10 Ω of every testbench adds distortion.
- The comparators decide and the DACs switch within 2.40 ns of the rising CLK edge at the slow corners (`quantizer_delay`, schematic), and Q holds until the next rising edge. The logic registers Q on the falling edge, and its flow constrains Q with 2.5 ns of input delay against the rising edge.
- In operation the logic draws 0.27 mW at typical, 0.22 mW at slow and 0.33 mW at fast, since clock gates stop the offset test, the result, the window and the serial port between tests and frames. An offset test with its read frame draws 0.79 mW at typical for its 65 µs. These are the flow's power reports on the routed and extracted layout with switching activity from simulated records of the logic around the model (`flow`, `tclsh flow/run.tcl`, design notes, Section 12.4), beside the macro's 3.3 to 3.4 mW (`tone`, schematic).
