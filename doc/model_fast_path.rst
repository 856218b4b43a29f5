Model's load step with one fast-path law
========================================

The first three revisions of the model missed model_undershoot at every corner. Their undershoot was 149 to
157 mV against the transistors' 111 to 120 mV, 35.8 to 44.5 mV apart against the 15 mV that the specification
allows (model bench of the circuit before the pass gate-drain capacitor was raised to 800 fF).

Cause
-----

Those models had no gate node. Their fast path was one law x(I) of slope 1/g_m, fitted to the drain loop's
return ratio above the cascode-node pole, and the driver's current was added to the pass control as a slew of
the gate. The fitted g_m came out at the pass device's own g_m (2.6, 12.2 and 27.3 mS at 0.1, 1 and 10 mA), as
if the gate moved one to one with VOUT, while the core's held-gate block run gave 1.91 times. Setting the law to
1.91 · g_m,pass gave 121.9 mV at tt, and a 2 ns driver lag instead of 8.25 ns gave 106.0 mV, so neither the gain
nor the lag alone was at fault. The driver had been characterised with 10 ns ramps of VOUT and the gate held,
which is not the trajectory of a step, and the Cc term as fitted made that model's fast loop oscillate, so the
figure's card left it out.

After the driver and the detectors were redesigned, the same fit of the drain loop failed its own residual check
at 10 mA (0.257 against 0.25), and the bench gave no figure.

Fix
---

The model now holds the pass gate as its own capacitive node and sums into it the driver's current, the Cc path
behind the cascode node, the gate-drain capacitance's current and the amplifier's low-frequency current, with
the pass current from the swept law. The driver is fitted to runs with the gate free and VOUT forced along the
step's open-loop parabola. The drain loop is printed as a check and no longer fitted. The model notes give the
equations, the block runs and the present figures, which meet model_undershoot within 2.7 mV at every corner.

The supply path had the same kind of fault. A single feed-through kft was fitted to the PSRR at 10 kHz by
magnitude, so the model agreed there by construction and gave 26.1, 16.9 and 22.3 dB at 1 MHz against the
transistors' 13.4, 12.0 and 13.9 dB. The supply path is now a complex admittance fitted to a block run with VOUT
held and VIN rippled, and the model's PSRR is compared at 10 kHz, 100 kHz and 1 MHz.

Two fits on the way did not hold the 1 dB of model_psrr. A series output resistance from the DC load regulation
(0.206 Ω at tt) put the loop's lowest pole near 9.5 kHz and the model's PSRR at 10 kHz 2.2 dB low. It was
replaced by the amplifier's output conductance measured at the full-load gate (57.6 nS at tt). The Cc path
fitted with the gate held (6.53 pF) left the model's PSRR at 1 MHz 2.0 dB high at tt and 1.8 dB at fast_hot,
because with the gate free the cascode node follows VOUT by about a fifth. The card now takes the Cc path fitted
with the gate free at full load.
