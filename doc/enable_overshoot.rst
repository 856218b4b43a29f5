Overshoot at enable with a fast, cold pass device
=================================================

With fast transistors at -40 °C and VIN 3.6 V, VOUT overshot to 1.94 V when EN returned 0.5 µs after it
fell. The fast_hot corner pairs fast transistors with 85 °C, where the pass device sources less current for
a given gate voltage, so the three corners did not show it. XRline and XM28 in ldo_bias now keep the
start-up kick off the reference line (Fix). Three project rows hold the peak to the specification's 1.32 V:

.. list-table::
   :header-rows: 1

   * - Row
     - Bench and conditions
   * - startup_peak_fast_cold
     - start-up bench at fast_hot's process and supply, -40 °C, 0 and 10 mA
   * - reenable_peak
     - re-enable bench at every corner, EN low for 0.1, 0.5 and 3 µs once VOUT has settled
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

A copy of the re-enable run deck with the core's nodes saved (extracted core before the fix, EN low for
0.5 µs) showed the order of events. The start-up kick pulls PB down by about 1.4 V, so XM5 charges the 28 pF of the reference
line IBIAS_N to 1.7 V against its settled 0.69 V. Every current of the error amplifier follows, and the
cascode bias NCB, fed by a 0.5 µA branch into a long diode, rises to 3.45 V against 1.01 V. CASC follows NCB
to 2.1 V, and its 1.8 V step couples through Cc into VOUT, about 0.19 V on the 56 pF at VOUT. The Cc
cascode XMca also draws Cc's charge from the gate. That pull outruns the gate hold XMready, so the gate falls
from 3.58 to 2.80 V before READY rises, and the strong pass device charges the 50 pF to 1.94 V. On a
re-enable the line starts near its settled voltage and VOUT still holds most of its charge, so both add to
the jump. From a first enable at the same crossing VOUT jumps at READY and falls back by up to 321 mV
(start-up bench in the CI run of 342df8e), which stays below the limit (the start-up order note describes
the same jump at tt).

Fix
---

Two devices in ldo_bias keep the kick off the reference line, and neither carries current at the
operating point:

- XRline, an rhigh resistor of about 150 kΩ (0.5 µm by 45 µm), feeds XM5's gate from PB. With XM5's gate
  it forms a low-pass of about 50 ns, so XM5 sees only part of the 100 ns kick.
- XM28, an NMOS of 2 µm by 0.6 µm gated by EN_HVB, empties IBIAS_N while the macro is disabled, so a
  re-enable charges the line from ground as a first enable does.

Neither works alone. The resistor alone either let the kick through or, at 290 kΩ, held READY to 2.9 µs at
slow_cold on the schematic, over the 2 µs that bias_startup allows. The discharge alone left 1.488 V after
0.1 µs low at fast_hot and -40 °C. With both, on a copy of the extracted netlist with the two devices added
as schematic devices, IBIAS_N still peaks at 1.29 V at fast_hot and -40 °C, but VOUT no longer moves.
XRline lies straight under the metal trunks, so the drawn core grows only by XM5's own gate line and XM28,
from 24,061 to 24,339 µm² (the layout notes).

The fix does not order the enable. On a first enable at tt (a copy of the start-up run deck with the core's
nodes saved, extracted core, 0 mA) the line still reaches 0.98 V against its settled 0.70 V, READY rises
0.32 µs after EN with NCB at 0.45 V against 1.08 V and CASC near ground, the gate falls to 2.60 V and VOUT
jumps to 0.40 V while the ramp is still near zero. That jump and the fall after it stay in the pending list
(startup_order and startup_dip, the start-up order note).

Figures with the fix
--------------------

In the CI run of commit 7a23708 (extracted core, other blocks schematic) every re-enable peak lies within
1 mV of VOUT at the end of the same run:

.. list-table::
   :header-rows: 1

   * - Case
     - tt
     - slow_cold
     - fast_hot
     - fast_hot at -40 °C
   * - Re-enable after 0.1 / 0.5 / 3 µs low
     - 1.2093 / 1.2093 / 1.2090 V
     - 1.2035 / 1.2033 / 1.2020 V
     - 1.2171 / 1.2171 / 1.2170 V
     - 1.2097 / 1.2097 / 1.2097 V
   * - Start-up peak, 0 / 10 mA
     - 1.2093 / 1.2067 V
     - 1.2034 / 1.2023 V
     - 1.2171 / 1.2087 V
     - 1.2097 / 1.2055 V
   * - startup_dip, 0 / 10 mA
     - 93.2 / 89.9 mV
     - 9.6 / 8.9 mV
     - 26.9 / 76.5 mV
     - 195.6 / 191.0 mV (no row)
   * - READY after EN in the bias bench
     - 0.32 µs
     - 1.21 µs
     - 0.31 µs
     -

