Load step attempts
==================

The rows for the load step (0.1 to 10 mA with 100 ns edges, 50 pF) ask for at most 120 mV of undershoot,
settling within 1 % in 5 us, and VOUT below 1.32 V after each edge. Every attempt below was run with the
loadstep bench at tt on the schematic. You can repeat a run with
``signoff sim signoff/ldo.toml loadstep --corner tt``. Attempts 1 to 3 were made on a copy of the circuit
and are not in spice/, because the error amplifier that they use does not start up (see below).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Undershoot
     - Peak
     - Settling
   * - First circuit (in spice/)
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
node reaches 0.83 V. The first driver is in its limit cycle again, now set off by the start-up ramp, so the
circuit in spice/ is still the first one until the driver is replaced. With the driver's two outputs
removed, the same copy starts up and regulates at 1.2095 V (regulation bench, tt), 9 mV above the first
circuit, which points at the systematic offset of the 3:1 fold and mirror ratios. Without those outputs the
load step gives 165 mV of undershoot and a peak of 1.447 V.
