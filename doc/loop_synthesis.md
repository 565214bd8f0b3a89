# rotdsm loop synthesis

## 1 Loop equations

The loop is described in differential volts with time normalised to the clock period Ts = 15.625 ns. The first integrator takes the input u and DAC1's level ya, the second takes x1 through R2 and Cff, DAC2's retimed level yb and the input through the feedforward Cu and Ru, and node g of G1 takes the quantizer input v through Ra and DAC3's level ya through the DAC3 units. With ideal amplifiers:

```
x1' = (u - ya) / tau1                         tau1 = Ru1·C1·fs/7
x2' = x1 / tau2 - kh·yb + kr·u                tau2 = R2·C2·fs,  kh = ±7/(Ru2·C2·fs),  kr = ±1/(Ru·C2·fs)
g'  = p·(a·v - b·ya - g)                      p = (Ga + Gb) / ((Cg + Cpar)·fs)
v   = x2 + kf·x1 + ku·u + K·g                 kf = Cff/C2,  ku = Cu/C2,  K = Cg/C2
a = Ga/(Ga + Gb),  b = ±Gb/(Ga + Gb),  r = ±Gb/Ga,  Ga = 1/Ra,  Gb = 7/Ru3
```

The sign of b, r and kh is that of the DAC's bits, and that of kr is negative when Ru is fed from the other pin. ya and yb are NRZ levels of ±(2n - 7)/7 × 0.5 V for n ones out of seven, and the quantizer thresholds lie at (2k - 6) × 35.7 mV on v, so the quantizer gain is 2.

With K·a = 1 the path v → Ra → g → Cg → VG2 → v is positive feedback with a low-frequency gain of exactly one. Substituting v into g' gives g' = p·(a·(x2 + kf·x1 + ku·u) - b·ya), so g is a third integrator and the NTF gains a third zero at DC.

## 2 Circuit model

The equations above hold only where ota2 keeps VG2 a virtual ground. It does not in this loop. The G1 loop cancels C2's feedback at low frequency, so ota2's feedback admittance at VG2 is only s·C2·s/(s + p), and its finite gain and bandwidth turn the two integrations of integrator2 and G1 into lossy ones with poles near 1 MHz. The model in `scripts/loop.tcl` therefore writes the loop node by node in physical units, one side of the differential circuit with differential volts:

```
x1  : x1' = w1·vg1 - (w1/a1)·x1                                     opamp1, one pole
vg1 : (C1 + Cp1)·vg1' + C1·x1' = (u - vg1)/Rin + G1·(-ya - vg1)
vg  : (C2 + Cff + Cg + Cu + Cvg + Cin)·vg' + C2·v' - Cff·x1' - Cg·g' - su·Cu·u'
      = (x1 - vg)/R2 + G2·(-s2·yb - vg) + Gu·(su·u - vg)
v   : (C2 + Cout + Cq + Cv)·v' + C2·vg' = gm·vy - (go + Ga)·v + Ga·g
g   : (Cg + Cpg)·g' - Cg·vg' = Ga·(v - g) + G3·(-s3·ya - g)
vx, vy : vx' = wa·(vg - vx), vy' = wb·(vx - vy)                     the two poles of ota2's gm
```

C2 and Cg return to the other side, so they enter with -v and -vg. Each DAC is a Thevenin source of its unit weight (G = 7/weight) that switches at its own delay after the sampling edge: DAC1 at td, DAC3 at td + td3 and DAC2 at 0.5 Ts + td2. DAC1's level is built from seven unit weights, so the mismatch of its units can be given. The RC scale of the specification's rows multiplies every resistor and every passive capacitor by its square root, which moves every RC product by the scale and leaves the transistor capacitances and gm alone.

The parameters are those of one side, in ohm, farad and siemens, and the netlist values map straight in. The table below lists the amplifier parameters at tt. ota2's come from `benches/ota2_params.sp` (schematic, no mismatch), run by `tclsh scripts/ota2_params.tcl CORNER FOLDER`, and opamp1's from `opamp1_loop` (schematic, no mismatch).