Before the fix the same rows gave 1.938 and 1.500 V after 0.5 and 3 µs low at fast_hot and -40 °C, and
startup_dip 161.0 / 127.3 mV at tt (CI run of 342df8e). The filter costs READY time at slow_cold: the bias
bench's READY delay grows from 0.65 to 1.21 µs, within the 2 µs that bias_startup allows, and the reference
line's current at READY falls from 13.3, 2.2 and 6.9 times its settled value to 7.3, 1.04 and 5.0 at tt,
slow_cold and fast_hot. startup_time at slow_cold grows from 13.0 to 13.5 µs. stress_terminal_voltage falls
from 3.677 to 3.635 V. Every row that held before the fix holds in that run.

Operating points with the fix
-----------------------------

The first run of the whole circuit with the fix (CI run of commit 0400e0c) found no operating point for
the trim bench at fast_hot, where ngspice gave up after every stepping method and the transient fallback,
nor for the model bench's loop deck at slow_cold, which did not finish. A copy of the trim deck at fast_hot
solved once the capacitor-only net that Magic writes at XRline was removed, but it solved just as well
with the same kind of net at one R1 segment removed, or with the 1e15 ohm that signoff
ties from each such net to ground set to 1e12 ohm. So that net was not the cause. In each failing deck
ngspice's first Newton solve ended in a singular matrix and gmin stepping then depended on small changes to
the netlist. In the trim deck the last iterate held the EN level shifter's latch in its disabled state, EN_HV at 0.10 V
and EN_HVB at 2.46 V, although EN was high. More ``itl1``, ``gminsteps`` or ``srcsteps`` did not help.
A .nodeset of EN_HV at VIN and EN_HVB at 0 V let both decks solve, the trim deck without any stepping, so
every bench that already guesses the enabled state now guesses the shifter's state too (the note on
operating points at slow_cold).

XRline also adds a step near 100 kHz to the supply path that the model fits, and the fit's three starting
points then found a worse minimum at slow_cold (RMS residual 0.082 against 0.064), which put the model's
PSRR 1.61 dB from the transistors' against the 1 dB that model_psrr allows. The fit now starts from a grid
of 21 pairs across its band, and ``signoff sim signoff/ldo.toml model --corner X`` gives 0.154, 0.473 and
0.820 dB at tt, slow_cold and fast_hot.

Ordered enable, not kept
------------------------

An ordered enable met every peak row but left the operating points of the extracted core unsolved at
slow_cold, so it is not in the circuit. It changed ldo_bias and ldo_ea as follows:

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
startup_dip gave 16.0 to 35.0 mV against 123 to 161 mV on the circuit of that time.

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
but the loop bench's AC analysis around it showed no loop gain. The .nodeset of the EN shifter's latch,
which let the decks of the present circuit solve (above), was not tried on that circuit.

Attempts not kept
-----------------

Each attempt was run with ``signoff sim`` or a copy of its run deck on the schematic of a copy of the circuit,
unless it names the extracted core.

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
   * - XM5's gate through an ideal 1 MΩ with 0.5 pF
     - re-enable at tt, -40 °C: 1.2068 V
     - READY 6.9 µs after a power-up at tt, -40 °C, and 7.9 µs at slow_cold
   * - XM5 split into a part on PB and a part on a filtered gate (25 to 75 % fast, 150 to 300 ns)
     - re-enable at tt, -40 °C: 1.2071 V
     - READY at slow_cold 2.34 to 3.82 µs
   * - XRline with two diode-connected PMOS holding XM5's gate within two thresholds of VIN
     - re-enable at fast_hot, -40 °C, 0.1 µs low: 1.327 V
     - the clamp drew 1.6 % of the line current at fast_hot
   * - XM23 (4 µm by 2 µm from SU to ground, gate on IBIAS_N), which ended the kick at the line's settled
       current before it was taken out, added beside XRline and XM28 and drawn into the core (extracted core;
       Magic's DRC clean, KLayout DRC and LVS not run)
     - startup_dip 91.0 and 86.2 mV at tt, 0 and 10 mA, READY 0.32 µs after EN
       (``signoff sim signoff/ldo.toml startup --corner tt``)
     - no gain over 93.2 and 89.9 mV without it; why it no longer helps was not traced
   * - A clamp of two diode-connected NMOS on NCB, with XRline
     - re-enable at fast_hot, -40 °C, 0.1 µs low: 1.379 V
     - over the limit after a short disable
   * - The ordered enable above (extracted core)
     - every peak row met
     - operating points at slow_cold unsolved in six benches
