Overshoot at enable with a fast, cold pass device
=================================================

With fast transistors at -40 °C and VIN 3.6 V, VOUT overshoots when EN returns shortly after it fell. The
fast_hot corner pairs fast transistors with 85 °C, where the pass device sources less current for a given
gate voltage, so the three corners do not show it. Three project rows hold the peak to the specification's
1.32 V:

.. list-table::
   :header-rows: 1

   * - Row
     - Bench and conditions
   * - startup_peak_fast_cold
     - start-up bench at fast_hot's process and supply, -40 °C, 0 and 10 mA
   * - reenable_peak
     - re-enable bench at every corner, EN low for 0.5 and 3 µs once VOUT has settled
   * - reenable_peak_fast_cold
     - the same re-enable at fast_hot's process and supply, -40 °C

The re-enable bench (benches/reenable.cir) powers the macro up disabled, raises EN at 1 µs, takes it low at
22 µs for ``off_us`` and raises it again. Its post (``python3 -m ldo_measure.post reenable``) prints the peak
after EN returns (``peak_v``), VOUT at that moment (``return_v``), VOUT before EN fell (``before_v``), the
time to settle within 2 % and READY's delay. It fails a run that was not running and settled when EN fell,
whose READY stays high while EN is low or does not rise again, or that ends less than 15 µs after EN
returns. The README gives the rows' figures from the CI run.

Cause
-----

A copy of the re-enable run deck with the core's nodes saved (extracted core, EN low for 0.5 µs) shows the
order of events. The start-up kick pulls PB down by about 1.4 V, so XM5 charges the 28 pF of the reference
line IBIAS_N to 1.7 V against its settled 0.69 V. Every current of the error amplifier follows, and the
cascode bias NCB, fed by a 0.5 µA branch into a long diode, rises to 3.45 V against 1.01 V. CASC follows NCB
to 2.1 V, and its 1.8 V step couples through Cc into VOUT, about 0.19 V on the 56 pF at VOUT. The Cc
cascode XMca also draws Cc's charge from the gate. That pull outruns the gate hold XMready, so the gate falls
from 3.58 to 2.80 V before READY rises, and the strong pass device charges the 50 pF to 1.94 V. On a
re-enable the line starts near its settled voltage and VOUT still holds most of its charge, so both add to
the jump. From a first enable at the same crossing VOUT jumps at READY and falls back by up to 321 mV
(start-up bench in the CI run of 342df8e), which stays below the limit (the start-up order note describes
the same jump at tt).

Fix tried
---------

An ordered enable met every peak row but left the operating points of the extracted core unsolved at
slow_cold, so it is not in the circuit and the fault stands in the pending list. It changed ldo_bias and
ldo_ea as follows:

- XM28, a PMOS switch in the source of XM5 with its gate on SU, held the reference line's sources off VIN
  while the kick ran.
- XM29 then charged the line at about ten times XM5's current, through a switch on SRB, until the ready
  sense tripped.
- XM31 and XM32 held READYB up until NCB carried about half its settled current, so READY waited for the
  cascode bias.
- The cascode biases ran at 2 µA instead of 0.5 µA, with NCB copying PCB's diode instead of the tail's, so
  that READY stayed within the 2 µs that bias_startup allows at slow_cold.
- XM11 became 16 µm by 4 µm in four fingers and XM27 one device of two fingers, so the redrawn core covered
  24,567 µm² against its 25,000 µm² goal, DRC and LVS clean.

On the extracted core, ``signoff sim signoff/ldo.toml startup reenable bias --samples 0 -j 4`` gave these
peaks, every one within 1 mV of the settled VOUT:

.. list-table::
   :header-rows: 1

   * - Case
     - tt
     - slow_cold
     - fast_hot
     - fast_hot at -40 °C
   * - Start-up, 0 / 10 mA
     - 1.2092 / 1.2067 V
     - 1.2032 / 1.2023 V
     - 1.2164 / 1.2084 V
     - 1.2095 / 1.2054 V
   * - Re-enable after 0.5 / 3 µs
     - 1.2092 / 1.2089 V
     - 1.2033 / 1.2022 V
     - 1.2164 / 1.2164 V
     - 1.2095 / 1.2095 V
   * - READY after EN
     - 0.55 µs
     - 1.43 µs
     - 0.44 µs
     - 0.38 µs

The reference line still overshot when the kick ended, because PB takes about 100 ns to recover and the
ready sense compares against a copy of PB. At fast_hot and -40 °C it reached 1.00 V against 0.69 V, NCB and
CASC stood at 1.80 and 0.88 V against 0.99 and 0.31 V when READY rose, and VOUT rose to 0.09 V at READY.
startup_dip gave 16.0 to 35.0 mV against 123 to 161 mV on the present circuit.