| Parameter | Meaning | tt | slow_hot |
|---|---|---|---|
| gm | ota2 transconductance | 2.70 mS | 2.22 mS |
| go | ota2 output conductance | 6.06 µS | 8.75 µS |
| Cin, Cout | ota2 input and output capacitance per side | 241 fF, 60.6 fF | 226 fF, 65.0 fF |
| wa, wb | poles of gm, from its lag and droop at 400 MHz | 1.05 GHz, 1.63 GHz | 1.06 GHz, 1.42 GHz |
| Cq | quantizer input capacitance per side, CLK low | 188 fF | 181 fF |
| a1, w1/2π | opamp1 loaded DC gain and GBW | 49.7 dB, 157 MHz | 47.1 dB, 119 MHz |

A single pole matched to gm's phase at 400 MHz (578 MHz at tt) overstates its droop, and the model's unity-gain frequency then falls 8 % short of the deck's. The two poles match the deck's phase of gm within 2° from 100 MHz to 800 MHz at tt.

The model was checked against the deck on ota2's loaded open loop (virtual grounds and x1 held, the loop network and the quantizer as load). On the committed network at tt the deck reads 44.2 dB and 423 MHz and the model 44.2 dB and 422 MHz. On the network of Section 6 the deck reads 38.0 dB and 423 MHz (tt) and 36.3 dB and 330 MHz (slow_hot), and the model 38.0 dB and 420 MHz, and 35.6 dB and 353 MHz. With ideal amplifiers the circuit model reproduces the coefficient model of Section 1 within 2·10⁻⁴ on the pulse response, which `tests/model.test` checks.

## 3 Discretisation

Between two DAC edges every input is constant, so each interval of a period is stepped exactly with the matrix exponential of the augmented system, and the whole period is folded into one map x(n+1) = Φ·x(n) + Γ·(inputs). The tone is carried as two oscillator states, so the input and its derivative (which Cu needs) are exact sinusoids rather than held samples. The period map is compiled into one Tcl expression per state, and a run of 8192 clocks takes about 0.3 s.

## 4 Model against transistors at the committed point

The committed point (R2 86.4 kΩ, Cff 2.06 pF, Ru2 427 kΩ, Cg 14 units, no feedforward) was run on transistors and in the circuit model with the same start: integrators at rest, the tone starting at zero half a period before the first rising clock edge, 32 settling clocks and one 512-clock record with the tone in bin 3 (375 kHz). The table below compares the two.

| Source | Run | SNDR |
|---|---|---|
| Transistors | `tone`, tt, no mismatch, 32 + 512 clocks, schematic | 60.2 dB |
| Model, same start and record | circuit model, ota2 and opamp1 as measured at tt | 66.3 dB |
| Model, later 512-clock records | same run, clocks 544 to 4128 (the record repeats exactly) | 62.0 dB |
| Model, long record | circuit model, tt, 8192 clocks, tone in bin 47 | 61.1 dB |

The model reads 6.1 dB above the transistors on the same record and 1.8 dB above them against its own settled records, where the first record after the reset is the quieter one. Both spectra are shaped alike above the band. The average power per bin of the two records, relative to the same tone, is given below in dB.

| Bins | 5 to 8 | 9 to 12 | 13 to 16 | 17 to 32 | 33 to 64 | 65 to 128 |
|---|---|---|---|---|---|---|
| Transistors | -24.0 | -23.3 | -11.1 | 1.8 | 17.5 | 23.4 |
| Model, same record | -27.6 | -19.3 | -21.2 | 2.8 | 15.9 | 23.9 |
| Model, settled record | -32.8 | -23.6 | -12.9 | 3.1 | 16.9 | 23.4 |

The transistors carry about 9 dB more noise in the lowest band bins than the model's settled record, and the rise toward the band edge is common to both. The first is not explained by the loop model, and is in line with the low-frequency floor of review V8.

## 5 Synthesis

