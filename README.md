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

The table below lists every row of the specification with its present figure. "Schematic" figures come from ngspice on the hand-written transistor netlists with estimated wire loads. Rows that are not met yet, or whose part is not built, stand in `signoff/pending` with their reason.

| Row | Limit | Figure | Source and run |
|---|---|---|---|
| transistor_sndr | ≥ 62 dB, mean of 4 | see Section 2.1 | schematic, `tone` at tt |
| power | ≤ 7 mW | see Section 2.1 | schematic, `tone` at tt |
| opamp1_loop_gain | ≥ 40 dB | 47.1 to 51.6 dB | schematic, `opamp1_loop`, four corners |
| opamp1_phase_margin | ≥ 55° | 57.8 to 67.0° | schematic, `opamp1_loop`, four corners |
| opamp1_cm_phase_margin | ≥ 45° | 61.4 to 72.5° | schematic, `opamp1_loop`, four corners |
| input_offset | ≤ 8 mV, \|mean\| + 3σ | 3.68 mV | schematic, `offset`, 30 samples at tt (row asks for the extracted layout) |
| sndr, sndr_rc, test_mode_offset, model_agreement | | not built | the SystemVerilog model comes later |
| logic_bench, logic_reset, flow_slack, flow_violations | | not built | the logic and its flow come later |

### 2.1 Whole modulator

Figures of the whole modulator are filled in from the sign-off run.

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
