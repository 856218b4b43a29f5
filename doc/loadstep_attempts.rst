Load step attempts
==================

The rows for the load step (0.1 to 10 mA with 100 ns edges, 50 pF) ask for at most 120 mV of undershoot,
settling within 1 % in 5 us, and VOUT below 1.32 V after each edge. Every attempt below was run with the
loadstep bench at tt on the schematic. You can repeat a run with
``signoff sim signoff/ldo.toml loadstep --corner tt``. Attempts 1 to 3 were made on a copy of the circuit,
because the error amplifier that they use did not start up with the first driver (see below). Attempts 4 to
6 replace that driver with degenerated linear detectors. Attempts 7 to 9 make those detectors fast, and
attempt 9 is the circuit in spice/.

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
   * - 6: as 4 with both dead-zone currents at 1.5 times the detectors, 10x pull-up
       held off until READY, undershoot detector n-well on VIN
     - 140 mV
     - 1.354 V
     - 0.32 us
   * - 7: as 6 with L = 1 um detectors, 5 kohm sources on every current source, 1.25 times sinks,
       small 10x mirrors, PULLD clamped below conduction
     - 110 mV
     - 1.302 V
     - 0.20 us
   * - 8: as 7 with 2.5 kohm sources bypassed by 0.7 pF, 15x pull-down, 40x pull-up, 400 fF from
       gate to drain
     - 109 mV
     - 1.291 V
     - 0.21 us
   * - 9 (in spice/): as 8 with a 10x pull-down, 20x pull-up, overshoot source at 2.2 times XMref,
       300 fF from gate to drain
     - 110 mV
     - 1.306 V
     - 0.20 us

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
schematic).

Fast detectors
--------------