The fit runs with ota2 and opamp1 as measured at slow_hot, the worst corner for ota2, at RC nominal. The target NTF has three zeros at z = 1 and the poles of a third-order highpass Butterworth response through the bilinear map, with its cutoff searched on a 64-sample impulse response until its peak gain is 2.0. The quantizer-referred loop filter of the target, l = 1/NTF - 1, is matched by the circuit model's pulse response at a design delay of 0.2 Ts on the first four samples only, by damped Gauss-Newton steps in c1 = 1/(tau1·tau2) and kh, with kf held. The later samples are left out because the real loop's third integrator is lossy (Section 2), so they grow about linearly where the target's grow quadratically, and matching them drives Cff past ten times C2.

The NTF left by that fit is sensitive to c1 and kh, so a simplex search from it in c1, kf and kh then minimises the worse of the in-band NTF power at nominal RC (plus 4 dB) and at RC x1.22, subject to linear stability and a peak gain of at most 3.0 at nominal RC and 4.0 at RC x0.75 and x1.35 with delays of 0.05 Ts and 0.2 Ts. kf is held at 2.0 at most, which keeps Cff below its present 2.06 pF load on opamp1.

The input feedforward, Cu = 3/13·C2 from the same pin and Ru from the other pin (kr = -0.31), was chosen by a simplex search for an STF within 3 % of one up to 2 MHz and below 1.5 outside the band. Without it every stable point had an STF of 1.4 to 2.4 between 1 MHz and 2 MHz, so a -6 dBFS tone near the band edge asked the loop for more than the DAC's full scale. The feedforward also takes the signal off x1, whose peak falls from 0.37 V to 0.07 V, and lets the loop convert a DC step of 50 % of full scale from rest.

A negative DAC3 ratio was not used, because a loop with DAC3 feeding back positively runs away once the quantizer saturates, and it would need an overload reset. The DAC3 ratio is r = 3/13 (Cg of 16 units against C2 of 13), and the two passes of the design take the rppd ends of the first pass's resistors into the parasitics at VG2, v and node g.

## 6 Design point

`make design` regenerates `doc/loop_design.txt`, from which every model figure in this section comes. The coefficients are listed below.

| Coefficient | Value |
|---|---|
| tau1 | 6.000 |
| tau2 | 1.060 |
| kf | 1.904 |
| kh, DAC2 bits swapped | -0.165 |
| r, DAC3 bits direct | 3/13 |
| p = \|Sp\|·Ts at tt, node g's parasitic included | 3.50 |
| ku, from the same pin | 3/13 |
| kr, from the other pin | -0.310 |

The components per side follow, with cap_cmim units of 5.74 µm square (50.34 fF) and rppd 0.5 µm wide.

| Component | Value | Realisation |
|---|---|---|
| Rin, Ru1, C1 | 10 kΩ, 70 kΩ, 9.375 pF | input_network, unchanged |
| R2 | 25.30 kΩ | one segment, 49.55 µm |
| Cff | 1.246 pF | one cap_cmim, 28.77 µm square |
| C2 | 0.654 pF | 13 units |
| Cg | 0.805 pF | 16 units |
| Cu | 0.151 pF | 3 units, INP to VG2P |
| Ru | 77.0 kΩ | two segments of 75.56 µm, INN to VG2P |
| Ra | 6.73 kΩ | one segment, 12.98 µm |
| DAC3 unit weight | 204.1 kΩ | 35 kΩ units in 6 segments, shared 24.16 kΩ in one |
| DAC2 unit weight | 1012.7 kΩ | 35 kΩ units in 6 segments, shared 139.7 kΩ in three |
| Node g parasitic | 11.0 fF | 8 fF wire and the rppd ends of Ra and DAC3 |

The realised NTF matches the in-band attenuation of the ideal NTF of the same peak at nominal RC, where the committed point was 7 to 10 dB above it. The table gives both (model, ota2 at tt).

| RC scale | td / Ts | Realised peak | Realised in-band | Ideal in-band, same peak |
|---|---|---|---|---|
| 1.00 | 0.07 | 2.66 | -54.0 dB | -53.8 dB |
| 1.22 | 0.10 | 2.17 | -51.5 dB | -49.2 dB |
| 0.75 | 0.20 | 5.15 | -56.2 dB | -63.0 dB |