A whole run of that circuit (``signoff run -j 5 signoff/ldo.toml``) reached the operating point at slow_cold
only through the transient fallback in the loop bench at every load, which then gave no margin at 1 and
10 mA, and in the psrr, cascode (10 mA), codes and offset benches, whose figures at slow_cold were lost. The
model bench's DC deck failed at slow_cold, and its supply fit came out reversed at a second corner.
load_step_settling and recovery_time at slow_cold rose from 0.29 and 1.27 µs to 3.5 µs.

A copy of the loop deck at slow_cold and 1 mA, with devices removed or restored in its extracted netlist,
solved only with XM28 shorted and the cascode biases restored together. XM28 alone, at 8 µm or with a weak
PMOS beside it, failed, as did the new cascode biases alone, while the schematic of the same circuit solved
the loop deck at slow_cold and 0 mA. Shunts of 1e12 to 1e14 ohm, KLU, gmin and stepping options
and a .nodeset of the bias nodes did not help. A power-up through ``optran`` found a point with READY high,
but the loop bench's AC analysis around it showed no loop gain.

Attempts not kept
-----------------

Each attempt was run with ``signoff sim`` on the schematic of a copy of the circuit, unless it names the
extracted core.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Seen
     - Why not kept
   * - A switch gated by SU in XM5's drain, with the precharge
     - re-enable at fast_hot, -40 °C: 1.2094 V
     - the loop, psrr, cascode and recovery benches found their operating point only through the transient
       fallback at slow_cold and tt; a shunt from IBIAS_N to ground gated by SU did the same
   * - READY waiting for NCB with the cascode biases at 0.5 µA
     - READY 2.95 µs after EN at slow_cold
     - outside the 2 µs that bias_startup allows
   * - The tail's bias branch at four times its current with its diode at L = 1 µm
     - VOUT 1.1862, 1.1785 and 1.1691 V at fast_hot, tt and slow_cold
     - the fold's balance needs the tail at 3 µA, and the shorter diode moved it
   * - A weaker kick (XM12 at 0.5 µm by 30 µm)
     - the psrr bench's operating point at tt failed every method
     - the bias needs the strong kick for its operating point
   * - XM5's and XM29's gates fed from PB through 150 kΩ
     - the reference line reached 1.41 V at tt
     - the filter is no shorter than the kick
   * - A shunt on IBIAS_N switched by a comparison with a copy of PB
     - re-enable at fast_hot, -40 °C: 1.694 V
     - the copy of PB is inflated by the kick too
   * - XM29 at 16 µm instead of 40 µm (extracted core)
     - reference line at most 0.85 V at fast_hot, -40 °C, but READY still low 2.2 µs after EN at slow_cold
     - outside the 2 µs that bias_startup allows
   * - A stronger gate hold, XMready at 10, 40 and 120 µm instead of 2 µm (extracted core)
     - re-enable at fast_hot, -40 °C, 0.5 µs low: 1.438, 1.210 and 1.2097 V; 1.305 V after 0.1 µs low at 120 µm
     - the gate stays up, but VOUT still rises by 0.12 to 0.17 V before READY through Cc, and READY hands
       the gate over with NCB at 3.4 V, so the cause stands
   * - XRline, an rhigh of about 150 kΩ feeding XM5's gate from PB, with XM28 emptying IBIAS_N from EN_HVB
       while disabled, drawn and extracted (24,339 µm², DRC and LVS clean)
     - re-enable at fast_hot, -40 °C: 1.2097 V after 0.1, 0.5 and 3 µs low; startup_dip 93.2 mV at tt,
       stress_terminal_voltage 3.635 V, offset_load_shift_corners -0.2655 % with every sample solved
     - the trim bench at fast_hot and the model bench at slow_cold lost their operating points
   * - The ordered enable above (extracted core)
     - every peak row met
     - operating points at slow_cold unsolved in six benches

The XRline attempt is the nearest to a fix. Its figures come from the CI run of commit 0400e0c, which
held it. Magic writes a net at XRline's lower end that only coupling capacitors reach, as it does at the
lower end of each R1 segment. With that net's 24 capacitors removed from a copy of the model bench's loop
deck at slow_cold, the deck solved its operating point, and without the change it did not solve within
300 s. A layout of XRline that leaves no such net is the next step.

A fix must end the line's charge at its settled value without a device whose state depends on SU in the
path of the line's current, or the slow_cold operating points must be reached another way that the AC
benches accept.
