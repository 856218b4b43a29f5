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
(commit 2b3833b) that took the first 2.5 us of the start-up run at 0.5 ns steps gave the same worst figures within 0.2 mV.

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

One run takes 41 CPU-seconds at tt, 85 at slow_cold and 48 at fast_hot (ngspice alone, on the run decks of
the circuits of commit 2b3833b).

Results with the extracted core
-------------------------------

The whole run ``signoff run -j 8 --out build/signoff/full6 signoff/ldo.toml`` (extracted core, every other
block as its schematic) read 162 sg13_hv devices and 236 nets. Its start-up run now begins from a ramped
power-up with EN low (see the operating point notes), so it gives a figure at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - terminal_max_v
     - rail_excursion_v
     - Worst device and net
   * - tt
     - 3.810 V, missed
     - 0.210 V, met
     - xbias.xm10 source to gate, and SU above VIN, start-up run at 1.103 us
   * - slow_cold
     - 3.804 V, missed
     - 0.204 V, met
     - the same, at 1.128 us
   * - fast_hot
     - 3.803 V, missed
     - 0.203 V, met
     - the same, at 1.090 us

**EN_HV above VIN.** With the core drawn, the EN_HV wire runs beside READY (18 fF), SRB (14 fF) and PB
(14 fF), which swing by VIN as the bias starts, and only the shifter's narrow load PMOS holds EN_HV high. In
the first run with the extracted core (``signoff sim signoff/ldo.toml stress startup bias -j 8``) EN_HV rose
0.43 V above VIN 155 ns after EN at every corner, and the shifter's pull-down saw 4.03 V from drain to gate.
The shifter then got about 0.45 pF of thick-oxide gate from its output to ground (XMhold), which is
inverted while the output is high. With it EN_HV still rose 0.152 V above VIN at tt on the extracted core
(``signoff sim signoff/ldo.toml stress --corner tt``), and 0.11 V is the schematic's figure only. XMhold is
now 20 um by 10 um (about 0.9 pF), which gives 0.092 V on the extracted core at tt. EN_HV is held by a
PMOS in triode, so no finite hold keeps it at VIN against rising neighbours. The couplings that remain
are core wiring (READY 18 fF, SRB 14 fF, PB 14 fF in the extraction), and shielding EN_HV in the drawn
core, or routing READYB and SR beside it so their falling edges cancel, is what removes them.

**SU above VIN.** SU, the gate of the kick device XM12, is held at VIN by XM9 while disabled and by the weak
pull-up XM10 (0.3 to 4 uA) once EN_HV turns XM9 off. Between 1.04 and 1.10 us, while EN_HV passes XM9's
threshold and NB rises from 0 to 0.6 V as the bias starts, SU rises 0.21 V above VIN at tt, and XM10, whose
gate is on ground, sees 3.81 V. Two charges arrive on SU there: the channel charge that XM9 releases as it
turns off, and NB's rise through the gate-to-drain overlap of XM11, 32 um wide, whose drain is SU. Only XM10
restores SU.

The first reading of the cause was XM12's own gate capacitance, lifted by KICK as KICK rose to 1.5 V below it.
To test it, XM12 and XM13 were swapped in the schematic and the layout script on a copy of the design, so
that XM12 sits above the EN switch and KICK falls instead of rising. The copy passed ``signoff run
signoff/core.toml`` (DRC, LVS, core_bias_startup), and ``signoff sim signoff/ldo.toml stress bias startup
--samples 0 -j 3`` gave SU 0.181, 0.204 and 0.195 V above VIN (tt, slow_cold, fast_hot) and 3.781 to
3.804 V on XM10, with every start-up and bias figure unchanged. The swap therefore removes little, and it was
not kept. A fix must hold SU at VIN while XM9 turns off and NB rises, for example with a capacitance on SU
far above XM11's overlap. Because the row bounds the terminal voltage at VIN itself, any excursion of SU above
VIN misses it, and the next worst nets of the earlier runs (the trim lines, 3 mV above VIN at the load
edges) would then decide it. The terminal row stays in the pending list.

Results on the schematic
------------------------

The figures come from the schematic, from
``signoff sim signoff/ldo.toml stress --corner tt,slow_cold,fast_hot -j 2`` on the circuits of commit
428d00e, in which READY comes from the bias current. Times are counted from the start of each run, and EN
rises at 1.000 us. The run read 159 sg13_hv devices and 204 nets.

