Supply rejection at light load
==============================

The specification asks for 40 dB of PSRR at 10 kHz at 10 mA. At no load the loop gain at low frequency
is smallest, so the project's row psrr_10khz_light_load holds the same 40 dB at 0 and 1 mA at every
corner. The PSRR bench takes the load as its parameter ``iload`` (10 mA unless a row sets it), and solves
its operating point with a guess of the enabled state, the KLU solver and 1e14 ohm from every node to
ground. Its post rejects a run whose operating point came from the transient fallback.

Measured figures
----------------

The figures come from ``signoff sim signoff/ldo.toml psrr --corner CORNER --at iload=0,1e-3,10e-3 -j 1``,
with the extracted ldo_core and every other block as its schematic. Each point solved directly.

.. list-table::
   :header-rows: 1

   * - Corner
     - Load
     - 100 Hz
     - 10 kHz
     - 100 kHz
     - 1 MHz
   * - tt
     - 0 mA
     - 44.6 dB
     - 43.99 dB
     - 31.6 dB
     - 12.3 dB
   * - tt
     - 1 mA
     - 51.5 dB
     - 49.05 dB
     - 31.6 dB
     - 13.4 dB
   * - tt
     - 10 mA
     - 61.7 dB
     - 52.15 dB
     - 31.5 dB
     - 13.4 dB
   * - slow_cold
     - 0 mA
     - 52.8 dB
     - 49.29 dB
     - 29.9 dB
     - 11.6 dB
   * - slow_cold
     - 1 mA
     - 52.6 dB
     - 49.18 dB
     - 29.9 dB
     - 12.6 dB
   * - slow_cold
     - 10 mA
     - 52.0 dB
     - 48.19 dB
     - 28.9 dB
     - 12.0 dB
   * - fast_hot
     - 0 mA
     - 35.5 dB
     - **35.42 dB**
     - 31.5 dB
     - 12.7 dB
   * - fast_hot
     - 1 mA
     - 43.2 dB
     - 42.83 dB
     - 32.6 dB
     - 13.9 dB
   * - fast_hot
     - 10 mA
     - 76.6 dB
     - 53.11 dB
     - 32.6 dB
     - 13.9 dB

The row is **missed** at fast_hot with no load, by 4.6 dB. Every other point holds.

What the miss needs
-------------------

At fast_hot and no load the PSRR is flat from 100 Hz to 10 kHz (35.5 to 35.4 dB), so 10 kHz lies below
the loop's dominant pole there, and the figure is set by the loop's DC gain at no load and by the DC
path from VIN into the gate, not by the compensation. A gate-drain capacitor of 800 fF in place of 300 fF
adds about 7 % to the integrating capacitance Cc + Cm, which lowers the dominant pole by the same share
and changes the 10 kHz figure at that point by about 0.1 dB. The error amplifier must therefore raise
the regulation loop's DC gain at no load and fast_hot by at least 4.6 dB, and by about 6 dB (a factor
of 2) to keep a margin, for example through a higher output resistance at the gate (longer or
gain-boosted cascodes at 85 °C) or less supply gain into its PMOS loads. This reading rests on the shape
of the measured curve only. The loop's DC gain at fast_hot and no load was not measured here.

Operating point
---------------

The earlier deck took its operating point without a guess. After the comparator gained its preamplifier
that point at slow_cold and 10 mA failed gmin stepping, source stepping and the transient fallback
(``signoff sim signoff/ldo.toml psrr --corner slow_cold``). With the guess alone it still failed, with KLU
alone the 1 mA point failed and the tt point at no load fell back to a transient, and with KLU and the
1e14 ohm shunt all nine points solved directly. Runs of each option set were made on copies of the run
decks. The 10 mA figures equal those of the earlier deck at tt and fast_hot, and at slow_cold the
earlier comparator gave 48.19 dB with the earlier deck.

Attempts on the error amplifier
-------------------------------

With the present driver (800 fF from gate to drain and the doubled detectors) the row gives 40.2 dB at tt,
43.6 dB at slow_cold and 34.5 dB at fast_hot with no load
(``signoff sim signoff/ldo.toml psrr --corner CORNER --at iload=0,1e-3``). The regulation loop's DC gain at
fast_hot and no load is 55 dB, against 69 dB at tt. Three changes were tried at fast_hot with no load, each
on a copy of the circuit with the schematic and the extracted netlist edited alike.

1. The error amplifier's tail at twice its current (XMpd at half its width): 39.5 dB. The 3:1 fold no
   longer balanced, so the amplifier carried a systematic offset, the release peak of the load step rose
   to 1.38 V and the loop bench's operating point at slow_cold and 10 mA failed.
2. The PMOS cascode bias diode XMpb2 at 3, 4 and 6 um instead of 2 um, to give the mirror loads more
   drop at the top of the output swing: 34.6, 34.6 and 34.5 dB.
3. The tail and its mirror at 4 um instead of 2 um, for a higher tail output resistance: 34.6 dB.

Disconnecting the driver's two outputs left the figure within 0.2 dB, so the driver is not the path.
The path from VIN into the gate at no load and 85 C has not been found, and the row stays in the pending
list.
