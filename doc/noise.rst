Output noise
============

The synthesizer's VCO turns noise on VOUT into frequency noise through its supply-pushing gain, the same gain
that turns supply ripple into spurs. The noise bench (benches/noise.cir) gives the noise density of VOUT at
1 mA and 10 mA, each from its own operating point, with the regulator enabled at code 16 and the supplies,
reference and 50 pF load of the other benches. The external reference is an ideal 0.6 V source behind the
bench's 1 kΩ, so the figures hold the regulator's own noise and exclude the reference's.

The figures are estimates from ngspice's small-signal .noise analysis. ngspice has no periodic noise analysis
and its devices are silent in transient. The only clocked block is the trim comparator, whose clock is idle in
use, so the linearised operating point is the circuit as it runs after trim.

Figures
-------

Every figure below comes from ``signoff sim signoff/ldo.toml noise --corner tt,slow_cold,fast_hot -j 1 --out
build/sim_noise`` at commit 05d8847, with ldo_core extracted from its layout and every other block as its
schematic. The bench prints them and no row judges them.

.. list-table:: VOUT noise density in nV/√Hz, and the noise integrated from 10 kHz to 1 MHz
   :header-rows: 1

   * - Corner
     - Load
     - 1 kHz
     - 10 kHz
     - 100 kHz
     - 1 MHz
     - 10 kHz to 1 MHz
   * - tt
     - 1 mA
     - 864.5
     - 399.0
     - 310.8
     - 174.0
     - 255.3 µV rms
   * - tt
     - 10 mA
     - 865.1
     - 399.4
     - 311.1
     - 172.9
     - 254.8 µV rms
   * - slow_cold
     - 1 mA
     - 760.8
     - 365.7
     - 288.5
     - 138.0
     - 225.3 µV rms
   * - slow_cold
     - 10 mA
     - 761.1
     - 366.0
     - 288.4
     - 134.9
     - 223.3 µV rms
   * - fast_hot
     - 1 mA
     - 951.5
     - 424.7
     - 330.0
     - 206.1
     - 280.1 µV rms
   * - fast_hot
     - 10 mA
     - 952.9
     - 425.6
     - 330.9
     - 205.1
     - 280.0 µV rms

The printed names are ``noise_1khz_1ma_nv`` to ``noise_1mhz_10ma_nv`` and ``noise_int_1ma_uv`` and
``noise_int_10ma_uv``. The load barely moves the noise, because it comes from the error amplifier and the
reference filter, which the loop gain carries to VOUT up to its crossover.

.. figure:: datasheet_noise.png

   VOUT noise density at 1 mA (solid) and 10 mA (dashed), extracted core, from the run above, drawn with
   ``python3 -m ldo_measure.plots build/sim_noise --out doc --only noise``.

Where the noise comes from
--------------------------

A copy of the tt run deck, with a summary point added to the 10 kHz to 1 MHz sweep at 1 mA, lists each
device's share of the 255 µV. The error amplifier's current sources carry most of it, ahead of its input pair.

.. list-table:: Largest contributions at tt and 1 mA, 10 kHz to 1 MHz
   :header-rows: 1

   * - Device
     - Role
     - Noise
     - Share of the power
   * - XMsb
     - folding sink, feedback side
     - 127 µV
     - 25 %
   * - XMlb
     - PMOS mirror load, feedback side
     - 119 µV
     - 22 %
   * - XMpd
     - reference diode of the tail and the cascode bias
     - 95 µV
     - 14 %
   * - XMsa
     - folding sink, output side
     - 72 µV
     - 8 %
   * - XMpf
     - reference mirror into XMpd
     - 70 µV
     - 8 %
   * - XMla
     - PMOS mirror load, output side
     - 69 µV
     - 7 %
   * - XR in ldo_softstart
     - 500 kΩ reference filter
     - 50 µV
     - 4 %
   * - XMinp, XMinn
     - input pair
     - 37 and 38 µV
     - 2 % each

The devices' own contributions add in power to the bench's total within 0.01 %. The drain thermal noise makes
most of each transistor's share. ngspice's per-device sums in the same listing are not the sum of the
device's sources for the OSDI models (they exceed the total), so only the individual sources were added.

Phase noise
-----------

A noise density v_n(f) on VOUT gives the VCO a frequency noise K_push · v_n(f) in Hz/√Hz, where K_push is
the VCO's supply-pushing gain in Hz/V. For small modulation the phase-noise sideband at an offset f is

.. math::

   L(f) = 10 \log_{10} \frac{(K_{push} \, v_n(f))^2}{2 f^2} \quad \text{dBc/Hz}

and the rms frequency deviation in a band is K_push times the integrated noise. K_push is the one input the
system team supplies, so you scale the example below by it (20 log10 of the ratio, in dB).

.. list-table:: Example only, with K_push = 1 MHz/V, at 1 mA
   :header-rows: 1

   * - Corner
     - L(1 kHz)
     - L(10 kHz)
     - L(100 kHz)
     - L(1 MHz)
     - Deviation, 10 kHz to 1 MHz
   * - tt
     - −64.3 dBc/Hz
     - −91.0 dBc/Hz
     - −113.2 dBc/Hz
     - −138.2 dBc/Hz
     - 255 Hz rms
   * - slow_cold
     - −65.4 dBc/Hz
     - −91.7 dBc/Hz
     - −113.8 dBc/Hz
     - −140.2 dBc/Hz
     - 225 Hz rms
   * - fast_hot
     - −63.4 dBc/Hz
     - −90.4 dBc/Hz
     - −112.6 dBc/Hz
     - −136.7 dBc/Hz
     - 280 Hz rms

At 10 mA every sideband lies within 0.1 dB of these. The synthesizer's loop suppresses the VCO's phase
noise inside its own bandwidth, which these figures do not include.

Solver and resistor noise
-------------------------

ngspice refuses .noise under KLU ("Noise simulation is not (yet) supported with 'option KLU'"), and the other
enabled benches (loop, psrr, offset, codes, cascode) select KLU in their decks. The [spice] options of
signoff/ldo.toml (``method=gear reltol=1e-4``) name no solver, the deck benches' run folders hold no
.spiceinit, the .spiceinit that the trim and model scripts write sets no solver either, and a deck that
selects nothing (the comparator bench) runs on Sparse. The noise deck sets ``.option sparse`` with the
same 1e14 Ω shunt and operating-point guess as those benches, and its log shows "Using SPARSE 1.3" at each of
its six analyses at every corner. Its operating points converge by gmin stepping at all
three corners, with no transient fallback, which the post rejects. The slow_cold run took 57 CPU-seconds,
and 82 s without the shunt, with the same figures.

The rppd resistors are the kit's r3_cmc model, compiled through OSDI. tests/test_noise.py runs one rppd
(0.5 × 10 µm) in .noise at −40, 27 and 85 °C and compares its open-circuit density with √(4kTR) for the
resistance that the same run measures. They agree within 0.01 % (8.166, 9.300 and 10.207 nV/√Hz for 5.18,
5.22 and 5.27 kΩ), and the test fails above 1 %.

The post (ldo_measure/noise.py) reads the densities at the four spot frequencies on log scales, and
integrates the power density as a power law between neighbouring points. The deck also sweeps 10 kHz to
1 MHz alone, so ngspice gives its own integral of the band, and the post stops when the two differ by more
than 2 %. In the runs above they agree within 0.02 %.
