Loop attempts
=============

The loop bench measures two return ratios by Tian's method from 0.1 Hz to 1 GHz: the regulation loop,
broken at the error amplifier's feedback input with every inner loop closed, and the whole return ratio,
broken at the pass drain, which also holds the inner cascode Miller loop. The bench prints both margins
(``pm_regulation_deg``, ``pm_drain_deg``) with their crossovers, and ``pm_deg`` is the smaller. Every run
below is on the schematic at tt, made with
``signoff sim signoff/ldo.toml loop --corner tt --at iload=0,1e-4,1e-3,1e-2``. Attempts 1 to 3 were made on a
copy of the circuit. Attempts 4 to 6 carry the linear driver of the load step attempts, and attempt 6 is the
circuit in spice/. Attempts 5 and 6 differ only in the driver and their margins agree to within
0.4 degrees, so the resting driver adds little to them.

.. list-table:: Margin at the pass drain, in degrees (crossover in MHz)
   :header-rows: 1

   * - Circuit
     - 0 mA
     - 0.1 mA
     - 1 mA
     - 10 mA
   * - First circuit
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
   * - 4: as 1 with the load share kept and the linear driver
     -
     -
     - 39.2 (34.9)
     - not measured, positive at DC
   * - 5: as 4 without the load share
     -
     -
     - 36.9 (32.5)
     - 25.3 (63.3)
   * - 6: load step attempt 6
     - 71.2 (3.4)
     - 60.9 (12.9)
     - 36.6 (32.5)
     - 25.0 (63.2)
   * - 7 (in spice/): load step attempt 9, with 300 fF from gate to drain
     - 71.7
     - 64.8
     - 43.4
     - 36.5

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

In attempt 4 the post of the loop bench rejected the 10 mA run because the return ratio sat at −180 degrees
at 0.1 Hz. The 1:2000 copy of the pass current into the reference diode scales the 3:1 fold and mirror of
the faster error amplifier, and with those ratios the copy path closes positive feedback at DC. Attempts 5
and 6 leave the share out, as attempts 1 to 3 did. With it out the regulation loop holds 78 to 86 degrees at
0.6 MHz, and the regulation bench gives 1.2095 V at tt.

Attempt 6 at slow_cold gave 71.1 degrees (3.6 MHz) at no load and 28.7 degrees (54.4 MHz) at 10 mA
(``signoff sim signoff/ldo.toml loop --corner slow_cold --at iload=0,1e-2``, schematic), and at fast_hot
71.5 degrees (3.2 MHz) and 27.0 degrees (67.1 MHz) with ``--corner fast_hot``. The margins that
miss 45 degrees at 1 and 10 mA are those of attempt 1, since the driver is not in this loop. They still need
the faster cascode-node pole described above.

A further step was worked out by analysis only and was not built. The inner loop's return ratio is about
(Cc / C_gate) · gm_pass / (s · C_L) up to the cascode-node pole gm_c / (2π · (Cc + C_x)), which with
1.1 mS and 6.5 pF lies near 27 MHz, and falls as a double integrator above it. At 10 mA the first factor
alone would cross near 350 MHz, so 45 degrees needs that pole near 245 MHz, which is a cascode gm near
10 mS, about ten times the present branch current. A regulated cascode would multiply gm_c by the gain of
its auxiliary amplifier, but an NMOS common-source auxiliary stage puts the cascode source at its own Vgs,
about 0.6 V at slow_cold, and the gate could then not fall below about 0.7 V, while the pass device needs
0.57 V at slow_cold, 1.8 V and 10 mA. Widening the pass device to raise that gate voltage adds gate
capacitance, which lowers Cc / C_gate and with it the undershoot margin. The thin-oxide devices that would
fit the headroom cannot stand VIN. A PMOS source follower in front of the auxiliary stage would lift its
input off the cascode source and remove the headroom limit, but the boost only helps where the auxiliary
loop still has gain, near 100 MHz, and with the gate capacitance of the 320 um cascode that takes tens of
microamperes in the auxiliary stage, beyond the amplifier's 55 uA budget. It has not been built or
simulated. The row was then still missed at 1 and 10 mA with the figures of attempt 6, and the sinks' 0.15 V of headroom that the cascode gate bias now gives (XMnb2 at L = 20 um)
left the margins of attempt 6 unchanged (72.2, 61.6, 37.0 and 25.2 degrees at 0, 0.1, 1 and 10 mA at tt,
``signoff sim signoff/ldo.toml loop --corner tt --at iload=0,1e-4,1e-3,1e-2``, schematic). Attempt 7, the
300 fF capacitor across the pass device that came with load step attempt 9, lowers the inner loop's
crossover at high load. The figures of row 7 are on the schematic at tt, and the whole run with the
extracted core is in the README.

Attempt 8 (in spice/) raises the gate-drain capacitor XCm to 800 fF. It is a direct path from VOUT into
the gate with no pole, in parallel with the Cc path that runs through the cascode-node pole, so it damps
the inner loop where the Cc path has turned integral. With the driver of the earlier attempts it gave
55.3 and 54.5 degrees at 1 and 10 mA at tt, 53.9 and 60.6 at slow_cold and 57.8 and 53.9 at fast_hot, on
the extracted core (``signoff sim signoff/ldo.toml loop --corner CORNER``, on a copy of the circuit). The
load step then needed the doubled detectors of load step attempt 13, and the README's run gives the
margins of the circuit as it stands. No load-adaptive path was built: the margin holds at every load
without one, so the load_adaptive_bias item is closed for that reason rather than by a run that breaks
such a path.
