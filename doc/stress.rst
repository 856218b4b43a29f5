Device stress at the top of VIN
===============================

The sg13_hv devices are rated for the 3.3 V supply with its 10 % tolerance, so no two terminals of an hv
device may differ by more than 3.6 V, the top of VIN. A disabled pass device with VOUT at 0 V sees exactly
VIN from gate to drain, which this bound admits. No net of the macro may leave the rails by more than 0.3 V,
because a net driven outside them forward-biases junctions and stresses gates beyond VIN. The project holds
both as its own rows, at VIN 3.6 V and every corner:

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
   * - stress_terminal_voltage
     - stress.terminal_max_v
     - at most 3.6 V
   * - stress_rail_excursion
     - stress.rail_excursion_v
     - at most 0.3 V (0 when no net leaves the rails)

Testbench
---------

The stress bench runs the whole macro with the nominal code, the 50 pF load and the corner's process,
temperature, passives and DVDD, with VIN at 3.6 V. It makes two transients:

.. list-table::
   :header-rows: 1

   * - Run
     - Starts from
     - Stimulus
     - Window and step
   * - start-up
     - the operating point with EN low
     - EN rises at 1 us, 0.1 mA load
     - 26 us at 10 ns, as in the start-up bench
   * - load step
     - the operating point with EN high
     - 0.1 to 10 mA at 0.5 us and back at 4.5 us, 100 ns edges
     - 8.5 us at 2 ns, as in the load step bench

The first microsecond of the start-up run is the disabled state. The deck moves from the first run to the
second with ``alterparam stage=1`` and ``reset``. The peaks do not depend on the step: a copy of the tt run deck
that took the first 2.5 us of the start-up run at 0.5 ns steps gave the same worst figures within 0.2 mV.

The deck saves every net voltage and none of the models' internal nodes (``.save nointernals``), writes each
run as a binary rawfile, and writes the flat netlist with ``listing expand``. From that listing the post
(``python3 -m ldo_measure.stress``) takes:

* every sg13_hv device under the macro instance, with its drain, gate, source and bulk;
* every net on a device of the macro, except the nets inside the kit's own device subcircuits (the MIM plate
  behind its series resistance and a resistor's thermal node).

A device added later is therefore checked with no change to the bench. A device whose terminals cannot be
read, or a net that was not saved, stops the post with an error that names it. The post also stops when the
start-up run did not start disabled and end with READY high, or when the load step run did not start enabled
or its load did not step. Next to the two figures it prints how many devices and nets it read, and one line
for each figure that names the device and terminal pair, or the net and the side, with the run and the time.
Note that ngspice warns once for each of the kit's long .model lines, which listing cuts short. The device
lines are short and are read whole.

At slow_cold the disabled operating point fails gmin and source stepping and takes ngspice's transient
fallback, as in the regulation, start-up and bias benches, and signoff notes it. A nodeset toward the
disabled state (a copy of the deck) did not avoid it. The run holds the disabled state for 1 us before EN,
and the disabled figure there is the same 3.600 V as at the other corners.

One run takes 41 CPU-seconds at tt, 85 at slow_cold and 48 at fast_hot (ngspice alone, on the run decks of
the results below).

Results
-------

The figures come from the schematic, from
``signoff sim signoff/ldo.toml stress --corner tt,slow_cold,fast_hot -j 2`` on the circuits of commit
2b3833b. Times are counted from the start of each run, and EN rises at 1.000 us. The run read 149 sg13_hv
devices and 198 nets.

.. list-table::
   :header-rows: 1

   * - Corner
     - terminal_max_v
     - Worst device
     - rail_excursion_v
     - Worst net
   * - tt
     - 3.680 V, missed
     - xcore.xbias.xm6, drain to gate, start-up run at 1.028 us
     - 0.087 V, met
     - xcore.xbias.nb below ground, at the same time
   * - slow_cold
     - 3.626 V, missed
     - xsh_t0.xmdt, drain to source, start-up run at 1.366 us
     - 0.102 V, met
     - xcore.xbias.nb below ground, start-up run at 1.035 us
   * - fast_hot
     - 3.667 V, missed
     - xcore.xbias.xm6, drain to gate, start-up run at 1.025 us
     - 0.072 V, met
     - xcore.xbias.nb below ground, at the same time

Split by phase, the largest terminal voltage is 3.600 V in the disabled state at every corner, where many
devices hold exactly VIN. It is 3.603 V (tt), 3.608 V (slow_cold) and 3.604 V (fast_hot) in the load step
run, on xsh_t0.xmdt, and the start-up run gives the figures above.

Causes of the missed row
------------------------

Three events put a net slightly outside the rails while a device across it holds the other rail. Each was
read from the saved waveforms of the runs above.

**Enable kick on NB.** About 17 ns after EN the start-up kick pulls PB down from VIN by 1.05 V within 11 ns
(tt). Nothing holds NB at that moment, because the diode XM3 is still off and XM8 has just been released, and
NB follows PB through the gate-drain capacitance of XM2 and XM4 to −87 mV (tt), −102 mV (slow_cold) and
−72 mV (fast_hot). IBP, the drain of XM6, still sits at 3.593 V on the driver's reference diode, so XM6 sees
3.68 V from drain to gate for about 20 ns. EN_HVB had by then fallen from 3.6 to 0.9 V with NB still within
2 mV of ground, so the gate edge of XM8 is not the cause. The same enable edge raises READY for a moment
about 18 ns after EN (0.36 V here, half of VIN in the bias bench).

**VOUT below ground after READY.** Once READY rises, IBP falls from 3.59 to 2.95 V as the driver bias
starts, and DETU follows it through its 51 kohm. XCu (2 pF) carries that step into VOUT, with a smaller share
from CASC through Cc, and only the divider restores VOUT. VOUT sits 26 mV below ground at tt (24 mV at
fast_hot, 5 mV at slow_cold) for about 0.4 us, and the pass device sees 3.626 V from source to drain. The
design review saw the same dip (review of the first circuit, finding 21).

**Trim lines above VIN.** T0B, T1B, T2B and T3B drive the gates of 16, 8, 4 and 2 mux switches, whose
channels sit at the tap voltages. When the taps jump, the gate-to-channel capacitance lifts a line that is
high faster than the shifter's load PMOS (0.5 um wide, 1 um long) pulls it back. T0B rises 18 mV (tt), 26 mV
(slow_cold) and 23 mV (fast_hot) above VIN at the VOUT pulse that comes before the soft-start ramp, and 3 to
8 mV at the first load edge, and the lines with fewer gates rise less in the same order. Every device on T0B
that holds ground (the shifter's XMdt and keepers, and the switches from gate to bulk) then exceeds 3.6 V.

The rail excursion row is met at every corner with a margin of 0.2 V. The terminal row is missed by 26 to
80 mV and stands in the pending list. Its limit is unchanged, and the circuits were not changed for this
note. A fix must hold NB during the kick, keep VOUT from being pulled below ground when the driver bias
starts, and hold the trim lines at VIN against the mux gates.
