Crossing runs
=============

The three corners in CI pair slow transistors with cold, low VIN, low DVDD and wcs passives, and fast
transistors with hot, high VIN, high DVDD and bcs passives. The specification's ranges allow other
crossings, so each block's shortest bench was run once at the crossings below, outside CI, before the corners
count as closed. Every figure comes from the schematic, on the circuits of commit 2b3833b, the newest on main
when the runs were made.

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
   * - level shifters (EN)
     - ``signoff sim signoff/ldo.toml bias codes --corner slow_cold --at vdd=3.6 -j 2``
     - started 1, READY first above half of VIN 151 ns after EN
     - met (bias_startup)
   * - level shifters (trim) and divider
     - the same run
     - every code reached the divider, range −11.19 % and +10.49 %, LSB 0.700 %
     - met (trim_range_low, trim_range_high)
   * - comparator
     - ``signoff sim signoff/ldo.toml comparator --corner slow_cold --at vdd=3.6 -j 2``
     - 29 of 30 samples give σ 7.02 mV (mean +2.05 mV, −16.0 to +13.4 mV), sample 14 fails the bench
     - **missed** (comparator_offset, σ at most 4 mV)
   * - stress
     - ``signoff sim signoff/ldo.toml stress --corner tt,slow_cold,fast_hot -j 2``
     - terminal_max_v 3.626 V, rail_excursion_v 0.102 V
     - **missed** and met (the project's stress rows)

The comparator sits on DVDD alone and its bench leaves VIN unconnected, so this result holds at the
slow_cold corner itself, where CI runs no mismatch samples. The same command at tt gives σ 1.75 mV over 30
samples. Sample 14 ends with 11 of 12 bisection runs passing their checks, the mark of an offset outside the
bench's ±20 mV bracket: a copy of its run deck with the bracket widened to ±60 mV gives +50.0 mV. The
comparator's tail (0.3 um wide, 8 um long) is driven from DVDD 1.08 V, so at ss and −40 °C it runs close to
its threshold, and the decision then rests on the latch more than on the input pair. That reading was not
checked by a further run.

The stress row is missed by 26 mV here, on the trim line T0B (the note on device stress at the top of VIN
gives the cause).

Fast and hot at the bottom of VIN
---------------------------------

This crossing is the fast_hot corner (ff, 85 °C, bcs passives, DVDD 1.32 V) with VIN at 1.8 V. It shows the
pass leakage at no load, which the divider current must absorb, and the headroom at 10 mA. It was run with
``signoff sim signoff/ldo.toml regulation --corner fast_hot --at vdd=1.8 --at iload=0,10e-3 -j 2``.

.. list-table::
   :header-rows: 1

   * - Load
     - VOUT
     - Pass gate
     - State
   * - 0 mA
     - 1.2108 V
     - 1.417 V, 0.383 V below VIN
     - met (function_corners, 1.17 to 1.23 V)
   * - 10 mA
     - 1.2078 V
     - 0.754 V
     - met

The gate voltages come from copies of the two run decks that also saved the gate. At no load the amplifier
holds the gate 0.383 V below VIN, 83 mV inside its VIN − 0.3 V ceiling, so the pass leakage stays within what
the divider takes. At 10 mA the gate sits 0.45 V above the 0.3 V floor.

Typical transistors with wcs and bcs passives
---------------------------------------------

These runs show the span of the bias current, the divider and the trim range when the rppd resistors move
without the transistors. They used the two corners of the configuration above:
``signoff sim build/crossings/crossing.toml bias codes --corner tt_wcs,tt_bcs -j 2``.

.. list-table::
   :header-rows: 1

   * - Passives
     - Bias current
     - bias started
     - Range
     - LSB, worst step
     - State
   * - typ (tt)
     - 0.989 uA
     - 1
     -
     -
     -
   * - wcs
     - 0.882 uA (0.89 of typ)
     - 1
     - −11.19 %, +10.50 %
     - 0.700 %, 0.016 LSB
     - met
   * - bcs
     - 1.124 uA (1.14 of typ)
     - 1
     - −11.21 %, +10.50 %
     - 0.700 %, 0.006 LSB
     - met

The bias current is the drain current of XM3 in the beta multiplier, 10 us after EN, from copies of the bias
run decks that saved it (the typ row is the same deck with the typical passives). It stays inside the 0.6 to
1.6 times of typical that the bias generator is designed for. Note that in all three runs READY first
crosses half of VIN 18 ns after EN, from the enable kick rather than the bias current, which the bias bench
does not yet tell apart.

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
     - Trim lines peak
     - READY peak
     - VOUT peak
     - VIN current peak
     - Shifters alone
     - VIN current at rest
   * - tt
     - 0.117 V
     - 0.395 V
     - 0.122 V
     - 57 mV
     - 16.7 uA
     - 3.0 uA
     - 0.094 uA
   * - slow_cold
     - 0.150 V
     - 0.342 V
     - 0.118 V
     - 60 mV
     - 22.2 uA
     - 3.7 uA
     - 0.092 uA
   * - fast_hot
     - 0.077 V
     - 0.339 V
     - 0.117 V
     - 69 mV
     - 15.8 uA
     - 1.1 uA
     - 0.118 uA

EN_HV, READY and the trim lines stay low, and the pass gate follows VIN within 0.37 V, so the regulator does
not enable. The macro draws more than the shifters alone, but as a plateau over the ramp and not as a
spike. On copies of the tt run deck, a 40 us ramp gives 4.2 uA (shifters 1.5 uA) and a 100 us ramp 1.8 uA
(shifters 0.8 uA), so the current follows the ramp rate and charges the macro's capacitance on VIN, with the
pass device's subthreshold current while the gate lags VIN. Both cases are met. Note that the 100 us ramp at
50 ns steps stopped with "timestep too small" on node vin at VIN 0.8 V, and it completed at 10 ns steps.

Summary
-------

.. list-table::
   :header-rows: 1

   * - Crossing
     - Missed
   * - ss, −40 °C, VIN 3.6 V, DVDD 1.08 V
     - comparator offset σ 7.02 mV against 4 mV, with one sample outside the bench's bracket; stress
       terminal voltage 3.626 V against 3.6 V
   * - ff, 85 °C, VIN 1.8 V
     - none
   * - typical transistors, wcs and bcs passives
     - none
   * - VIN ramp with DVDD at 0 V
     - none

Neither missed case has been mended, and both stand in the pending list.
