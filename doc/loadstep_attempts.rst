Load step attempts
==================

The rows for the load step (0.1 to 10 mA with 100 ns edges, 50 pF) ask for at most 120 mV of undershoot,
settling within 1 % in 5 us, and VOUT below 1.32 V after each edge. Every attempt below was run with the
loadstep bench at tt on the schematic. You can repeat a run with
``signoff sim signoff/ldo.toml loadstep --corner tt``. Attempts 1 to 3 were made on a copy of the circuit,
because the error amplifier that they use did not start up with the first driver (see below). Attempts 4 to
6 replace that driver with degenerated linear detectors, and attempt 6 is the circuit in spice/.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Undershoot
     - Peak
     - Settling
   * - First circuit
     - 230 mV before the run stops
     - 1.60 V, limit cycle
     - not settled
   * - 1: output cascode branch at 36 uA through a 3:1 mirror, Cc 6.5 pF, first driver
     - 143 mV
     - 1.330 V
     - 0.67 us
   * - 2: as 1 with Cc 3.8 pF
     - 180 mV
     - 1.326 V
     - 0.26 us
   * - 3: as 1 with 5 kohm of rppd in the source of each driver output
     - 138 mV
     - 1.336 V
     - 0.61 us
   * - 4: as 1 without the load share, linear driver with 10 kohm detectors, sink at 1.06 times the
       detector's rest current, 10x pull-down, 5x pull-up
     - 151 mV
     - 1.361 V
     - 0.93 us
   * - 5: as 4 with a 20x pull-down and the overshoot source at 1.65 uA
     - 185 mV
     - 1.397 V
     - 0.94 us
   * - 6 (in spice/): as 4 with both dead-zone currents at 1.5 times the detectors, 10x pull-up
       held off until READY, undershoot detector n-well on VIN
     - 140 mV
     - 1.354 V
     - 0.32 us

The limit cycle ends once the cascode Miller path passes its current at 20 MHz or so, which takes the
36 uA branch. Cc sets the rest of the undershoot, because over a 100 ns ramp the Cc path is proportional and
leaves VOUT low by about the gate swing times C_gate / Cc (0.66 V times 2 pF over 6.5 pF) until an integral
path catches up. The first driver supplies that integral part too late and exponentially, and
degenerating its outputs only bounds their current, so the undershoot stays above 120 mV. A linear driver
with g_drv · gm_pass of 8·10⁵ · C_gate and a delay of 3 ns or less has not been built. The peak of 1.33 V
comes from the release edge, where the gate pull-up is limited to the output branch current.

The error amplifier of attempts 1 to 3 regulates in the loop and load-step benches, which start from an
enabled operating point, but the regulation bench, which starts from EN, ends at 2.99 V (tt, schematic,
copy of the circuit with attempt 1). In that run VOUT overshoots the soft-start ramp to 1.3 V by 4 us and then
sits between 2.2 and 3.2 V, while the gate swings between 2.3 and 3.2 V and the first driver's pull-down
node reaches 0.83 V. The first driver is in its limit cycle again, now set off by the start-up ramp, so attempts 1 to 3
could not land with that driver. With the driver's two outputs
removed, the same copy starts up and regulates at 1.2095 V (regulation bench, tt), 9 mV above the first
circuit, which points at the systematic offset of the 3:1 fold and mirror ratios. Without those outputs the
load step gives 165 mV of undershoot and a peak of 1.447 V.

In attempt 4 the load share of the error amplifier was kept at first, which gave 147 mV and 1.337 V, but the
loop bench then found the 10 mA loop positive at DC (see the note on the load share), so the share was taken
out as in attempts 1 to 3. The undershoot of attempts 4 to 6 is set by ringing near 40 MHz on the rising
edge, which is the inner cascode Miller loop with 25 degrees at the pass drain at 10 mA. In attempt 4 the
first dip reached 1.089 V and the second 1.061 V. The driver does not damp that ring, because it is slower
and its gain is higher at 10 mA than the fast loop asks for. Driven alone from an ideal 2 uA IBP with the
gate held at 2.4 V (tt, 3.3 V, schematic, a deck outside the repository), the driver of attempt 6 needs
25 ns to reach 10 uA after a 100 mV step of VOUT and peaks at 22 uA, and its onset lies near 65 mV of
error at the detector gate instead of 20 mV. Its slope above the onset is about 0.4 mS and does not fall
with the pass current. Attempt 5 doubled the pull-down and made the ring and both limits worse. The
regulation bench of attempt 5 also stopped at the EN edge (see the note on the driver at the EN edge).

Attempt 4 left the undershoot sink at 1.06 times the detector's rest current. After the release edge the
high-passed detector read the falling VOUT as an undershoot, so the pull-down stayed on while VOUT was
30 mV high and held it there for about 1 us. The wider dead zone of attempt 6 ended that and cut the
settling to 0.32 us.

Attempt 6 at the other two corners gave 136 mV, 1.346 V and 0.54 us at slow_cold and 153 mV, 1.366 V and
0.39 us at fast_hot (``signoff sim signoff/ldo.toml loadstep --corner slow_cold``, then ``fast_hot``,
schematic). Reaching 120 mV needs a driver with a delay of a few nanoseconds and a gain that falls with the
pass current, together with a cascode-node pole high enough to give the drain break 45 degrees at 10 mA.
