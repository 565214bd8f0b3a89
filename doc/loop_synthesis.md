# rotdsm loop synthesis

## 1 Loop equations

The loop is described in differential volts with time normalised to the clock period Ts = 15.625 ns. The first integrator takes the input u and DAC1's level ya, the second takes x1 through R2 and Cff and DAC2's retimed level yb, and node g of G1 takes the quantizer input v through Ra and DAC3's level ya through the DAC3 units.

```
x1' = (u - ya) / tau1                         tau1 = Rin·C1·fs
x2' = x1 / tau2 - kh·yb                       tau2 = R2·C2·fs,  kh = 7 / (Ru2·C2·fs)
g'  = p·(a·v - b·ya - g)                      p = (Ga + Gb) / ((Cg + Cpar)·fs)
v   = x2 + kf·x1 + K·g                        kf = Cff/C2,  K = Cg/C2
a = Ga/(Ga + Gb),  b = ±Gb/(Ga + Gb),  r = ±Gb/Ga,  Ga = 1/Ra,  Gb = 7/Ru3
```

The sign of b and r is that of DAC3's bits. ya and yb are NRZ levels of ±(2n - 7)/7 × 0.5 V for n ones out of seven, and the quantizer thresholds lie at (2k - 6) × 35.7 mV on v. ya changes td after the sampling edge, and yb changes half a period plus td2 = 0.05 Ts after it, because DAC2 is driven by bits retimed on the falling clock edge.

With K·a = 1 the path v → Ra → g → Cg → VG2 → v is positive feedback with a low-frequency gain of exactly one. Substituting v into g' then gives g' = p·(a·(x2 + kf·x1) - b·ya), so g is a third integrator and the NTF gains a third zero at DC. A loop-gain shortfall ε, from ota2's finite gain or from parasitic capacitance at VG2, moves that zero to about ε·p. The model carries it as `gain_error`, which scales K.

ota2's closed-loop bandwidth is modelled as a first-order lag on v with the normalised corner wc = β·2π·f_u/fs, where β = C2/(C2 + Cg + Cff + Cp) is its feedback factor.

## 2 Discretisation

Between two DAC edges every input is constant, so each of the three intervals of a period (0 to td, td to 0.5 + td2, 0.5 + td2 to 1) is stepped exactly with the matrix exponential of the augmented system [[A, B], [0, 0]]. The input tone is held over each period, which filters the signal but adds no noise. `scripts/loop.tcl` holds the model, and a run of 8192 clocks takes about three seconds in tclsh.

## 3 Synthesis

The target NTF has three zeros at z = 1 and the poles of a third-order highpass Butterworth response through the bilinear map. Its cutoff is searched until the peak gain ||NTF||∞ equals the chosen value. The quantizer-referred loop filter of the target is l = 1/NTF - 1, expanded as a series.

For a fixed r the model's pulse response is linear in c1 = 1/(tau1·tau2), c2 = kf/tau1 and kh, even with the lag of ota2 included. These three come from least squares on the first 24 samples of the pulse response, which is computed by the exact discretisation at the design delay. tau1 is then chosen for the swing of x1, and tau2 = 1/(c1·tau1) and kf = c2·tau1 follow. With r free, an exact fit exists for every target, but it needs r < 0, and such loops run away once the quantizer saturates at start-up. The design therefore keeps r small and positive, so the fit is close but not exact, and the realised NTF is evaluated directly from the model's pulse response.

## 4 Choice of the design point

The point was chosen by time-domain runs of the model at -6 dBFS, stepping the RC scale from x0.72 to x1.40 and the loop delay from 0.05 Ts to 0.20 Ts, and keeping only points that stayed stable at every combination. `make sweep` regenerates the record in `doc/loop_sweep.txt` (2048-clock records with an ideal ota2 lag of wc = 20, so single figures scatter by about 2 dB). Among the stable points, the nominal SQNR hardly differs, and the point below keeps x1 within ±180 mV per side.