|STF| is 1.00, 1.00, 1.01 and 1.02 at 0.5, 1, 1.5 and 2 MHz, and at most 1.12 outside the band. The SQNR at -6 dBFS is listed below (model, 8192 clocks, tone in bin 47 at 367 kHz, ota2 and opamp1 as measured at tt unless noted). The delays at tt are td = 0.07 Ts for DAC1, td3 = -0.02 Ts for DAC3 and td2 = 0.064 Ts after the falling edge for DAC2, estimated from the in-loop bit edges and the distributed RC of each DAC's units.

| RC scale | td / Ts | SQNR | Peak \|v\| | Clocks beyond 0.25 V | Target |
|---|---|---|---|---|---|
| 1.00 | 0.07 | 66.9 dB | 0.203 V | 0 | 66 dB (stretch 68 dB) |
| 1.00 | 0.10 | 66.2 dB | 0.196 V | 0 | |
| 1.22 | 0.10 | 64.8 dB | 0.193 V | 0 | 62 dB |
| 0.85 | 0.10 | 68.1 dB | 0.220 V | 0 | 60 dB |
| 1.15 | 0.10 | 65.3 dB | 0.197 V | 0 | 60 dB |
| 0.75 | 0.20 | 69.5 dB | 0.284 V | 0.21 % | |
| 1.35 | 0.05 | 63.2 dB | 0.188 V | 0 | |
| 1.00 (slow_hot amplifiers) | 0.07 | 63.1 dB | 0.196 V | 0 | |
| 1.00 (ideal amplifiers) | 0.07 | 69.1 dB | 0.536 V | 17 % | |

The 68 dB stretch row is not met. Single 8192-clock figures scatter by about 1 dB between neighbouring delays. With ideal amplifiers the same coefficients overload the quantizer, so a faster ota2 needs the deck rerun and the loop refitted before the two are combined.

`make sweep` regenerates `doc/loop_sweep.txt`. Its first part runs the design point from rest with a -6 dBFS tone switched on at its zero crossing and at its peak, at nine tone frequencies from 94 kHz to 1.97 MHz, RC scales of x0.75, x0.85, x1.0, x1.22 and x1.35 and delays of 0.05, 0.1 and 0.2 Ts (2048-clock stability screens, whose SNDR scatters by a few dB). None of the 270 runs diverged. The quantizer's range is taken as ±0.25 V differential, its seven thresholds plus half a step, beyond which it is overloaded. Peak |v| stays inside it at RC x1.0 and above, and reaches 0.292 V at RC x0.75, with at most 0.93 % of the clocks beyond 0.25 V. The second part fits and judges the neighbouring design points (target peak, Cg units and peak limit).

## 7 Transistor runs of the design point

The design point is carried in `circuits/loop_network.sp`. The table below lists the block figures on it (schematic, no mismatch).

| Figure | tt | slow_cold | slow_hot | fast | Run |
|---|---|---|---|---|---|
| sp_magnitude (enhancement_pole, at least 2.5) | 3.39 | 2.84 | 2.79 | 4.18 | `g1_pole` |
| Node g pole seen from v | 3.49 | 2.91 | 2.87 | 4.32 | `g1_pole` |
| In-loop pole, G1 with ota2 in place | 2.56 | 2.21 | 2.05 | 3.21 | `g1_pole` |
| Local loop gain error at DC | -0.13 % | 0.05 % | 0.05 % | -0.36 % | `g1_pole` |
| DAC3 RC delay | 0.14 ns | 0.15 ns | 0.15 ns | 0.12 ns | `g1_pole` |
| ota2 loaded gain, unity-gain frequency | 38.0 dB, 423 MHz | | 36.3 dB, 330 MHz | | `ota2_params` |
| ota2 phase margin, CM phase margin | 121.8°, 61.7° | | | | `ota2_loop` deck with the new ports |
| opamp1 loaded gain | 48.9 dB | 48.8 dB | 46.3 dB | 50.8 dB | `opamp1_loop` deck with the new ports |
| opamp1 phase margin, CM phase margin | 73.5°, 70.5° | 70.2°, 77.0° | 78.9°, 72.9° | 67.9°, 66.6° | `opamp1_loop` deck with the new ports |
| opamp1 GBW | 181 MHz | 198 MHz | 137 MHz | 232 MHz | `opamp1_loop` deck with the new ports |

