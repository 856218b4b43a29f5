Start-up order and the dip during the rise
==========================================

The start-up bench prints the largest fall of VOUT below its own running peak, from EN until VOUT
first reaches 98 % of its final value (``dip_mv``), READY's delay after EN (``ready_us``), and the
extremes of the overshoot detector's gate DETO and of the pull-up's diode node PULLU once READY is
high. The project row ``startup_dip`` holds ``dip_mv`` to 10 mV at 0 and 10 mA at every corner.

Causes
------

Each cause was read from the saved waveforms of the start-up deck at tt with VIN 3.6 V.

**The reference line overshoots at READY.** The start-up kick charged IBIAS_N (28 pF of EA sink gates)
through the inflated copy XM5 and ran until the multiplier pulled SU down. READY then rose 0.17 us after
EN with IBIAS_N at 1.21 V against 0.70 V settled, so the EA's output sinks, with their cascode gate NCB
overshooting too, pulled the pass gate from VIN to 2.75 V within 50 ns. This is faster than XMready can
hold the gate even with its release delayed, so VOUT jumped to 0.53 V while 2·VREF_SS was 0.05 V. The
overshoot detector then held the gate up and VOUT fell back until the ramp caught it (a fall of 172 mV
at tt and 3.3 V, 211 mV at 10 mA).

**The driver's detectors chatter through the ramp.** Once VOUT follows the ramp it rises in steps of
0.34 us: a fast rise lifts DETO, the pull-up takes the gate back up, VOUT falls, the undershoot detector
reads the fall as an undershoot and the pull-down takes the gate down again. The error amplifier is
saturated throughout (VFB 0.12 V below VREF_SS at 6.3 us), and each step falls 30 to 48 mV. The same
steps are seen before any change of this note, so they are the larger part of every figure below.

**The amplifier regulates near 0.2 V at a zero reference.** With VREF_SS held at ground for 2.5 us
longer (a probe with RC-delayed soft-start switches), the amplifier still took VOUT to 0.16 to 0.20 V as
soon as its cascode bias NCB arrived, about 1.9 us after EN.

Fix kept
--------

XM23 in ldo_bias (4 um by 2 um, gate on IBIAS_N, drain on SU) ends the kick as soon as the reference line
carries about its settled current, and XCsu (cap_cmim, 8 um by 8 um) holds SU. IBIAS_N now peaks at
0.73 V, READY rises with the bias current at 4.9 (tt), 0.91 (slow_cold) and 3.1 (fast_hot) times its
settled value instead of 10.5, and the 0.5 V jump is gone. Because ldo_bias is part of the drawn core,
these figures come from the schematic
(``signoff sim signoff/ldo.toml bias startup stress regulation --schematic -j 2``).

.. list-table:: Start-up, schematic, with XM23, XCsu and XM24
   :header-rows: 1

   * - Corner
     - dip_mv at 0 / 10 mA
     - settle_us at 0 / 10 mA
     - peak_v at 0 mA
     - pullu_min_v at 0 mA
   * - tt
     - 50.2 / 88.3
     - 10.42 / 10.51
     - 1.2095
     - 2.354
   * - slow_cold
     - 42.2 / 25.7
     - 13.48 / 12.54
     - 1.2037
     - 0.890
   * - fast_hot
     - 21.9 / 81.0
     - 8.67 / 8.68
     - 1.2169
     - 2.788

At tt and VIN 3.6 V (``--at vdd=3.6 --schematic``) the earlier draw of XM23 (without XCsu and XM24) gave
48.1 and 65.8 mV. On the extracted core of this branch's start, ``signoff sim signoff/ldo.toml startup``
gave 171.9 and 211.0 mV at tt, 40.1 and 27.9 mV at slow_cold, and 58.9 and 137.6 mV at fast_hot. The row
``startup_dip`` is therefore missed, and stands in the pending list.

Attempts not kept
-----------------

.. list-table::
   :header-rows: 1

   * - Attempt
     - Seen (schematic, tt, VIN 3.6 V, 0 mA)
     - Why not kept
   * - XMready and the soft-start switches released through RC delays of about 0.4 and 0.6 us
     - the gate still fell to 3.09 V within 80 ns of READY, with XMready not yet off; dip 65 mV
     - the amplifier's pull-down outruns the pull-up, so a delay alone cannot order the release
   * - a gate pre-bias: a 1/30 replica of the pass device (40 um) sensing 100 nA, which gates a 5 uA sink
       from NBIAS onto the gate, armed from READY
     - the sink did not act for 0.6 us, because NBIAS, the driver's own bias, settles about 1 us after
       READY; the gate moved only when NCB arrived; dip 47 mV
     - no effect on the figure, and a standing sink on the gate would add to the driver's own rows
   * - a two-pole soft-start (300 kohm and 5 pF, then 1.2 Mohm and 1.25 pF), so the ramp starts flat and
       stays below 0.3 V/us of VOUT
     - the detectors chattered as before; dip 47 mV; settle_us 12.97 against 10.42
     - no gain, and 2.5 us slower

Extracted core
--------------

With XM23 to XM26, XCsu, XCkn and XCps drawn, ``signoff sim signoff/ldo.toml startup --corner X -j 2``
on the extracted core gave these figures:

.. list-table:: Start-up, extracted core
   :header-rows: 1

   * - Corner
     - dip_mv at 0 / 10 mA
     - settle_us at 0 / 10 mA
     - ready_us
     - peak_v at 0 mA
   * - tt
     - 58.1 / 75.7
     - 11.19 / 10.60
     - 0.28
     - 1.2095
   * - slow_cold
     - 59.4 / 11.8
     - 17.48 / 12.79
     - 0.70
     - 1.2059
   * - fast_hot
     - 36.8 / 59.0
     - 8.72 / 8.83
     - 0.29
     - 1.2168

