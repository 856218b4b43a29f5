Loop attempts
=============

The loop bench measures two return ratios by Tian's method from 0.1 Hz to 1 GHz: the regulation loop,
broken at the error amplifier's feedback input with every inner loop closed, and the whole return ratio,
broken at the pass drain, which also holds the inner cascode Miller loop. The bench prints both margins
(``pm_regulation_deg``, ``pm_drain_deg``) with their crossovers, and ``pm_deg`` is the smaller. Every run
below is on the schematic at tt, made with
``signoff sim signoff/ldo.toml loop --corner tt --at iload=0,1e-4,1e-3,1e-2``. Attempts 1 to 3 were made on a
copy of the circuit and are not in spice/.

.. list-table:: Margin at the pass drain, in degrees (crossover in MHz)
   :header-rows: 1

   * - Circuit
     - 0 mA
     - 0.1 mA
     - 1 mA
     - 10 mA
   * - First circuit (in spice/)
     - 64.9 (2.8)
     - 45.9 (8.4)
     - 32.0 (19.4)
     - 28.4 (50.9)
   * - 1: output cascode branch at 36 uA through a 3:1 mirror, Cc 6.5 pF
     - 71.3 (3.4)
     - 60.7 (13.0)
     - 36.3 (32.8)
     - 24.7 (63.6)
   * - 2: as 1 with Cc 3.8 pF
     -
     -
     - 51.0 (28.9)
     - 33.9 (60.3)
   * - 3: as 1 with the output cascode at 160 um and 0.5 um
     -
     -
     -
     - 29.5 (70.5)

The regulation loop holds 78 to 86 degrees at 0.6 to 0.8 MHz in every run, so the drain margin is the one
that counts. Cc with the 36 uA cascode at 8 pF gave 22.4 degrees at 10 mA, and Cc 6.5 pF with only the first
cascode branch current gave 20.4 degrees.

At 10 mA the pass device has about 39 mS, so the inner loop (VOUT through Cc into the cascode source and on
to the gate) would cross near gm_pass · Cc / (C_gate · C_L), several hundred megahertz, and is held down
only by the cascode-node pole gm_c / (Cc + C_x). Above that pole the Cc path turns from proportional into
integral, and the loop is left with little damping. A larger Cc helps the load step and hurts this margin,
while a smaller one does the reverse. Holding 45 degrees at 10 mA needs the cascode-node pole well above
the present 15 to 20 MHz, for example a regulated cascode, which does not fit the headroom at slow_cold
without more work.