The local loop gain error at fast lies outside ±0.2 %, as it did on the committed network (-0.34 %, `g1_pole`, fast), and it is not trimmed out because the two slow corners would then leave the window. The `ota2_loop` and `opamp1_loop` figures come from copies of their decks with the loop network's new ports tied (pins to VCM through 50 Ω or to the held VCM node, Ra's end to v), run in plain ngspice with the corner's models, because the committed decks predate those ports. R2 and Cff now load opamp1 with 25.3 kΩ and 1.25 pF per side in place of 86.4 kΩ and 2.06 pF, which costs 0.8 dB of loaded gain and raises its GBW and phase margin. The fit used opamp1's figures with the committed network as load. With the new figures at tt (48.9 dB, 181 MHz) the model gives 66.9, 63.9, 68.8 and 64.4 dB at RC x1.0, x1.22, x0.85 and x1.15 (8192 clocks, as in Section 6), and peak |v| of 0.30 V at RC x0.75 with a 0.2 Ts delay, so the next refit should take them. DAC2's distributed RC delay, 0.65 ns at tt, was read once from an AC run of the loop network with VG2 held, outside the benches.

The whole modulator was run at tt on the design point and compared with the model at the same start and record as in Section 4.

| Source | Run | SNDR |
|---|---|---|
| Transistors | `tone`, tt, no mismatch, 32 + 512 clocks, schematic | 67.7 dB, 3.02 mW |
| Model, same start and record | circuit model, ota2 and opamp1 as measured at tt | 68.5 dB |
| Model, long record | circuit model, tt, 8192 clocks, tone in bin 48 (375 kHz) | 66.6 dB |

The model now reads 0.8 dB above the transistors on the same record, against 6.1 dB at the committed point, and the band powers agree within 4 dB in every band.

| Bins | 5 to 8 | 9 to 12 | 13 to 16 | 17 to 32 | 33 to 64 | 65 to 128 |
|---|---|---|---|---|---|---|
| Transistors | -25.8 | -22.8 | -23.0 | -3.3 | 16.5 | 22.0 |
| Model, same record | -29.6 | -23.9 | -22.7 | -4.4 | 17.0 | 21.1 |

The band-edge tone (bin 15 of 512, 1.875 MHz) was run in the same way. The committed point's linear model diverges on it, and its transistors fell into a full-scale limit cycle (review V10).

| Source | Run | SNDR |
|---|---|---|
| Transistors | `tone_edge`, tt, no mismatch, 32 + 512 clocks, schematic | 66.3 dB, 3.02 mW |
| Model, same start and record | circuit model, ota2 and opamp1 as measured at tt | 74.6 dB |
| Model, long record | circuit model, tt, 8192 clocks, tone in bin 240 (1.875 MHz) | 68.2 dB |

The transistors meet the band-edge row (at least 62 dB) with the quantizer input inside its range in the model (peak |v| 0.198 V). Their in-band floor between bins 7 and 12 (0.9 to 1.5 MHz) lies 6 to 15 dB above the model's on the same record, which the linear model, whose only nonlinearity is the quantizer, cannot show.

With the integrators' reset switches in place (design notes, Section 8) and opamp1 and input_network extracted, the same runs read as follows (`signoff sim`, no mismatch, 32 + 512 clocks; the first two columns carried the logic's XSPICE gates, which never raised rst).

| Run | tt | slow_cold | slow_hot | fast |
|---|---|---|---|---|
| `tone`, with the reset switches | 64.7 dB, 3.02 mW | | 63.8 dB, 2.57 mW | |
| `tone_edge`, with the reset switches | 66.3 dB | | | |
| `tone`, before the reset switches | 67.7 dB | 62.8 dB, 2.32 mW | 62.3 dB, 2.57 mW | 69.6 dB, 3.54 mW |

The tt record moved by 3 dB and the slow_hot record by 1.5 dB in opposite directions with the switches' few femtofarads, within the scatter of single 512-clock records.
