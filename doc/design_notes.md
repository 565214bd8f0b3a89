# rotdsm design notes

## 1 Input devices at slow_cold

The input devices were characterised before sizing at slow_cold (ss, 1.08 V, -20 C), with the gate at VCM = 0.6 V and the drain near 0.45 V. The table gives the current density at gm/Id = 15 and the Vgs there for the NMOS of opamp1, and the tail voltage that is left.

| L | Density at gm/Id 15 | Vgs | Tail left |
|---|---|---|---|
| 0.3 µm | 6.3 µA/µm | 0.483 V | 0.117 V |
| 0.5 µm | 4.7 µA/µm | 0.450 V | 0.150 V |
| 1 µm | 2.6 µA/µm | 0.420 V | 0.180 V |
| 2 µm | 1.3 µA/µm | 0.395 V | 0.205 V |

opamp1 uses W = 100 µm, L = 1 µm per side at 176 µA (slow_cold), where Vgs = 0.398 V, gm/Id = 17.3 and the tail node sits at 0.202 V. An L of 0.3 µm would leave less than the 0.12 V that the tail needs. A short PMOS is weak at slow_cold (Vsg = 0.655 V for 4 µA/µm at L = 0.3 µm, against 0.545 V at tt). VCM therefore stays at 0.6 V.

## 2 Loop design

The loop design is described in the loop synthesis document. Two failures met on the way are kept here.

1. An exact fit of the Butterworth target needs a negative DAC3 ratio (r ≈ -0.3) with DAC2 adding to the loop. Such loops are only conditionally stable. In the model, a tone that starts in overload drives the quantizer to one end, and the G1 integrator then runs away with nothing to stop it. The fix was to keep r small and positive and accept an approximate fit, judged by the realised NTF and by time-domain runs from rest.
2. A target with the enhancement pole written into the DT NTF, (1 - z^-1)/(1 - P·z^-1) times a second-order NTF, is not what the circuit makes. The continuous-time coupling of v through Ra forms a unity local loop, not a sampled-data factor, and fitting to that target gave loops that diverged at once. The target was changed to a plain third-order response with three zeros at DC.

## 3 First integrator

1. The tail and sink mirrors were off by 20 to 40 %, because the finger widths differed from the bias diode and L = 0.5 µm gave an output resistance of only 3 to 6 kΩ. Every bias mirror now uses L = 1 µm with 4 µm fingers at 10 µA each.
2. The loaded gain was only 44 dB with an L = 0.5 µm input pair (ro = 3.9 kΩ at gm/Id 20). The pair is now W = 100 µm, L = 1 µm.
3. The CMFB trim devices were sized 2.5 times the diode instead of 5 times, and the output common mode sat at 0.70 V. The diode is now one 5 µm finger.
4. A common-mode probe at the op-amp pins read no loop at all, because the CMFB loop closes inside opamp1. The CM return ratio is now taken from an injection at vcm, combined with the sense network's transfer from a second run.
5. The input noise was 22 nV/√Hz at 100 kHz, 88 % of it 1/f noise from L = 0.3 µm PMOS loads. The loads are now W = 120 µm, L = 1 µm. Their gate capacitance made the first stage's local common-mode loop ring (19 dB peak), and 0.3 pF across each common-mode resistor damps it, at a cost of 7° of differential phase margin.
6. The DAC switch sizes first planned (NMOS 2 µm, PMOS 4 µm) measured 2.0 kΩ and 1.2 kΩ at slow_cold, 2.8 % of Ru1 against the 0.5 % budget. They are now NMOS 12 µm and PMOS 16 µm (about 300 Ω at slow_cold).
7. C1 was first drawn at 4.7 pF for a provisional tau1 of 3 clock periods. The design point needs tau1 = 6, and C1 is now 9.375 pF per side, as two equal devices.

The op-amp's white noise meets its budget (4.9 nV/√Hz at 2 MHz, tt), but 1/f noise raises the average over 1 kHz to 2 MHz to 7.5 nV/√Hz, against a budget of 6 nV/√Hz. These figures are estimates from `.noise` of the op-amp alone with a 1.2 pF and 260 kΩ load, run outside the benches. Meeting the budget needs a larger input pair and larger loads, which cost input capacitance and the stability of the local common-mode loop.