The start-up time at slow_cold and 0 mA (17.48 us against the 20 us limit) is 4.0 us longer than the
schematic's figure above. The READY limiters account for about 0.2 us of READY's delay there (0.70 us against 0.46 us). The rest was
not traced. In the core start-up bench at slow_cold the driver's pull-up fires through the whole ramp
(PULLU falls from 1.78 to about 1.0 V every 2 us), and CASC, which has no DC path while disabled and
sits at 1.78 V, falls to ground as the sinks start and pulls VOUT through Cc to 0.19 V below ground.

A pre-bias that works must be fed from a bias that is up at READY, and the steps during the ramp can only
go once the detectors no longer read a ramp-rate rise or fall as a load step.

Pull-up inhibit
---------------

The pull-up that fired through the ramp at slow_cold also kept the core start-up bench's gate moving by
15.3 mV in its last 2 us, so core_bias_startup missed at slow_cold on the schematic and on the extracted
core. The overshoot detector reads the ramp's slope through its 2 pF coupling capacitor as an overshoot.
A pull-up is never wanted while VOUT lies below its target, so the pull-down inhibit's comparator now has a
second output. XMua copies the share of the tail that its VFB side carries and compares it with 0.75 uA
from XMuref. Once VFB lies about 40 mV below VREF_SS, PUI falls and XMinu holds PULLU at VIN. With it the
core start-up bench settles to within 15 uV in its last 2 us at every corner
(``signoff sim signoff/core.toml core_startup --corner X``), the slow_cold start-up takes 13.06 us and its
dip falls to 9.4 and 10.05 mV at 0 and 10 mA (``signoff sim signoff/ldo.toml startup --corner slow_cold``,
extracted core). The load step, its peak and the recovery are unchanged to within 0.1 mV.

At tt the dip is 79.5 and 107.5 mV, and it has one cause. VOUT jumps to 0.42 V within 50 ns of READY
while 2 x VREF_SS is 0.04 V. CASC sits near ground when READY rises, so the Cc cascode XMca pulls the gate
down to 2.6 V until CASC reaches its 0.5 to 0.7 V about 0.3 us later. VOUT then decays at no load until the
ramp catches up near 2.5 us. These waveforms come from a copy of the startup bench's run deck with the
gate, CASC, PULLD, RDB and IBIAS_N saved. Holding CASC near its operating point while disabled, in the
drawn ldo_ea, is the next step.

XM23 taken out
--------------

With XM23 in ldo_bias, the clean-clone CI run of commit 40ee515 found no operating point in every offset
sample at tt, in the trim and model benches and at 10 mA in the loop and cascode benches. A copy of the
first offset sample's run deck solved at once with XM23 deleted from the extracted netlist, while a
nodeset on SU did not help, and shorting the READY limiters did not either. XM23 ties SU to IBIAS_N, so the
start-up circuit and the reference line form one more loop for the solver. XM23 is therefore out of the
circuit and the layout. Without it the kick again runs until the multiplier pulls SU down, and at tt
(``signoff sim signoff/ldo.toml startup stress --corner tt -j 2``, extracted core) the start-up dip is
123.3 and 161.1 mV at 0 and 10 mA, with the start-up at 10.66 us and its peak at 1.2092 V. Ending the kick
by a path that the operating point can solve is left open.

With XRline and XM28
--------------------

XRline and XM28, which keep the kick off the reference line on a re-enable (the note on the overshoot at
enable), lower the dip but leave its cause. In the CI run of commit 7a23708 (extracted core) startup_dip is
93.2 and 89.9 mV at tt, 9.6 and 8.9 mV at slow_cold and 26.9 and 76.5 mV at fast_hot, at 0 and 10 mA. A copy
of the start-up run deck at tt and 0 mA with the gate, CASC, NCB, IBIAS_N and VREF_SS saved shows the order:

.. list-table::
   :header-rows: 1

   * - Time after EN
     - IBIAS_N
     - NCB
     - CASC
     - GATE
     - VOUT
   * - 0.2 µs
     - 0.93 V
     - 0.39 V
     - 0.02 V
     - 3.30 V
     - 0.00 V
   * - 0.3 µs, READY rises at 0.32 µs
     - 0.97 V
     - 0.45 V
     - 0.00 V
     - 3.29 V
     - 0.00 V
   * - 0.4 µs
     - 0.97 V
     - 0.74 V
     - 0.09 V
     - 2.60 V
     - 0.22 V
   * - 0.6 µs
     - 0.93 V
     - 1.55 V
     - 0.68 V
     - 3.17 V
     - 0.40 V
   * - 9 µs
     - 0.70 V
     - 1.08 V
     - 0.38 V
     - 2.79 V
     - 1.16 V

The reference line still reaches 0.98 V against its settled 0.70 V and takes microseconds to come back,
since only its diode XMnd discharges its 28 pF. READY rises while NCB is at 0.45 V against 1.08 V and CASC
near ground, so as NCB comes up the sinks, carrying several times their current (the bias bench reads the
reference diode at 7.3 times its settled current at READY), draw it from the gate
through XMca, and VOUT jumps to 0.40 V while VREF_SS is near zero. XM23 added back beside XRline and XM28
gave 91.0 and 86.2 mV at tt (the note on the overshoot at enable). Handing the gate over only once the line
and NCB are near their operating points stays open.
