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

The point was chosen by time-domain runs of the model at -6 dBFS, stepping the RC scale from x0.72 to x1.40 and the loop delay from 0.05 Ts to 0.20 Ts, and keeping only points that stayed stable at every combination. `make sweep` regenerates the record in `doc/loop_sweep.txt` (2048-clock records, so single figures scatter by about 2 dB). Among the stable points, the nominal SQNR hardly differs, and the point below keeps x1 within ±180 mV per side.

The table below gives the chosen point. All figures come from the behavioural model (`make design`, 8192-clock records, tone in bin 47, wc = 20, no circuit noise).

| Parameter | Value |
|---|---|
| Target ||NTF||∞ | 2.2 |
| Design delay td | 0.20 Ts |
| p = \|Sp\|·Ts | 3.5 |
| r = Gb/Ga, DAC3 bits direct | 0.08 |
| tau1 | 6.00 |
| tau2 | 4.130 |
| kf | 2.670 |
| kh, DAC2 bits swapped | -0.329 |
| Realised ||NTF||∞ at td = 0.1 Ts | 2.95 |

The components per side follow from Rin = 10 kΩ, C2 = 0.5 pF and an estimated 60 fF at node g.

| Component | Value |
|---|---|
| Rin, Ru1 | 10 kΩ, 70 kΩ |
| C1 | 9.375 pF |
| R2 | 129.1 kΩ |
| C2 | 0.500 pF |
| Cff | 1.335 pF |
| Ru2 | 664.8 kΩ |
| Cg | 0.540 pF |
| Ra | 8.04 kΩ |
| Ru3 | 703.1 kΩ |

The model's SQNR at that point is listed below for the RC scales and delays of the sweep.

| RC scale | td / Ts | SQNR (dB) | peak x1 (V, diff.) | peak v (V, diff.) |
|---|---|---|---|---|
| 1.00 | 0.10 | 63.6 | 0.361 | 0.216 |
| 1.00 | 0.05 | 64.0 | 0.361 | 0.221 |
| 1.00 | 0.20 | 63.6 | 0.367 | 0.239 |
| 0.72 | 0.05 | 63.6 | 0.426 | 0.650 |
| 0.72 | 0.20 | 64.2 | 0.456 | 0.694 |
| 0.80 | 0.10 | 68.8 | 0.373 | 0.278 |
| 0.85 | 0.10 | 68.9 | 0.368 | 0.258 |
| 1.15 | 0.10 | 60.8 | 0.357 | 0.206 |
| 1.22 | 0.10 | 60.5 | 0.356 | 0.202 |
| 1.40 | 0.05 | 55.7 | 0.354 | 0.193 |
| 1.40 | 0.20 | 58.4 | 0.352 | 0.215 |

The nominal SQNR of about 64 dB is well below the 70 dB that the plan's white-noise estimate gave for ||NTF||∞ = 2.8. More aggressive targets (2.4 and 2.5) reach 65 to 67 dB nominally but diverge at RC x0.72 with a 0.20 Ts delay, so they fail the stability requirement. At RC x0.72 the quantizer input reaches about ±0.35 V per side and overloads the quantizer without losing the loop. The ota2 bandwidth and gain were also varied at this point (wc = 12 costs 1 dB, a 1 % local-loop shortfall costs about 1 dB).