The point was first fitted with an ideal ota2 and DAC2 at a quarter-period retiming delay. The first transistor runs showed ota2's closed-loop corner near 100 MHz (wc ≈ 10), a local-loop shortfall of about 2 % and a DAC2 delay of 1.4 ns, which together cost about 3 dB in the model. The coefficients were therefore fitted again with wc = 10 and td2 = 0.09 Ts, keeping p and r. In the model, with wc = 9 and a 2 % shortfall, that refit gives 62.8 dB at nominal RC against 60.9 dB for the first fit, and it stays stable at every RC scale and delay of the sweep. Including the 2 % shortfall in the fit itself gave loops that diverged.

The table below gives the chosen point. `make design` prints it with the SQNR over the sweep conditions.

| Parameter | Value |
|---|---|
| Target ||NTF||∞ | 2.2 |
| Design delay td | 0.20 Ts |
| DAC2 delay td2 in the fit | 0.09 Ts |
| ota2 corner wc in the fit | 10 |
| p = \|Sp\|·Ts | 3.5 |
| r = Gb/Ga, DAC3 bits direct | 1/13 |
| tau1 | 6.00 |
| tau2 | 3.593 |
| kf | 3.169 |
| kh, DAC2 bits swapped | -0.394 |

The components per side follow from Rin = 10 kΩ, C2 = 13 units of 50 fF (0.65 pF), Cg = 14 units (K = 14/13) and 15 fF estimated at node g.

| Component | Value |
|---|---|
| Rin, Ru1 | 10 kΩ, 70 kΩ |
| C1 | 9.375 pF |
| R2 | 86.4 kΩ |
| C2 | 0.650 pF |
| Cff | 2.060 pF |
| Ru2 (unit weight) | 427.3 kΩ |
| Cg | 0.700 pF |
| Ra | 6.72 kΩ |
| Ru3 (unit weight) | 611.9 kΩ |

The model's SQNR at that point is listed below over the sweep conditions, with ota2 as fitted (wc = 10, exact local loop) and as measured at tt (wc = 9, 2 % local-loop shortfall). The figures come from `make design` (`doc/loop_design.txt`), behavioural model, 8192-clock records.

| RC scale | td / Ts | SQNR, ota2 as fitted (dB) | SQNR, ota2 as measured (dB) | peak v, as measured (V, diff.) |
|---|---|---|---|---|
| 1.00 | 0.10 | 62.9 | 62.6 | 0.224 |
| 1.00 | 0.05 | 62.9 | 62.9 | 0.216 |
| 1.00 | 0.20 | 63.5 | 62.3 | 0.241 |
| 0.72 | 0.05 | 64.8 | 68.4 | 0.421 |
| 0.72 | 0.20 | diverged | 64.4 | 0.574 |
| 0.80 | 0.10 | 68.4 | 67.1 | 0.285 |
| 0.85 | 0.10 | 67.3 | 66.8 | 0.277 |
| 1.15 | 0.10 | 60.7 | 61.7 | 0.198 |
| 1.22 | 0.10 | 58.8 | 59.4 | 0.200 |
| 1.40 | 0.05 | 57.8 | 56.9 | 0.192 |
| 1.40 | 0.20 | 57.7 | 56.7 | 0.193 |

With ota2 as fitted, the point diverges at RC x0.72 with a 0.20 Ts delay, so the stability requirement of the plan is met only with the measured local-loop shortfall, which slows the third integrator. That corner is unmet on the ideal model and stands in the pending list.

The nominal SQNR of about 63 dB is well below the 70 dB that the plan's white-noise estimate gave for ||NTF||∞ = 2.8. More aggressive targets (2.3 to 2.5) reach 64 to 67 dB nominally but diverge at RC x0.72 with a 0.20 Ts delay (exploration runs of the model with 8192-clock records, not kept in the sweep record), so they fail the stability requirement. At RC x0.72 the quantizer input reaches about ±0.35 V per side and overloads the quantizer without losing the loop.
