Crossing runs
=============

The three corners in CI pair slow transistors with cold, low VIN, low DVDD and wcs passives, and fast
transistors with hot, high VIN, high DVDD and bcs passives. The specification's ranges allow other
crossings, so each block's shortest bench was run once at the crossings below, outside CI, before the corners
count as closed. Every figure comes from the schematic, on the circuits of commit 428d00e, the newest on main
when the runs were made. The same runs on the earlier circuits of commit 2b3833b are summed up at the end.

Most cases are a CI corner with an override of ``signoff sim``. The cases with typical transistors and wcs or
bcs passives, and the VIN ramp, need corners or a deck that CI does not have. For those you write this
configuration to ``build/crossings/crossing.toml`` (build/ is not under version control) and run
``signoff sim`` on it:

.. code-block:: toml

   include = "signoff/ldo.toml"

   [[corner]]
   name = "tt_wcs"
   process = "tt"
   vdd = 3.3
   temp = 27
   res = "wcs"
   cap = "wcs"
   hbt = "wcs"
   params = {dvdd = 1.2}

   [[corner]]
   name = "tt_bcs"
   process = "tt"
   vdd = 3.3
   temp = 27
   res = "bcs"
   cap = "bcs"
   hbt = "bcs"
   params = {dvdd = 1.2}

   [[bench]]
   name = "vin_ramp"
   deck = "benches/vin_ramp.cir"

Slow and cold at the top of VIN
-------------------------------

This crossing is the slow_cold corner (ss, −40 °C, wcs passives, DVDD 1.08 V) with VIN at 3.6 V, where the
level shifters must flip with the weakest pull-downs against the strongest loads. It was run with
``--corner slow_cold --at vdd=3.6``.

