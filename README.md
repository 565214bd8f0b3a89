# rotdsm

rotdsm is a continuous-time delta-sigma modulator IP for the baseband of a broadband receiver on IHP SG13G2. It converts a 2 MHz band at a 64 MHz clock into a 3-bit thermometer code, for at least 62 dB SNDR. A second-order feedforward loop is made third-order by first-order NTF enhancement: the quantization error reaches the last integrator through a passive high-pass G1(s) = s/(s - Sp), whose resistors are shared by a resistive DAC3. The feedforward paths are capacitor ratios summed at the last integrator's virtual ground, the input also reaches that node through a capacitor from the same pin and a resistor from the other, which flattens the signal transfer to the band edge, and a DAC2 driven by bits retimed on the falling clock edge compensates the excess loop delay. Reset switches across the three integrating capacitors restart the loop from rest when the logic sees eight full-scale codes in a row or RST_N is low. An offset test mode shorts the input inside the first integrator for a production tester.

## 1 Block diagram

The diagram shows one side of the fully differential loop.

```
INP/INN --Rin/2--+--Rin/2--+                 +--R2--+--------------------+
     TEST short  |         |  +--C1--+       |      |   +--C2--+         |
  (taps, long L) +         +--| opamp1 |--x1-+-Cff--+---| ota2 |---------+--- v ---> quantizer --> Q[6:0]
                 DAC1 (7 x 70 kohm)--+                  +---| VG2  |     |       7 StrongARM + SR latch,
                                                        |   +------+     |       ladder VREFN..VREFP
      INP --Cu-- / INN --Ru-- (feedforward) ------------+                |            |
      DAC2 (retimed at CLK fall, 7 units) --------------+                |            |
      DAC3 (7 units) --+-- g --Cg--> VG2 (same side)                     |            |
                       +---Ra------------------------------------------------+            |
      y (thermometer) <--------------------------------------------------------------------+
      rst (from the logic) shorts C1, C2 and Cg
```

## 2 Results

The table below lists every row of the specification with its present figure and the run that made it; the datasheet (`doc/datasheet.md`) gives the same figures with the model's runs at each corner. "Sign-off" marks figures from one `.ci/run` (`signoff run` on both configurations) on a clean clone of this design, made before the last change to this table and the datasheet (no mismatch unless samples are named), and that run ended SIGNOFF PASS for both, and `signoff sim` marks single runs of one bench. Every transistor figure comes from ngspice on the hand-written netlists with estimated wire loads (schematic), except that opamp1 and input_network, which are drawn, run from their extracted layout wherever they appear. Records of 512 clocks scatter by about ±3 dB. Every row is met. The model's SNDR at slow_hot holds with 1.4 dB to spare on its worst sample. The comparators' threshold deviations stay over the review's budget, which `signoff/pending` lists with the CI time.

| Row | Limit | Figure | Run | Source |
|---|---|---|---|---|
| transistor_sndr | ≥ 62 dB, mean of 4 | 65.3 dB (63.9, 67.8, 63.8, 65.8) | `tone`, tt, 4 mismatch samples, sign-off | schematic |
| power | ≤ 7 mW | 3.32 to 3.39 mW | `tone`, tt, 4 mismatch samples, sign-off | schematic |
| tone_edge_sndr (project row) | ≥ 62 dB at tt | 71.4 dB | `tone_edge`, tt, sign-off | schematic |
| overload_recovery (project row) | ≤ 64 clocks | 5 clocks (tt), 9 clocks (slow_hot) | `overload`, sign-off | schematic |
| startup | ≤ 1 µs | 0.391 µs (tt, slow_hot, fast) to 0.953 µs (slow_cold, after one overload reset), RST_N released 300 ns after the ramp | `startup`, four corners, sign-off | schematic |
| opamp1_loop_gain | ≥ 40 dB | 46.3 dB (slow_hot) to 50.8 dB (fast) | `opamp1_loop`, four corners, sign-off | extracted |
| opamp1_phase_margin | ≥ 55° | 61.7° (fast) to 71.8° (slow_hot) | `opamp1_loop`, four corners, sign-off | extracted |
| opamp1_cm_phase_margin | ≥ 45° | 53.5° (fast) to 66.0° (slow_cold) | `opamp1_loop`, four corners, sign-off | extracted |
| ota2_phase_margin | ≥ 55° | 107.5° (slow_cold) to 116.2° (slow_hot) | `ota2_loop`, four corners, sign-off | schematic |
| ota2_cm_phase_margin | ≥ 45° | 76.9° (tt) to 79.7° (slow_hot) | `ota2_loop`, four corners, sign-off | schematic |
| quantizer_dac_delay | ≤ 2.5 ns | 2.40 ns (slow_cold), 2.36 ns (slow_hot) | `quantizer_delay`, sign-off | schematic |
| enhancement_pole | ≥ 2.5 | 2.78 (slow_hot) to 4.17 (fast) | `g1_pole`, four corners, sign-off | schematic |
| input_offset | ≤ 8 mV, \|mean\| + 3σ | 3.74 mV; 3.34 mV in integrator1's own sign-off | `offset`, tt, 30 samples, sign-off | extracted |
| dc_transfer | within ±1 % FS | 0.07 % FS at every corner | `dc_transfer`, four corners, sign-off | schematic |
| test_short_residual (project row) | ≤ 0.5 mV | 0.10 mV (fast) to 0.37 mV (slow_hot) | `test_short`, four corners, sign-off | schematic |
| dac1_unit_error (project row) | ≤ 0.1 % | below 10⁻⁹ % (units equal in the extracted capacitance-only netlist) | `dac_units`, four corners, sign-off | extracted |
| sndr (model) | ≥ 62 dB | 63.4 dB (slow_hot) to 68.2 dB (fast), each corner's transistor parameters at nominal RC, without the corner's own RC shift | `model`, four corners, 5 mismatch samples a corner, sign-off | model |
| sndr_rc (model) | ≥ 56 dB | 62.2 dB (slow_hot) to 66.3 dB (fast), every RC product moved by 15 % either way from nominal, not from the corner's own RC | `model`, four corners, 5 mismatch samples a corner, sign-off | model |
| test_mode_offset (model) | ≤ 1 mV | at most 0.129 mV | `model`, four corners, 5 mismatch samples a corner, sign-off | model |
| model_agreement | within ±0.5 % FS | -0.22 % FS (tt) to -0.45 % FS (fast) | `dc_transfer`, four corners, sign-off | model against schematic |
| logic_bench, logic_reset | 0 failures, 0 unknown outputs | 0, 0 | `logic`, sign-off | RTL around the model |
| flow_slack, flow_violations | ≥ 0 ns, 0 | 0.109 ns (hold at fast), 0 | `flow`, sign-off | routed layout of the logic |