.. list-table::
   :header-rows: 1

   * - Corner
     - terminal_max_v
     - Worst device
     - rail_excursion_v
     - Worst net
   * - tt
     - 3.929 V, missed
     - xpass.xmdetu, gate to drain, start-up run at 1.220 us
     - 0.340 V, **missed**
     - xpass.detu above VIN, start-up run at 1.218 us
   * - slow_cold
     - no value
     - the disabled operating point fails
     - no value
     -
   * - fast_hot
     - 3.760 V, missed
     - xpass.xmdetu, gate to drain, start-up run at 1.236 us
     - 0.169 V, met
     - xpass.detu above VIN, start-up run at 1.235 us

Split by phase, the largest terminal voltage is 3.600 V in the disabled state (tt and fast_hot), where many
devices hold exactly VIN, and 3.603 V (tt) and 3.604 V (fast_hot) in the load step run, on xsh_t0.xmdt.
Everything above that comes from the first 250 ns of start-up.

On the earlier circuits of commit 2b3833b the same command gave 3.680, 3.626 and 3.667 V (tt, slow_cold,
fast_hot) and 0.087, 0.102 and 0.072 V, with XM6 and T0B as the worst devices and NB as the worst net.

Causes of the missed rows
-------------------------

Each cause was read from the saved waveforms of the runs above, at tt unless stated.

**VOUT kick before the soft-start ramp.** READY rises 115 ns after EN. Within 90 ns the amplifier pulls
the pass gate from VIN to 2.71 V, and VOUT jumps from −19 mV to 0.81 V within 30 ns (0.72 V at
fast_hot) while VREF_SS is still 25 mV. XCu (2 pF) carries that jump into DETU, the undershoot detector's
gate, which its 51 kohm from IBP cannot hold, so DETU rises 0.340 V above VIN (0.169 V at fast_hot) and
XMdetu sees 3.93 V from gate to drain. This is the kick of the design review (review of the first circuit,
finding 21), which with the earlier circuits reached 0.53 V. It misses both rows at tt.

**Enable kick on NB.** About 5 ns after EN the start-up kick pulls PB down by 1.1 V within 15 ns. Nothing
holds NB at that moment, because the diode XM3 is still off and XM8 has just been released, and NB follows
PB through the gate-drain capacitance of XM2 and XM4 to −89 mV (−78 mV at fast_hot). IBP, the drain of XM6,
still sits at 3.593 V on the driver's reference diode, so XM6 sees 3.68 V from drain to gate for about
20 ns. The falling edge of EN_HVB on XM8's gate took NB only to −11 mV before PB moved.

**Weak pull-up stack above VIN.** As EN_HV rises, P1, the first inner node of the stack XM10a to XM10d,
rises 82 mV above VIN for a few nanoseconds (84 mV at fast_hot) while SU is kicked first up and then down.
XM10a and XM10b, whose gates are on GND, see 3.68 V. The coupling path was not traced.

**Trim lines above VIN.** T0B, T1B, T2B and T3B drive the gates of 16, 8, 4 and 2 mux switches, whose
channels sit at the tap voltages. When the taps jump with VOUT, the gate-to-channel capacitance lifts a line
that is high faster than the shifter's load PMOS (0.5 um wide, 1 um long) pulls it back. T0B rises 42 mV
above VIN at the VOUT kick (37 mV at fast_hot) and 3 to 4 mV at the first load edge, and the lines with fewer
gates rise less in the same order. Every device on T0B that holds ground (the shifter's XMdt and keepers, and
the switches from gate to bulk) then exceeds 3.6 V.

**VOUT below ground.** Once READY rises, IBP falls as the driver bias starts, and DETU follows it through
its 51 kohm, so XCu pulls VOUT 19 mV below ground (23 mV at fast_hot) before the kick. The pass device then
sees 3.62 V from source to drain.

**Disabled operating point at slow_cold.** With VIN at 3.6 V, ss and −40 °C, the operating point with EN
low fails gmin stepping, source stepping and the transient fallback (timestep too small, every node voltage
nan), so the start-up run, and with it the figures, is missing at slow_cold. The bias bench fails the same
way there (``signoff sim signoff/ldo.toml bias --corner slow_cold --at vdd=3.6``), and copies of its deck
reduced to the operating point fail at VIN 3.3 V and converge through the fallback at 3.0 and 2.4 V. In a
copy whose weak pull-up stack XM10a to XM10d was replaced by one of its devices, the operating point at
3.6 V converged through the fallback. The earlier circuits converged there through the fallback, and a
nodeset toward the disabled state did not avoid the fallback.

