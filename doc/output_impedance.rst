Output impedance peak
=====================

The loop bench also drives 1 A of AC current into VOUT with both loop probes at zero and prints the largest
ratio of the closed-loop output impedance to that of the bare 50 pF (``zout_peak_ratio``) and its frequency
(``zout_peak_mhz``). A ratio above 1 is the inner cascode Miller loop's resonance, and it rises as the margin
at the pass drain falls. You can repeat the figures below, all from the first circuit's schematic at tt, with
``signoff sim signoff/ldo.toml loop --corner tt --at iload=0,1e-4,1e-3,1e-2``.

.. list-table::
   :header-rows: 1

   * - Load
     - Peak ratio
     - At
     - Margin at the pass drain
   * - 0 mA
     - 1.14
     - 6.3 MHz
     - 64.9 degrees
   * - 0.1 mA
     - 1.50
     - 11.2 MHz
     - 45.9 degrees
   * - 1 mA
     - 1.96
     - 22.4 MHz
     - 32.0 degrees
   * - 10 mA
     - 2.12
     - 56.2 MHz
     - 28.4 degrees
