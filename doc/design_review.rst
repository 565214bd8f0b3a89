======================
rotdsm design review
======================

1 Findings on the plan
======================

The plan was reviewed before circuit design by reviewers who had only the specification, the plan and the locked rows. They worked concrete cases through it with hand arithmetic and small behavioural models. A second review of the plan added cases S1 and S2. The table below keeps each finding with its severity, the fix or the reason for none, and the test or run that covers it. Where a covering part is not built or a figure is not met, the case stands in the pending list of the sign-off configuration.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - Case
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - R1
     - G1 added with a plus sign gives an enhancement factor of 1 + G, two NTF zeros at DC and a diverging loop.
     - Blocking
     - The local loop v, Ra, g, Cg, VG2 is positive with a DC gain of exactly one, K·Ga/(Ga + Gb) = 1 (Cg = 14/13 C2, Ru3 = 91 Ra).
     - ``g1_pole`` prints the local loop gain and phase at 1 MHz; ``tests/loop.test`` checks that the unity loop integrates.
   * - R2
     - ota2 at 35 dB and 100 MHz moves the third zero to 1.5 MHz and destabilises the loop.
     - Major
     - ota2 folded cascode near 550 MHz GBW and 44 dB loaded gain; the loop coefficients include ota2's closed-loop lag.
     - ``ota2_loop`` at every corner; loop model runs with wc = 12 and a 1 % local-loop shortfall (loop synthesis, Section 4). The SystemVerilog model runs with ota2's figures from fresh block runs at each corner (``model``), and ``make rc_sweep`` sweeps gm by ±30 % (``doc/model_sweep.txt``).
   * - R3
     - An NTF peak of 3.0 to 3.5 diverges or overloads at RC x0.80.
     - Blocking
     - Design point chosen by time-domain model runs from RC x0.72 to x1.40 and delays of 0.05 Ts to 0.20 Ts. With the measured ota2 it converts at every point; with an ideal ota2 it diverges at RC x0.72 and 0.20 Ts, which is still open.
     - ``doc/loop_sweep.txt`` (``make sweep``), ``doc/loop_design.txt`` (``make design``); ``dc_transfer`` and ``startup`` at every corner. The model's sndr_rc row (``model``, four corners, 5 samples) and ``make rc_sweep`` from RC x0.65 to x1.45.
   * - R4
     - An integrator has no DC loop gain; a 40 dB reading would come from the bench servo.
     - Major
     - loop_gain_db is opamp1's loaded open-loop gain at its own pins from two operating points.
     - ``opamp1_loop``; its known answer (an ideal gain of 100 with 5 kΩ per side reads 39.83 dB with R2 as load) was run once outside CI.
   * - R5
     - DAC2 with DAC1's timing only changes the STF.
     - Minor
     - DAC2 is driven by bits retimed in a latch that is transparent while CLK is low.
     - ``quantizer_delay`` and the loop model's half-period DAC2 edge. ``make design`` prints the realised NTF peak at td 0.07, 0.10 and 0.20 Ts (``doc/loop_design.txt``); 0.16 Ts is not printed.
   * - R6
     - Q sampled at the rising edge has zero hold margin.
     - Major
     - The logic registers Q on the falling edge.
     - ``flow`` (flow_slack and flow_violations rows, Q's input window in the SDC) and ``logic``, whose testbench drives Q 0.2 ns after CLK.
   * - R7
     - A 512-clock record scatters by 2.6 dB, and a symmetric Hann window caps it near 64 dB.
     - Major
     - transistor_sndr is the mean of 4 mismatch samples with a periodic Hann window.
     - ``tests/spectrum.test`` (periodic window reads an 80 dB tone ratio, known answers, bad records fail).
   * - R8
     - Node g's parasitic capacitance was left out of Sp.
     - Major
     - Sp includes the node's 15 fF; every loop resistor is rppd.
     - ``g1_pole`` at every corner (enhancement_pole row).
   * - R9
     - A 70 kΩ rppd unit of 900 µm² crosses 50 % of its current 1.1 ns late.
     - Major
     - DAC1 units are seven 10 kΩ segments (327 µm²); DAC2 and DAC3 units feed a summing node through one shared resistor.
     - ``quantizer_delay`` at slow_cold and slow_hot (quantizer_dac_delay row, 1.96 and 1.94 ns). The comparison of one segment against eight was not run.
   * - R10
     - The offset word was compared with Vos instead of the input-referred 2·Vos.
     - Major
     - The model takes the input-referred offset from the offset bench.
     - test_mode_offset row (``model``, four corners, 5 samples). The circuit's TEST short at the Rin taps gives opamp1's offset a gain of 3 in test mode against 2 in operation. The model shorts the taps as the circuit does, and the logic divides the gain of 3/2 out of the word; the model bench prints the circuit's test-mode gain from ``model_test`` beside the model's (1.4951 to 1.5030 against 1.4988, design notes, Section 15).
   * - R11
     - The TEST switch cannot conduct at slow_cold with short devices.
     - Minor
     - Long-channel switch (NMOS 200/1 µm, PMOS 40/1 µm) between taps of split 5 kΩ + 5 kΩ input resistors.
     - ``test_short`` at every corner.
   * - R12
     - A 256-clock mean carries a residual of about 0.2 % FS.
     - Minor
     - dc_transfer prints a mean corrected by the first integrator's change for diagnosis.
     - ``dc_transfer`` with model_error_pct (model_agreement row).
   * - R13
     - Diverging model runs had no amplifier limits.
     - Minor
     - The SNDR measurement fails on missing or non-finite samples; clipping comes with the SystemVerilog model.
     - ``tests/spectrum.test`` and ``tests/bitstream.test``; the model clips x1 and v at their measured swings (``tests/model_sv.test``).
   * - R14
     - The logic had no reset.
     - Minor
     - RST_N.
     - logic_reset row (Icarus reset test in ``logic``).
   * - R15
     - The headroom claim used a 10 µm threshold.
     - Minor
     - Input devices characterised at slow_cold first; VCM stays at 0.6 V.
     - Design notes, Section 1; ``opamp1_loop`` and ``ota2_loop`` at slow_cold.
   * - S1
     - The TEST short was never simulated on transistors; 20 mV left on the pins with a 500 Ω switch leaves about 4 mV.
     - Major
     - 5 kΩ pin-side resistors and a switch of at most 105 Ω; the residual is held by a project row.
     - ``test_short`` at every corner (test_short_residual row, at most 0.5 mV referred to the input).
   * - S2
     - The serial port cannot tell a window load from a result read, and has no valid flag.
     - Major
     - The frame is to carry a read/write bit, the window is updated only by a complete write, the result is latched when CS_N falls, and a valid bit is cleared when a test starts.
     - ``logic``: frames for a window write, a result read, a read during a test and writes of 32, 34 and 1 bits (logic_bench row).

2 Findings on the first transistor cut
======================================

The first whole-modulator cut was reviewed after it converted at tt. Two reviewers read every netlist and testbench, ran short block testbenches at tt and the slow corners, and rebuilt the loop in an independent state-space model from the committed component values. The table below keeps each finding in the same form.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - Case
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - V1
     - ota2 has almost no loop gain in band (-1.1 dB at 2 MHz at tt), and the loop model carried only a DC shortfall, so it missed 1 to 1.5 dB of SQNR.
     - Major
     - ota2_loop now also prints the loaded unity-gain frequency, the loaded DC gain, the loop gain at 2 MHz and wc, and the loop model carries ota2 as a transconductor with its measured gm, output conductance, capacitances and the two poles of its gm. A second ota2 cut at 717 MHz and 1.39 mA was built and the loop refitted to it (about 1 dB more in the model); on transistors that pair read 62.8 dB at tt against 67.7 dB for the first cut in its own loop, so the first cut stays. Its wc is 8.7 at tt and 6.9 at slow_hot, below the 8 that the revision asks at slow_hot.
     - ``ota2_loop`` at every corner (design notes, Section 4); the tone runs of both pairs (design notes, Section 2, note 8); ``tests/model.test`` (the ideal-ota2 limit reproduces the coefficient model).
   * - V2
     - The synthesis pays for an NTF peak of 3 to 4 and gets the in-band attenuation of a peak-2.1 NTF.
     - Major
     - Refitted with the circuit model at slow_hot's ota2, weighting the first four pulse-response samples, then a search over RC scale and delay; a signal feedforward into VG2 (Cu from the same pin, Ru from the other). At nominal RC and 0.07 Ts the realised NTF (peak 2.66) reaches -54.0 dB in band against -53.8 dB for the ideal NTF of the same peak.
     - ``make design`` (``doc/loop_design.txt``) and ``make sweep`` (``doc/loop_sweep.txt``), loop synthesis document, Sections 5 and 6.
   * - V3
     - Overload recovery was never tested, and the linear loop model runs away from a 0.25 V step.
     - Major
     - The ``overload`` bench with the project row ``overload_recovery`` (at most 64 clocks at tt and slow_hot). The amplifiers' own clipping recovered the design point in 101 clocks at tt and 36 at slow_hot, and the start from a supply ramp at fast fell into a full-scale limit cycle. The integrators now have NMOS reset switches across C1, C2 and Cg, driven by rst, which the logic raises for two clocks after eight full-scale codes in a row and holds while RST_N is low. The transistor benches carry that part of the logic as XSPICE gates until the logic is built. Recovery is now 5 clocks at tt and 9 at slow_hot.
     - ``overload`` at tt and slow_hot and ``startup`` at every corner (schematic, integrator1 extracted; design notes, Section 8).
   * - V4
     - opamp1's phase margin at fast (56.5°) leaves no room for extraction against the 55° row.
     - Medium
     - Miller capacitors raised from 1.6 pF to 1.9 pF with the 650 Ω zero resistor kept; 63.3° at fast on the schematic.
     - ``opamp1_loop`` at every corner, schematic and extracted (design notes, Sections 3 and 7).
   * - V5
     - ``g1_pole`` held v and VG2 with ideal sources, and the loop was fitted at a faster ota2 than measured.
     - Medium
     - ``g1_pole`` keeps the held-node fit and adds a second copy of the network with ota2 and the quantizer in place, which gives the in-loop pole. The refit takes ota2 and opamp1 as measured at slow_hot.
     - ``g1_pole`` at every corner; loop synthesis document, Sections 5 and 7.
   * - V6
     - ``quantizer_delay`` drove v from an ideal 50 Ω source, whose tail after a -0.5 V step made comparator 3 decide wrong.
     - Medium
     - v is driven through ota2's closed-loop output resistance (1.5 kΩ per side) and loaded by the loop network; the source levels are trimmed until v meets each target at its edge; a +1 mV decision follows a -0.5 V one.
     - ``quantizer_delay`` at slow_cold and slow_hot (1.96 and 1.94 ns, schematic; 1.85 and 1.82 ns after the large step).
   * - V7
     - The SNDR script left out band bins 0 and 1, and with them the slow leaks after the start.
     - Medium
     - The window-weighted mean is removed before the FFT and bin 1 counts as noise; a tone's side bin may not be bin 1.
     - ``tests/spectrum.test`` (a bin-1 tone reads as noise, a large offset does not leak into bin 1).
   * - V8
     - The in-band floor between 0.6 and 1.5 MHz sits 10 to 17 dB above the loop model's, and 512-clock records cannot tell why.
     - Major
     - ``tone_long`` runs 2048-clock records (``make floor``) and prints the mean floor per bin from 0.6 to 1.5 MHz with the harmonics left out, hd2, hd3 and the reference ripple. On the refitted point the floor reads -84 to -85 dBc without mismatch in four runs, each with one change (a node shunt, reference decoupling, stiff references), against about -72 dBc in the first cut's mismatch samples; the band's noise is set by the rise toward the band edge, not by a floor.
     - ``make floor`` (design notes, Section 9); on the committed circuit -84.6 dBc without mismatch and -83.3 and -84.0 dBc on two mismatch samples.
   * - V9
     - The model stacked the corner's RC shift onto the measured G1 pole.
     - Medium
     - The circuit model takes the component values, and its RC scale moves every resistor and passive capacitor once; no measured pole is scaled in it. The model bench brings the G1 pole measured at a corner to nominal RC with the RC factor measured at that corner (the pole scales inversely with RC, so it is multiplied by the factor).
     - ``model``: the G1 pole measured at each corner is brought to nominal RC with the RC factor measured at that corner (design notes, Section 13).
   * - V10
     - A -6 dBFS tone at 1.875 MHz drives the loop into a full-scale limit cycle (32.6 dB at tt, ``tone_edge``, schematic).
     - Blocking
     - A signal feedforward from the input into VG2 (Cu from the same pin, Ru from the other) flattens the STF to the band edge, and the design point is judged by a model sweep of tone frequency from 94 kHz to 1.97 MHz from rest, over RC x0.75 to x1.35 and td 0.05 to 0.20 Ts (270 screens, none diverged; peak |v| reaches 0.29 V at RC x0.75 only). The project row ``tone_edge_sndr`` (at least 62 dB at tt) judges the transistors.
     - ``make sweep`` (``doc/loop_sweep.txt``); ``tone_edge`` at tt, 66.3 dB (schematic, integrator1 extracted, no mismatch).

3 Findings on the comparator
============================

The comparator departs from the plan: its clocked switches sit above two untailed NMOS input pairs, and small MOS capacitors to ckb cancel the drain kick. It was reviewed on its own after the model bench had measured its thresholds, by a reviewer who had no part in its design and who worked from the netlists, the kit's mismatch figures and the runs recorded in the design notes, without new simulation. The table below keeps each finding in the same form. C3 and C4 are closed in the decks, C1 is closed for the sndr row with a thin margin, and C2's budget is not met and stands in the pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - Case
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - C1
     - slow_hot, five mismatch samples: the model reads 59.3, 60.5 and 62.0 dB on three of them, under the 62 dB sndr row, from threshold deviations of 11 mV rms. The input pairs (3/0.6 µm, four devices at unit weight) account for about 5.9 mV, so about 9 mV comes from the latch NMOS (2/0.3 µm), the latch PMOS (2/0.13 µm) and the two clocked switches (10/0.13 µm, a pair that the plan's single tail switch did not have). With ideal input pairs sample 2 would still read about 60.4 dB.
     - Blocking
     - Fixed for the row. A sensitivity deck of 28 comparators at slow_hot showed the pairs giving no gain ahead of the latch, because the pair drains pull drainn and drainp down at once. A 20 fF cap_cmim on each of drainn and drainp lets the pairs integrate first, which took the deck's deviation from 13.4 to 8.7 mV rms (design notes, Section 14).
     - ``model`` at slow_hot, five samples: 62.10 to 62.54 dB on this comparator with ota2's first cut (sndr row met, 0.10 dB to spare), and 63.44 to 64.45 dB with ota2's third cut (design notes, Section 4.2), both in sign-off runs; ``quantizer_delay`` 2.40 ns (slow_cold) and 2.36 ns (slow_hot); ``ota2_loop`` at slow_hot 127.7°.
   * - C2
     - The plan's comparator budget of 10 mV sigma gives about 60.1 dB at slow_hot on sample 2, and the plan's SNDR budget has no line for threshold errors.
     - Major
     - Open, out of reach at the present input capacitance after three recorded attempts. The committed comparator reads 8.7 mV rms in the sensitivity deck and 10.1 mV rms over the 35 thresholds of the slow_hot model run, and its input pairs alone read 6.4 to 7.5 mV. The one variant near 6 mV within the delay row (4.5/0.9 µm pairs, 40 fF, wider latch) doubles the input capacitance (design notes, Section 14.4).
     - Pending (comparator_offset). The run with the deviations scaled by 0.5, 0.7 and 0.9 was not made.
   * - C3
     - The thresholds move by 0.45 to 0.55 mV per mV of v's common mode against the ladder's midpoint at ±214 mV (design notes, Section 5), and ota2's output common mode lies 4 to 14 mV from 0.6 V, so the outer thresholds sit up to about 7 mV from those that ``model_quantizer`` measures with v's common mode at 0.6 V.
     - Minor
     - Fixed. ``model_quantizer`` and ``model_delay`` drive v at ota2's output common mode, read from an operating point of an ota2 copy at the run's corner and sample, and print it as v_common_mv.
     - ``model`` at slow_hot, five samples: v_common_mv 599.2 to 612.6 mV. Thresholds with and without it were not compared side by side.
   * - C4
     - ``quantizer_delay`` and ``model_delay`` drive v through 1.5 kΩ, worked out from the first cut's gm; the kept ota2 gives 1/(gm·β) = 1.71 kΩ at slow_cold and 2.13 kΩ at slow_hot, which slows the recovery from each decision's kick from about 1.35 ns to 1.9 ns at slow_hot.
     - Minor
     - Fixed. ``quantizer_delay`` and ``model_delay`` drive v through 2.2 kΩ per side, and ``quantizer_delay`` trims in six passes.
     - ``quantizer_delay`` at slow_cold and slow_hot (2.40 and 2.36 ns; the comparator before Section 14 read 2.29 ns at slow_cold with the same deck).

The reviewer recomputed and found consistent the ladder's thresholds and their 1.2 mV mismatch, the tap decoupling's settling at slow_cold, the delay budget against the recorded 2.29 ns, the metastability rate (a decision later than 2.5 ns at slow_cold needs v within about 11 µV of a threshold), the retiming latch's DAC2 delay of 0.070 to 0.091 Ts, the comparator's power and its headroom at the outer thresholds.
