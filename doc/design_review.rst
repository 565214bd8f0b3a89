======================
rotdsm design review
======================

1 Findings on the plan
======================

The plan was reviewed before circuit design by reviewers who had only the specification, the plan and the locked rows. They worked concrete cases through it with hand arithmetic and small behavioural models. A second review of the plan added cases S1 and S2. The table below keeps each finding with its severity, the fix or the reason for none, and the test or run that covers it. "Pending" in the last column means the covering part is not built yet, and the case stands in the pending list of the sign-off configuration.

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
     - ``ota2_loop`` at every corner; loop model runs with wc = 12 and a 1 % local-loop shortfall (loop synthesis, Section 4). The model run with ota2's bench figures is pending.
   * - R3
     - An NTF peak of 3.0 to 3.5 diverges or overloads at RC x0.80.
     - Blocking
     - Design point chosen by time-domain model runs from RC x0.72 to x1.40 and delays of 0.05 Ts to 0.20 Ts. With the measured ota2 it converts at every point; with an ideal ota2 it diverges at RC x0.72 and 0.20 Ts, which is still open.
     - ``doc/loop_sweep.txt`` (``make sweep``), ``doc/loop_design.txt`` (``make design``); ``dc_transfer`` and ``startup`` at every corner. The model's sndr_rc row and the ideal-ota2 corner are pending.
   * - R4
     - An integrator has no DC loop gain; a 40 dB reading would come from the bench servo.
     - Major
     - loop_gain_db is opamp1's loaded open-loop gain at its own pins from two operating points.
     - ``opamp1_loop``; its known answer (an ideal gain of 100 with 5 kΩ per side reads 39.83 dB with R2 as load) was run once outside CI.
   * - R5
     - DAC2 with DAC1's timing only changes the STF.
     - Minor
     - DAC2 is driven by bits retimed in a latch that is transparent while CLK is low.
     - ``quantizer_delay`` and the loop model's half-period DAC2 edge. The model's NTF peak at 0.1 Ts and 0.16 Ts is pending with the SystemVerilog model.
   * - R6
     - Q sampled at the rising edge has zero hold margin.
     - Major
     - The logic registers Q on the falling edge.
     - Pending: the logic and its flow are not built yet.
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
     - Pending: the model and the test-mode row.
   * - R11
     - The TEST switch cannot conduct at slow_cold with short devices.
     - Minor
     - Long-channel switch (NMOS 200/1 µm, PMOS 40/1 µm) between taps of split 5 kΩ + 5 kΩ input resistors.
     - ``test_short`` at every corner.
   * - R12
     - A 256-clock mean carries a residual of about 0.2 % FS.
     - Minor
     - dc_transfer prints a mean corrected by the first integrator's change for diagnosis.
     - ``dc_transfer``; model_agreement is pending with the model.
   * - R13
     - Diverging model runs had no amplifier limits.
     - Minor
     - The SNDR measurement fails on missing or non-finite samples; clipping comes with the SystemVerilog model.
     - ``tests/spectrum.test`` and ``tests/bitstream.test``; clipping pending.
   * - R14
     - The logic had no reset.
     - Minor
     - RST_N.
     - Pending: logic_reset row.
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
     - Pending: the logic is not built yet.