The terminal row is missed by 160 to 329 mV, and the rail excursion row by 40 mV at tt. Both stand in the
pending list. Their limits are unchanged, and the circuits were not changed for this note. A fix must order
the gate release after the soft-start ramp has begun or keep XCu's kick off DETU, hold NB and P1 during the
enable edge, hold the trim lines at VIN against the mux gates, and let the disabled state converge at
slow_cold with VIN at 3.6 V.

Results of the start-up order change
------------------------------------

Three devices were added to ldo_bias and XMhold was doubled in ldo_shifter. XM23 ends the start-up kick
once IBIAS_N carries about its settled current (see the start-up order note), XCsu holds SU, and XM24
holds READY low while EN_HVB is high. On the schematic
(``signoff sim signoff/ldo.toml bias startup stress regulation --schematic -j 2``) SU rises at most 28 mV
above VIN at tt, against 0.170 V before, and the terminal and excursion figures are these:

.. list-table::
   :header-rows: 1

   * - Corner
     - terminal_max_v
     - rail_excursion_v
     - Worst devices
   * - tt
     - 3.645 V, missed
     - 0.041 V, met
     - xbias.xm11 drain to gate (SU against NB 45 mV below ground), then xpass.xmdeto, xmrdn and xmoffd
       (RDB and DETO 22 to 24 mV above VIN at 1.14 us)
   * - slow_cold
     - 3.652 V, missed
     - 0.047 V, met
     - xbias.xm11, xpass.xmdeto, xbias.xm23 and xm12 (SU 22 mV above VIN)
   * - fast_hot
     - 3.636 V, missed
     - 0.032 V, met
     - xbias.xm11, xpass.xmpass source to drain (VOUT 27 mV below ground), xpass.xmrdn and xmoffd

Every net that a PMOS holds at VIN rises above VIN by whatever its neighbours couple into it, so any
such excursion misses the row. In the load step run the trim lines T0B to T2B rise 1.4 to 2.9 mV above
VIN on the schematic at tt, through the channels of the mux switches that they hold on, and the row
cannot be met while a trim line sits at VIN. The driver's nodes RDB, DETO and PULLU belong to the
driver. With these changes the ldo_core schematic no longer matches its drawn view, so the extracted
benches stop until the layout follows (``build/extracted/ldo_core_merged.spice is not an extraction of
this cell``). A divider switch at 3.617 V during a DVDD ramp was not reproduced here, because no bench
of the project ramps DVDD with VIN at 3.6 V.

Results on the extracted core
-----------------------------

Once XM23, XM24 and XCsu were drawn, ``signoff sim signoff/ldo.toml stress --corner tt -j 2`` on the
extracted core gave 3.7006 V and 0.094 V at tt. Every excursion came from the enable edge, and the wiring
of the drawn core made each one larger than on the schematic:

.. list-table::
   :header-rows: 1

   * - Net
     - Excursion at tt
     - Cause
   * - NB
     - 94 mV below ground, 58 ns after EN
     - EN_HVB's fall (16.5 fF of wire) and then the kick's 1.4 V fall of PB (26 fF of wire and XM4),
       while neither XM8 nor the diode XM3 holds NB
   * - SU
     - 64 mV above VIN, 86 ns after EN
     - the rise of NB (22 fF of wire and XM11) and of IBIAS_N (16 fF and XM23) once XM9 is off
   * - EN_HV
     - 88 mV above VIN, at READY
     - the rising edges of READY (16.6 fF) and SRB (15.7 fF)
   * - READY
     - 75 mV below ground, at READY
     - READYB's fall through XM21 and XM22
   * - PULLU, SW, RDB in the driver
     - 15 to 16 mV above VIN, at READY
     - READY's rise through the gates of XMoffu, XMswr and XMrdp that held them at VIN

The attempts below were run at tt with the same command. The probes marked "not drawn" changed the
schematic and the extracted netlist alike by hand, so their wiring is that of the layout before the change.

