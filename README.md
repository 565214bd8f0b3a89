# rotdsm

rotdsm is a continuous-time delta-sigma modulator IP for the baseband of a broadband receiver on IHP SG13G2. It converts a 2 MHz band at a 64 MHz clock into a 3-bit thermometer code, for at least 62 dB SNDR. A second-order feedforward loop is made third-order by first-order NTF enhancement: the quantization error reaches the last integrator through a passive high-pass G1(s) = s/(s - Sp), whose resistors are shared by a resistive DAC3. The feedforward paths are capacitor ratios summed at the last integrator's virtual ground, and a DAC2 driven by bits retimed on the falling clock edge compensates the excess loop delay. An offset test mode shorts the input inside the first integrator for a production tester.

## 1 Block diagram

The diagram shows one side of the fully differential loop.

```
INP/INN --Rin/2--+--Rin/2--+                 +--R2--+------------------+
     TEST short  |         |  +--C1--+       |      |   +--C2--+       |
  (taps, long L) +         +--| opamp1 |--x1-+-Cff--+---| ota2 |-------+--- v ---> quantizer --> Q[6:0]
                 DAC1 (7 x 70 kohm)--+                  +---| VG2  |   |       7 StrongARM + SR latch,
                                                        |   +------+   |       ladder VREFN..VREFP
      DAC2 (retimed at CLK fall, 7 units) --------------+              |            |
      DAC3 (7 units) --+-- g --Cg--> VG2 (same side)                   |            |
                       +---Ra--------------------------------------------+            |
      y (thermometer) <--------------------------------------------------------------+
```

## 2 Results

The table below lists every row of the specification with its present figure, from one `signoff run signoff/rotdsm.toml` of the committed design (verdict SIGNOFF OPEN). Every figure comes from ngspice on the hand-written transistor netlists with estimated wire loads, that is from the schematic; nothing is drawn or extracted yet. Rows that are not met, or whose part is not built, stand in `signoff/pending` with their reason.

| Row | Limit | Figure | Run |
|---|---|---|---|
| transistor_sndr | ≥ 62 dB, mean of 4 | 59.0 dB, not met | `tone`, tt, 4 mismatch samples |
| power | ≤ 7 mW | 2.93 to 3.06 mW | `tone`, tt, 4 mismatch samples |
| opamp1_loop_gain | ≥ 40 dB | 47.1 dB (slow_hot) to 51.6 dB | `opamp1_loop`, four corners |
| opamp1_phase_margin | ≥ 55° | 56.5° (fast) to 65.2° | `opamp1_loop`, four corners |
| opamp1_cm_phase_margin | ≥ 45° | 61.3° (fast) to 72.3° | `opamp1_loop`, four corners |
| ota2_phase_margin | ≥ 55° | 126.7° to 141.7°, see the design notes | `ota2_loop`, four corners |
| ota2_cm_phase_margin | ≥ 45° | 59.8° (fast) to 61.2° | `ota2_loop`, four corners |
| quantizer_dac_delay | ≤ 2.5 ns | 1.96 ns (slow_cold), 1.94 ns (slow_hot) | `quantizer_delay` |
| enhancement_pole | ≥ 2.5 | 2.67 (slow_hot) to 3.98 | `g1_pole`, four corners |
| dc_transfer | within ±1 % FS | 0.40 to 0.74 % FS | `dc_transfer`, four corners |
| startup | ≤ 1 µs | 0.47 to 0.88 µs (slow_cold) | `startup`, four corners |
| input_offset | ≤ 8 mV, \|mean\| + 3σ | 3.68 mV on the schematic; the row asks for the extracted layout | `offset`, tt, 30 samples |
| test_short_residual (project row) | ≤ 0.5 mV | 0.10 to 0.37 mV | `test_short`, four corners |
| sndr, sndr_rc, test_mode_offset, model_agreement | | not built | the SystemVerilog model comes later |
| logic_bench, logic_reset, flow_slack, flow_violations | | not built | the logic and its flow come later |

### 2.1 Whole modulator

The four tone samples at tt read 59.1, 61.1, 58.5 and 57.4 dB, 59.0 dB on average, against 62 dB. The behavioural model predicts about 62.6 dB for the same loop with ota2 as measured, and the design notes list what has been tried and what is still to be checked. One 544-clock tone run costs about 31 minutes of CPU (`rusage`, four runs side by side).

## 3 Ports

The macro has the ports below.

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 V to 1.32 V, -20 C to 85 C |
| INP, INN | analog in | common mode 0.6 V, full scale 1 Vpp differential |
| VREFP, VREFN | analog in | 0.85 V and 0.35 V, DAC and ladder references |
| VCM | analog in | 0.6 V, common-mode reference of both CMFB loops |
| IBIAS | analog in | 10 µA into a diode-connected NMOS |
| CLK | digital in | 64 MHz, 50 % duty cycle |
| TEST | digital in | high shorts the input inside the first integrator |
| Q[6:0] | digital out | thermometer code, valid 2.5 ns after the rising CLK edge until the next one |

## 4 Use

The project needs these tools on the path: `signoff` (the sign-off command), ngspice 45 with the OSDI models of the IHP SG13G2 kit under `$PDK_ROOT`, tclsh 8.6 with tcllib, and GNU make. Only a sign-off run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`.

| Command | Does |
|---|---|
| `make` | runs the whole modulator at tt and prints its SNDR and power |
| `make test` | runs the project's own tests, then `signoff run` on each configuration in `signoff/` |
| `make design` | regenerates `doc/loop_design.txt`, the loop design point from the behavioural model |
| `make sweep` | regenerates `doc/loop_sweep.txt` (about ten minutes) |

`make test` is the test command, and `.ci/run` calls it on a clean clone.

## 5 Files

| Path | Content |
|---|---|
| `circuits/` | one SPICE subcircuit per block; `integrator1`, `integrator2`, `quantizer` and `rotdsm` are wiring only |
| `benches/` | ngspice testbenches and their Tcl post scripts |
| `scripts/` | loop model, synthesis and the measurement code shared by the benches |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | tests of the project's own measurement and model code, test cases, planted faults |
| `doc/` | loop synthesis, design notes and the design review table |