.. list-table::
   :header-rows: 1

   * - Block
     - Command
     - Figures
     - State
   * - level shifters (EN) and bias
     - ``signoff sim signoff/ldo.toml bias codes --corner slow_cold --at vdd=3.6 -j 2``
     - no value, the disabled operating point fails
     - **not measured** (bias_startup)
   * - level shifters (trim) and divider
     - the same run
     - every code reached the divider, range −11.20 % and +10.49 %, LSB 0.700 %
     - met (trim_range_low, trim_range_high)
   * - comparator
     - ``signoff sim signoff/ldo.toml comparator --corner slow_cold --at vdd=3.6``
     - 29 of 30 samples give σ 7.02 mV (mean +2.05 mV, −16.0 to +13.4 mV), sample 14 fails the bench
     - **missed** (comparator_offset, σ at most 4 mV)
   * - stress
     - ``signoff sim signoff/ldo.toml stress --corner tt,slow_cold,fast_hot -j 2``
     - no value, the disabled operating point fails
     - **not measured** (the project's stress rows)

The bias and stress benches start from the operating point with EN low, and at this crossing it fails gmin
stepping, source stepping and ngspice's transient fallback, with every node voltage nan. Copies of the bias
run deck reduced to that operating point fail at VIN 3.3 and 3.6 V and converge through the fallback at 3.0
and 2.4 V. A copy whose weak pull-up stack in the bias generator (XM10a to XM10d) was replaced by one of its
devices converged at 3.6 V through the fallback, so the stack is the first suspect. The codes bench starts
enabled and is not affected. The circuits were not changed.

The comparator sits on DVDD alone and its bench leaves VIN unconnected, so its result holds at the slow_cold
corner itself, where CI runs no mismatch samples. On commit 2b3833b, whose comparator and bench are the same,
the same command gave the same figures, and at tt it gave σ 1.75 mV over 30 samples. A sample that ends with
11 of 12 bisection runs passing their checks has its offset outside the bench's ±20 mV bracket: a copy of the
run deck of sample 14 (commit 2b3833b) with the bracket widened to ±60 mV gives +50.0 mV. The comparator's
tail (0.3 um wide, 8 um long) is driven from DVDD 1.08 V, so at ss and −40 °C it runs close to its threshold,
and the decision then rests on the latch more than on the input pair. That reading was not checked by a
further run.

Fast and hot at the bottom of VIN
---------------------------------

This crossing is the fast_hot corner (ff, 85 °C, bcs passives, DVDD 1.32 V) with VIN at 1.8 V. It shows the
pass leakage at no load, which the divider current must absorb, and the headroom at 10 mA. It was run with
``signoff sim signoff/ldo.toml regulation --corner fast_hot --at vdd=1.8 --at iload=0,10e-3 -j 2``.

.. list-table::
   :header-rows: 1

   * - Load
     - VOUT
     - State
   * - 0 mA
     - 1.2084 V
     - met (function_corners, 1.17 to 1.23 V)
   * - 10 mA
     - 1.2057 V
     - met

VOUT holds its regulated value with no load, so the pass leakage stays within what the divider takes. On the
earlier circuits, copies of the two run decks that also saved the gate put it at 1.417 V at no load (0.383 V
below VIN and 83 mV inside the amplifier's VIN − 0.3 V ceiling) and at 0.754 V at 10 mA (0.45 V above the
0.3 V floor). Those copies were not repeated on the present circuits.

Typical transistors with wcs and bcs passives
---------------------------------------------

These runs show the span of the bias current, the divider and the trim range when the rppd resistors move
without the transistors. They used the two corners of the configuration above:
``signoff sim build/crossings/crossing.toml bias codes --corner tt_wcs,tt_bcs -j 2``, and the typical
current came from ``signoff sim signoff/ldo.toml bias --corner tt``.

.. list-table::
   :header-rows: 1

   * - Passives
     - EA reference current, settled
     - READY rises
     - Range
     - LSB, worst step
     - State
   * - typ (tt)
     - 2.044 uA
     - 1
     -
     -
     -
   * - wcs
     - 1.826 uA (0.89 of typ)
     - 1
     - −11.20 %, +10.50 %
     - 0.700 %, 0.013 LSB
     - met
   * - bcs
     - 2.320 uA (1.14 of typ)
     - 1
     - −11.21 %, +10.50 %
     - 0.700 %, 0.007 LSB
     - met

The bias current stays inside the 0.6 to 1.6 times of typical that the bias generator is designed for, and
READY rises once in each run (bias_startup met).

VIN ramp with DVDD absent
-------------------------

VIN ramps from 0 to 3.6 V in 10 us with DVDD and every logic pin at 0 V, and then holds for 10 us. EN_HV must
stay low, and VIN must carry no current spike beyond what the level shifters draw on their own. The deck
benches/vin_ramp.cir ramps a second supply into the six shifters alone, with the same inputs, for that
comparison. It was run with
``signoff sim build/crossings/crossing.toml vin_ramp --corner tt,slow_cold,fast_hot --at vdd=3.6 -j 2``.

.. list-table::
   :header-rows: 1

   * - Corner
     - EN_HV peak
     - READY peak
     - VOUT peak
     - VIN current peak
     - Shifters alone
     - VIN current at rest
   * - tt
     - 3.600 V
     - 3.600 V
     - 1.071 V
     - 290 uA
     - 3.0 uA
     - 87.6 uA
   * - slow_cold
     - 3.600 V
     - 3.600 V
     - 1.059 V
     - 364 uA
     - 3.9 uA
     - 66.5 uA
   * - fast_hot
     - 3.600 V
     - 3.600 V
     - 1.079 V
     - 276 uA
     - 1.0 uA
     - 112 uA

Both conditions are **missed** at every corner. The EN level shifter inside the macro wakes with EN_HV high,
while the same shifter alone on the second supply wakes low, so the bias starts, READY rises and the regulator
turns on with DVDD absent and code 0 on the divider. In the slow_cold run EN_HV tracks VIN from about 0.9 V on
(3.6 us), and EN_HVB stays at ground. EN_HV is the gate of the PMOS switches XM7, XM9 and XM20 in the bias
generator, whose sources and wells are on VIN, so it is coupled up with VIN. In the earlier circuits EN_HVB
also drove a large PMOS gate (the weak pull-up XM10, 250 um² of gate), which balanced the latch, and the
shifter woke low there. This reading of the cause was not checked by a further run. The tt run stopped with
"timestep too small" at 3.8 us, where the latch decides, and the figures for tt come from a copy of its run
deck at 2 ns steps. The circuits were not changed.

Earlier circuits
----------------

The same runs were first made on the circuits of commit 2b3833b. There the disabled operating point at ss,
−40 °C and VIN 3.6 V converged through the transient fallback, the bias bench at that crossing gave started
1, and the stress bench gave 3.626 V and 0.102 V. Regulation at ff, 85 °C, 1.8 V gave 1.2108 V (0 mA) and
1.2078 V (10 mA), and the passives runs gave the same ranges within 0.02 %, with the beta multiplier's
branch current at 0.89 (wcs) and 1.14 (bcs) times its typical 0.989 uA. In the VIN ramp EN_HV peaked at
0.08 to 0.15 V, READY at 0.12 V and VOUT at 57 to 69 mV, and VIN drew 16 to 22 uA against 1.1 to 3.7 uA
for the shifters alone, as a plateau that fell with the ramp rate (4.2 uA over a 40 us ramp and 1.8 uA over
100 us on copies of the tt run deck) and not as a spike.

Summary
-------

.. list-table::
   :header-rows: 1

   * - Crossing
     - Missed or not measured
   * - ss, −40 °C, VIN 3.6 V, DVDD 1.08 V
     - the disabled operating point fails, so the bias and stress benches give no value; comparator offset
       σ 7.02 mV over 29 samples against 4 mV, with one sample outside the bench's bracket
   * - ff, 85 °C, VIN 1.8 V
     - none
   * - typical transistors, wcs and bcs passives
     - none
   * - VIN ramp with DVDD at 0 V
     - EN_HV wakes high and the regulator turns on, at every corner

None of these has been mended, and each stands in the pending list.

VIN ramp on the present bias
----------------------------

The bias now carries XM27, a gate capacitance from EN_HVB to VIN that takes the place of the long pull-up's
gate, whose coupling used to wake the EN shifter low. The VIN ramp deck was run again on the schematic of
the present circuit with the core's layout keys taken out of the configuration, at VIN 3.6 V. EN_HV peaked
at 0.150 and 0.192 V at tt and slow_cold, VOUT stayed below 0.07 V, and the regulator stayed off. At
fast_hot the run was made with XM27 at half its present width and gave 0.101 V on EN_HV and 0.06 V on
VOUT. The case holds in these runs.

Crossings on the present circuit
--------------------------------

Every crossing was run again on the circuit of commit 498e4be, with ldo_core extracted and every other block
as its schematic, by the commands of the sections above with ``--out build/crossings/NAME``. The disabled
benches now start from a ramped power-up (see the operating point notes), so the bias bench gives a figure at
ss, −40 °C and VIN 3.6 V.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Bench
     - Figures
     - State
   * - ss, −40 °C, VIN 3.6 V, DVDD 1.08 V
     - bias, codes
     - READY rises once 0.181 us after EN, bias current 1.46 uA settled; code 0 at −11.216 %, code 31 at
       +10.492 %, monotonic
     - met
   * - ss, −40 °C, VIN 3.6 V, DVDD 1.08 V
     - comparator, 30 samples
     - σ 7.02 mV over 29 samples (mean 2.05 mV, −16.0 to +13.4 mV); sample 14 stops with 11 of 12 runs
       passing the bench's checks, outside its 20 mV bracket
     - **missed** (limit 4 mV); mended since, see below
   * - ss, −40 °C, VIN 3.6 V, DVDD 1.08 V
     - stress (the CI corner slow_cold at VIN 3.6 V)
     - 3.804 V across xbias.xm10, 0.204 V of SU above VIN (run full6)
     - terminal row missed, rail row met
   * - ff, 85 °C, VIN 1.8 V
     - regulation at 0 and 10 mA
     - 1.2087 and 1.2059 V
     - met
   * - typical transistors, wcs and bcs passives
     - bias, codes
     - bias current 1.83 uA (wcs) and 2.31 uA (bcs); READY rises once in each; code 0 at −11.217 and
       −11.211 %, code 31 at +10.498 and +10.492 %
     - met
   * - VIN ramp with DVDD at 0 V, VIN 3.6 V
     - vin_ramp
     - EN_HV peaks at 0.073, 0.093 and 0.056 V (tt, slow_cold, fast_hot), READY at 0.42, 0.49 and 0.35 V,
       VOUT at 0.195, 0.098 and 0.252 V; VIN draws 82, 45 and 67 uA at its peak against 0.18, 0.29 and
       0.11 uA for the shifters alone, and 0.84, 2.5 and 0.24 uA at rest
     - EN_HV stays low and the regulator stays off; the VIN current peak is above the shifters' own

The VIN current peak of the ramp was not traced to its device. At rest the macro draws under 3 uA from VIN
with DVDD absent.

Comparator with its preamplifier
--------------------------------

The comparator now has a preamplifier ahead of its latch, so its input pair decides at slow_cold too (see
the note on the comparator's offset at the corners). The crossing was run again on its schematic with
``signoff sim signoff/ldo.toml comparator --corner slow_cold --at vdd=3.6 --samples 30 -j 2``: σ 1.159 mV
over all 30 samples (mean +0.16 mV, −2.64 to +2.05 mV), every sample inside the bench's bracket, against
the specification's 4 mV. The figures equal those at the slow_cold corner itself, because the comparator
and its bench have no VIN.