In attempt 6 the first dip at tt came 16 ns into the edge, before the pull-down had started, and the ring
that followed lasted through the edge (the copy of the load step deck described below). Two things made the
driver late. Its detectors and sinks were 2 um long, and its sink pulled PULLD to 35 mV, so the excess
detector current had to charge the 10x output's gate from near ground. Attempt 7 shortens the detectors and
their sources to 1 um, shrinks the mirrors, and holds PULLD with a source follower (XMcl) about 0.1 V below
the point where the output conducts. The follower's gate comes from a replica of the clamp over a diode 40
times XMdiodu. Every current source of the driver has the same rppd in its source as the detectors, so the
dead zones follow the detectors at every corner. A clamp that rested PULLD closer to conduction gave 102 mV
at tt, but it left about 0.9 uA of pull-down on the gate at rest, and VOUT before the step rose to 1.249 V
because the error amplifier had to supply that current (a copy of the load step deck outside the repository,
3 us per edge, schematic, see the note on the driver's resting current).

Attempt 7 gave 110, 113 and 118 mV, peaks of 1.302, 1.303 and 1.310 V, and settling within 0.26 us at tt,
slow_cold and fast_hot, and at tt 1.2100 V from the regulation bench, 86.5 uA of quiescent current and a
start-up within 10.5 us. It missed because the loop bench at tt gave 69.8, 60.3, 36.3 and 24.8 degrees at
the pass drain at 0, 0.1, 1 and 10 mA, each below attempt 6. Moving the pull-down's drain off the gate gave
71.3 degrees at no load, so the cost came from the resting gain of the clamped pull-down.

Attempt 8 adds a capacitor from the gate to the pass drain. At tt, 200 fF raised the four drain margins of a
comparable driver to 72.1, 63.6, 41.2 and 32.7 degrees, and 800 fF to 73.6, 71.2, 53.9 and 53.2 degrees, but
with 800 fF fast_hot gave 125 mV and 1.331 V in the copy of the load step deck, because the gate has to move
the capacitor's charge as well. The sources of the two detectors are bypassed with 0.7 pF, so the first
nanoseconds of an error reach the output undegenerated. Attempt 8 met every load step row (109, 110 and 117
mV, peaks up to 1.297 V) and gave 71.6, 66.1, 45.7 and 40.2 degrees, but the regulation bench at tt ended in
a limit cycle at 1.8196 V and ran 6.6 CPU-minutes (see the note on the driver at start-up).

Attempt 9 goes back to a 10x pull-down and a 20x pull-up, raises the overshoot source to 2.2 times XMref and
uses 300 fF. The table below gives its figures, all from the schematic.

.. list-table::
   :header-rows: 1

   * - Corner
     - Undershoot
     - Peak
     - Settling
   * - tt
     - 109.7 mV
     - 1.306 V
     - 0.20 us
   * - slow_cold
     - 112.4 mV
     - 1.296 V
     - 0.27 us
   * - fast_hot
     - 117.9 mV
     - 1.315 V
     - 0.20 us

These come from ``signoff sim signoff/ldo.toml loadstep --corner tt``, then ``slow_cold`` and ``fast_hot``,
each run within 48 CPU-seconds. At fast_hot the undershoot is 2 mV and the peak 5 mV inside their limits.
With ``signoff sim signoff/ldo.toml loop --corner tt --at iload=0,1e-4`` and then ``--at iload=1e-3,1e-2``,
the drain margins are 71.7, 64.8, 43.4 and 36.5 degrees, and the regulation loop holds 79.6 to 87.0 degrees.
The regulation bench gives 1.2098, 1.2052 and 1.2142 V at tt, slow_cold and fast_hot, the quiescent bench
86.6 uA, and the startup bench settles within 10.4 us with a peak of 1.212 V (all at tt unless named). With
``--corner slow_cold --at iload=0,1e-2`` the drain margins are 72.7 and 41.7 degrees, and with
``--corner fast_hot`` 71.4 and 37.1 degrees. The margins at 1 and 10 mA still miss 45 degrees.

The gate to drain capacitor costs supply rejection. The psrr bench gives 54.3 dB at 10 kHz and 15.4 dB at 1
MHz at tt, and 49.9 and 13.2 dB at slow_cold, against 59.0, 17.3, 52.0 and 14.5 dB with attempt 6
(``signoff sim signoff/ldo.toml psrr --corner tt``, then ``slow_cold``, schematic). Without the capacitor
attempt 9 gives 57.7 dB at 10 kHz at tt.

Driven alone from an ideal 2 uA IBP with the gate held at 2.5, 1.0 and 2.9 V (tt, slow_cold and fast_hot,
schematic, a deck outside the repository), the driver of attempt 9 reaches 10 uA 3.0, 2.7 and 3.6 ns after a
100 mV step of VOUT, against 26, 36 and 21 ns for attempt 6. It gives 2 to 3 uA after a 20 mV step and about
10 uA after 40 mV, so its onset lies near 20 mV. Its slope between 40 and 100 mV is 0.57, 0.39 and 0.63 mS,
and it rests at 8, 1 and 14 nA into the gate. The slope does not fall with the pass current, so the gain
schedule of the plan is still not built. The capacitor across the pass device damps the ring instead, and it
also offsets the resting gain, which at 3.4 MHz is 2.3 uS against 0.46 uS for attempt 6.

Attempt 10: a steeper undershoot detector
-----------------------------------------

With the core extracted, attempt 9 misses the undershoot limit only at fast_hot, by 0.4 mV (120.43 mV in the
whole run ``signoff run -j 8 --out build/signoff/full6 signoff/ldo.toml``). Three changes to ldo_pass were
tried on copies of the design, each with ``signoff sim signoff/ldo.toml loadstep --samples 0 -j 2`` (extracted
core, the other blocks as schematics):

.. list-table::
   :header-rows: 1

   * - Change
     - tt
     - slow_cold
     - fast_hot
   * - pull-down output XMpulld 11x instead of 10x
     - 111.04 mV
     - 112.07 mV
     - 120.07 mV
   * - XMpulld 12x
     - 110.65 mV
     - 111.84 mV
     - 120.90 mV
   * - XCsu 1.0 pF instead of 0.7 pF
     - 110.46 mV
     - 111.81 mV
     - 120.07 mV
   * - XRsu 1.95 kohm (7 um) instead of 2.5 kohm (9 um)
     - 109.42 mV
     - 110.83 mV
     - 118.17 mV

The output size and the fast capacitor hardly move the figure, so the pull-down's strength is not what
limits it. The detector's source resistor sets the driver's slope, and the 1.95 kohm resistor meets the limit
at every corner with 1.8 mV to spare, with the peak after the release at 1.3168 V (limit 1.32 V). On that copy
``signoff sim signoff/ldo.toml regulation quiescent loop psrr startup --samples 0 -j 5`` gave 1.2037 to
1.2120 V, 89.1 uA, 48.0 dB at 10 kHz and a start-up of 12.70 us at worst, all met, and phase margins within
0.2 degrees of attempt 9 where the loop bench converged. Its operating point at slow_cold and 1 and 10 mA,
however, failed every method, and the same happened to one point or another with each ngspice option tried on
the loop deck (see the operating point notes), so the phase-margin rows would give no value. The change was
not kept, and the undershoot row stays in the pending list with the figure of attempt 9.

Split compensation and doubled detectors
----------------------------------------

The phase margin at 1 and 10 mA needed a path into the gate that has no pole, and an 800 fF capacitor
from gate to drain (XCm, 300 fF before) gave it (see the loop notes). It cost undershoot, because the
gate now carries more capacitance. Attempts 11 to 13 win that back in the first 10 ns of the edge. On
attempt 10's circuit with 800 fF at fast_hot, the first dip came 14.3 ns into the edge with the load at
1.5 mA, PULLD left its clamp 4 ns into the edge but reached the output's conduction only at 10 ns, and the
gate had fallen 82 mV by then. The figures below come from copies of the circuit, each made with
``signoff sim signoff/ldo.toml loadstep --corner fast_hot`` on the extracted ldo_core.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Undershoot at fast_hot
     - Peak
   * - 11: XCm 800 fF, driver of attempt 9
     - 125.6 mV (116.4 at tt, 116.6 at slow_cold)
     - 1.3223 V
   * - 11a: as 11 with the undershoot sink at 1.12 times the detector instead of 1.25
     - 116.6 mV
     - 1.325 V
   * - 11b: as 11 with the clamp's replica at 20 times XMdiodu instead of 40
     - 123.6 mV
     - 1.3225 V
   * - 11c: as 11 with the undershoot detector, its source resistor, bypass and sink at twice the
       current
     - 115.6 mV
     - 1.3224 V
   * - 12: 11a and 11c together
     - 106.4 mV
     - 1.324 V
   * - 13 (in spice/): 12 with the overshoot detector, its source and bypass at twice the current too
     - 105.9 mV
     - 1.299 V

Attempt 13 meets the undershoot with the aim of 108 mV at every corner, and its overshoot side brings
the peak after the release back under 1.32 V. The smaller dead zone makes the pull-down fight a slow fall
of VOUT, which the pull-down inhibit deals with (see the note on the pull-down inhibit). The project's row
load_step_undershoot_mismatch runs the step over 10 mismatch samples at fast_hot, since the dead zone and
the inhibit carry offsets. The README gives the final figures.

Attempt 14 (in spice/) sets the undershoot sink at 1.18 times the detector instead of 1.12. At 1.12 the
offset bench over 30 samples at tt (``signoff sim signoff/ldo.toml offset --corner tt --samples 30``) gave
an untrimmed spread of -2.15 to +4.55 % and a load shift of -0.507 % at 3 sigma against the 0.25 % of
the project's row, because the detector outran its sink at rest in some samples and the pull-down put a
DC current on the gate. At 1.18 the same run gave -0.86 to +2.32 % and -0.191 %, and the load step at
fast_hot gave 111.5 mV, with 103.2 to 116.1 mV over its 10 mismatch samples. The 108 mV aim is missed at
fast_hot by about 3.5 mV, and the limit holds in every sample.

Attempt 14 left the pull-down on at rest in some mismatch samples. A DC probe of ldo_pass alone (gate
held at VIN - 0.75 V, VOUT at 1.2 V, IBP from a 2 uA sink, 30 seeds at tt and -40 C) gave the undershoot
sink only 8.8 % above the detector on average instead of the drawn 18 %, with a sigma of 4.5 %. In the
samples where the detector outran the sink, PULLD rose to 0.57 V and the pull-down carried up to 0.7 uA
at VIN 3.6 V, three times its current at 1.8 V from the output device's drain-induced barrier lowering.
In the trim bench's sample 3 this gave 2.69 % after trim at -40 C and 3.6 V against the 2.5 % limit. Every
larger margin widened the dead zone, so the next attempts were judged on both the step and the rest.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Sink over detector at -40 C (mean, sigma)
     - Undershoot at fast_hot (nominal, 10 samples)
   * - 15a: sink and its reference at L = 2 um (49.4 um and 20 um wide)
     - 12.4 %, 3.1 %
     - 130.5 mV, up to 133.7 mV, peak 1.331 V
   * - 15b: as 15a with the sink fed from its own reference line instead of NBIAS
     - 11.9 %, 4.0 %
     - 135.5 mV, up to 139.6 mV
   * - 15c: the sink's own reference line at L = 1 um
     - not run
     - 131.3 mV, up to 136.2 mV
   * - 16a: sink at 1.18 times the detector in two fingers, halving its drain on PULLD
     - 10.3 %, 4.9 %
     - 109.8 mV, up to 117.3 mV
   * - 16b: as 16a at 1.25 times
     - 14.7 %, 5.2 %
     - 115.8 mV, up to 121.2 mV
   * - 16c: as 16a at 1.32 times
     - 19.1 %, 5.4 %
     - 119.4 mV, up to 125.1 mV
   * - 17: 16a with a cascode on the pull-down output, its gate on VOUT
     - 10.3 %, 4.9 %
     - 122.2 mV, up to 127.5 mV
   * - 18 (in spice/): 16c with the sink's gate coupled to VOUT through 1 pF and fed from NBIAS
       through 51 kohm
     - 19.5 %, 5.2 %
     - 98.4 mV, up to 102.1 mV

The longer sinks of attempt 15 added drain capacitance on PULLD and, fed from a line of their own, lost
the help that NBIAS gives today, which falls with DETO through XRo on an undershoot. The cascode of
attempt 17 removed the VIN dependence of the resting current (0.23 uA at both 1.8 and 3.6 V in the worst
seed) but lost drive as VOUT fell. Attempt 18 makes the sink a second detector of opposite sign. Its gate
follows VOUT with the detector's own time constant, so the sink lets go on an undershoot and its margin
over the detector no longer sets the dead zone. The same DC probe then gave at most 1.3 nA of resting
pull-down at -40 C and 3.8 nA at fast_hot over 30 seeds.

The figures of attempts 15 to 18 come from `signoff sim signoff/ldo.toml loadstep --corner fast_hot` on
copies of the tree with the extracted core. Attempt 18 with the same command at each corner gave
93.0 mV at tt (88.9 to 96.3 mV over 10 samples), 96.5 mV at slow_cold (89.8 to 98.6 mV) and 98.4 mV at
fast_hot, with the peak at 1.295 V or less, the phase margin at 53.8 degrees or more at 0, 1 and 10 mA
and the recovery within 1.28 us.

In the CI run of commit 87c4a86 the release of the 10 mA load takes VOUT to 1.297 V at slow_cold, and the
pull-up's answer then takes it down to 1.142 V for about 20 ns before it settles within 1 % in 0.29 us. The
first edge rings at about 20 MHz for three cycles after its minimum of 1.108 V. No row bounds the fall after
the release, and it was not worked on here.