.. list-table::
   :header-rows: 1

   * - Attempt
     - terminal_max_v, excursions
     - Kept
   * - XM21 and XM14 at L = 10 um (not drawn)
     - 3.782 V; EN_HV 36 mV, but READYB's edge coupled through the long XM21 took READY 0.18 V below ground
     - no
   * - current limiters of 0.5/10 um with their gates on a rail in the sources of XM21 and XM14, and one
       in the source of XM17 (not drawn)
     - 3.701 V (NB); EN_HV 20 mV, READY and the driver's nodes within 12 mV
     - no, the third limiter did not fit the area goal
   * - the same without the XM17 limiter, at L = 4 um (not drawn)
     - 3.701 V (NB); EN_HV 44 mV, READY 46 mV below ground
     - no
   * - XM25 and XM26, limiters of 0.5/10 um for XM21 and XM14, drawn on top of the NMOS mirror
     - 3.701 V (NB); EN_HV 27 mV, the driver's nodes within 12 mV
     - yes
   * - XCkn (8 x 8 um) from KICK to NB, which rises as PB falls, and XCsu at 12 x 12 um (not drawn)
     - 3.649 V (SU 49 mV); NB 25 mV below ground
     - no
   * - XCkn and XCps (4 x 4 um) from SU to PB, with XCsu at 8 x 8 um (not drawn)
     - 3.645 V (SU 45 mV); NB 25 mV below ground
     - drawn, see the next two rows
   * - XCkn and XCps drawn, KICK's trunk beside SU's
     - 3.665 V (SU 65 mV, with 18 fF of KICK wire on SU)
     - no
   * - XCkn and XCps drawn, KICK's trunk at the right of the others
     - 3.657 V (SU 57 mV, with 22 fF of NB wire and 11 fF of KICK wire on SU)
     - yes
   * - XM12 placed after the ready buffers, so that SU's middle-row track lies between READYB and READY
     - 3.628 V (EN_HV 28 mV); SU 27 mV, NB 6 fF on SU
     - yes

XCps lets PB's fall lower SU while XM9 is turning off, which leaves SU room for the rise of NB and
IBIAS_N that follows. The figures of the kept circuit at VIN 3.6 V, from
``signoff sim signoff/ldo.toml stress --corner X -j 2`` on the extracted core, are these:

.. list-table::
   :header-rows: 1

   * - Corner
     - terminal_max_v
     - rail_excursion_v
     - Worst devices and next nets
   * - tt
     - 3.628 V, missed
     - 0.028 V, met
     - the EN shifter and xbias.xm13 (EN_HV 28 mV above VIN at READY); then SU 27 mV above VIN, NB
       26 mV and VOUT 22 mV below ground
   * - slow_cold
     - 3.631 V, missed
     - 0.031 V, met
     - xsh_en.xmdc (EN_HV 31 mV at READY); then SU 27 mV, VOUT 17 mV below ground
   * - fast_hot
     - 3.635 V, missed
     - 0.033 V, met
     - xbias.xm11 (NB 33 mV below ground, 20 ns after EN); then VOUT 32 mV below ground

The row stays missed by 28 to 35 mV. EN_HV (28 to 31 mV), SU (27 mV), NB (26 to 33 mV), VOUT below
ground through the driver and the amplifier, and the trim lines at the load edges all decide it within a
few millivolts of each other, so a net held at VIN by a PMOS, or at ground by an NMOS, must not move at
all. EN_HV still takes the edges of READY (15 fF) and SRB (17 fF) and the rise of KICK (13 fF), and NB
the fall of EN_HVB, so shielding those tracks is the next step in the layout. VOUT below ground comes
from the driver and Cc, outside ldo_bias. At tt with the kept circuit, ``signoff sim signoff/ldo.toml bias startup
regulation --corner tt -j 2`` gave READY once at 0.28 us with the bias at 6.0 times its settled current,
VOUT 1.2081 V, and start-up within 11.19 us with a 1.2095 V peak.

XM23 is out of ldo_bias again, because its loop through IBIAS_N left the operating points of most benches
unsolved (see the start-up order note). Without it the stress bench at tt gives 3.671 V, with the rail
excursion at 0.071 V (``signoff sim signoff/ldo.toml startup stress --corner tt -j 2``, extracted core).

With XRline and XM28 in ldo_bias (the note on the overshoot at enable), the CI run of commit 7a23708
(extracted core) gives 3.627, 3.631 and 3.635 V at tt, slow_cold and fast_hot, with the rail excursion at
28 to 34 mV. Which net sets the figure now was not traced.