`signoff run signoff/integrator1.toml` passes DRC, LVS and the extracted offset (SIGNOFF PASS) in the same run.

## 3 Ports

The macro has the ports below.

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 V to 1.32 V, -20 C to 85 C |
| INP, INN | analog in | common mode 0.6 V, full scale 1 Vpp differential |
| VREFP, VREFN | analog in | 0.85 V and 0.35 V, DAC and ladder references; every figure assumes each reference driven from 10 Ω, as in every testbench. DAC2, DAC3 and the switching edges of every DAC load the references, so a higher source impedance adds distortion |
| VCM | analog in | 0.6 V, common-mode reference of both CMFB loops |
| IBIAS | analog in | 10 µA into a diode-connected NMOS |
| CLK | digital in | 64 MHz, 50 % duty cycle |
| TEST | digital in | high shorts the input inside the first integrator |
| RST | digital in | must come from the logic's rst; high shorts C1, C2 and Cg (RST_N low, or eight full-scale codes in a row, which can also occur in the first clocks after RST_N is released, with inputs inside the specified range) |
| Q[6:0] | digital out | thermometer code, valid 2.5 ns after the rising CLK edge until the next one |

## 4 Use

The project needs these tools on the path: `signoff` (the sign-off command), ngspice 45 with the OSDI models of the IHP SG13G2 kit under `$PDK_ROOT`, Magic, Netgen and KLayout, Verilator 5, Icarus Verilog, Yosys with its slang front end, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, tclsh 8.6 with tcllib, and GNU make. `make plots` also needs ImageMagick (`magick`). Only a sign-off run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`.

| Command | Does |
|---|---|
| `make` | runs the whole modulator at tt and prints its SNDR and power |
| `make test` | runs the project's own tests, then `signoff run` on each configuration in `signoff/` |
| `make design` | regenerates `doc/loop_design.txt`, the loop design point from the Tcl loop model |
| `make rc_sweep` | regenerates `doc/model_sweep.txt`, the SystemVerilog model's SNDR against RC scale, ota2's gm and input level (a few minutes) |
| `make logic` | runs the logic testbench around the model and the Icarus reset test |
| `make flow` | takes rotdsm_logic through the OpenROAD flow at the slow and fast corners (about 5 minutes) |
| `make plots` | regenerates the datasheet's curves in `doc/` from the model sweep and the long tone record of `make floor` |
| `make sweep` | regenerates `doc/loop_sweep.txt` (about twenty minutes) |
| `make layout` | draws opamp1, input_network and integrator1 in Magic and writes their GDS to `build/layout/` |
| `make png` | regenerates `doc/integrator1_layout.png` |
| `make floor` | runs the 2048-clock tone record at tt without mismatch and on two mismatch samples (about 110 minutes of CPU a run before the 1 ns step limit, not rerun since) |
| `make crossings` | runs the block benches at the crossing corners of `benches/crossings.toml`, and the tone at two of them |

`make test` is the test command, and `.ci/run` calls it on a clean clone. On 8 cores the whole of `.ci/run` took 38 to 44 minutes in its last three runs, most of it the whole-modulator transistor records.

Integration: hold RST_N low until at least 300 ns after VDD is within its range. While RST_N is low the logic holds the integrators in reset, and it resets them for two clocks after eight full-scale codes in a row, which an input beyond full scale can cause, and which can also occur in the first clocks after RST_N is released with inputs inside the specified range. RST must come from the logic's rst, and the reset is no overload flag.

## 5 Files

| Path | Content |
|---|---|
| `circuits/` | one SPICE subcircuit per block; `integrator1`, `integrator2`, `quantizer` and `rotdsm` are wiring only |
| `layout/` | Magic Tcl scripts that draw the first integrator, and the KLayout scripts for resistor marks and the picture |
| `benches/` | ngspice testbenches, their Tcl post scripts and the command testbenches (`model`, `dc_transfer`, `logic`); `logic_reset.inc` holds the logic's integrator reset as XSPICE gates for the transistor testbenches, and the logic testbench compares the RTL with the same gates every clock |
| `model/` | the real-number SystemVerilog model of the loop, its vector runner and the nominal parameter set |
| `rtl/` | `rotdsm_logic`, the code register, overload reset, offset test and serial port |
| `flow/` | the OpenROAD flow script of the logic, its configuration and SDC |
| `scripts/` | Tcl loop model, synthesis, the SystemVerilog model's procedures, the model's parameter runs, the datasheet's plots and the measurement code shared by the benches |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | tcltest files of the project's own measurement and model code, the logic testbenches, test cases and planted faults |
| `doc/` | the datasheet and its curves, loop synthesis, design notes and the design review table |
