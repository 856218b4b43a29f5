Load step when hot at low supply
================================

On a rising load edge the pass gate is first pulled by the cascode Miller path of the error amplifier and
by the gate-to-drain capacitor, and the transient driver's pull-down joins about 9 ns into the edge.
VOUT reaches its minimum 12 to 14 ns into the 100 ns edge, with the load near 1.5 mA, so the
undershoot is set by how far the pass current rises in those first nanoseconds from its light-load rest
point.

The specification asks for at most 120 mV of undershoot on a 0.1 to 10 mA step with 100 ns edges, with
50 pF on chip, at every corner over VIN 1.8 to 3.6 V and -40 to 85 C. The loadstep bench runs in 2 ns steps
into the fixture's ten cap_cmim, whose value follows the passives corner. At ss, 1.8 V and 85 C it gave
118.56 mV (``signoff sim signoff/ldo.toml loadstep --corner slow_cold --at temp=85 --samples 0``), where
the fine bench below gives 120.40 mV, and the dip grows as the step shrinks.

Fine load-step bench
--------------------

The loadstep_fine bench (benches/loadstep_fine.cir) runs the rising edge alone into an ideal 50 pF, with
the core enabled at DC and the step capped at 0.25 ns. The edge starts at 0.2 us and the run ends 1 us
later, within 65 CPU-seconds. Its post (``python3 -m ldo_measure.post loadstep_fine``) prints:

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - undershoot_mv
     - VOUT before the edge less its lowest value after the edge start
   * - dip_ns
     - time of that lowest value after the edge start
   * - dip_load_ma
     - load current at that time
   * - step_ns
     - largest time step within 0.2 us of the edge start

The post fails a run whose READY is low, whose load falls again, which ends less than 0.8 us after the
edge, which steps more than 0.25 ns through the edge, or whose lowest VOUT lies in the later half of the
window. The project's row load_step_undershoot_fine holds undershoot_mv to 120 mV at slow_cold (ss
transistors, wcs passives, 1.8 V) at 85 C. You can run it with
``signoff sim signoff/ldo.toml loadstep_fine``.

Cause
-----

Every figure below comes from the extracted ldo_core with the other blocks as schematics. On the circuit
before the fix the bench gave 120.40 mV at slow_cold and 85 C, with the minimum 13.25 ns into the edge at
1.50 mA (``signoff sim signoff/ldo.toml loadstep_fine --corner slow_cold --at temp=85 --samples 0``). At
the same process and supply the dip grows with temperature:

.. list-table::
   :header-rows: 1

   * - Temperature
     - Undershoot
   * - -40 C
     - 98.17 mV
   * - 27 C
     - 108.41 mV
   * - 85 C
     - 120.40 mV

These come from ``signoff sim signoff/ldo.toml loadstep_fine --corner slow_cold --at temp=-40,27
--samples 0 -j 2`` and the run above. At 85 C tt gave 106.55 mV and fast_hot 99.62 mV
(``signoff sim signoff/ldo.toml loadstep_fine --corner tt,slow_cold,fast_hot --samples 0 -j 3``).

A copy of the bench's run deck with a 0 V source in series with the pass drain traced the edge at
slow_cold. At 0.1 mA the gate rests at 1.208 V at 85 C (VSG 0.59 V) and at 1.060 V at -40 C. Twelve
nanoseconds into the edge the gate had fallen 141 and 137 mV, nearly alike, but the pass current had
reached only 0.75 mA at 85 C against 1.05 mA at -40 C. The pass device idles in weak inversion at light
load, where the current that a given pull of the gate buys falls as the temperature rises. With ammeters in
series with the devices on the gate, the Miller path removed 272 fC from the gate in the first 14 ns, the
pull-down 236 fC from 9 ns on, and the gate-to-drain capacitor returned 78 fC.

Probes on the same deck (ldo_pass edited in the copy, run to 0.45 us) showed which changes move the dip at
slow_cold and 85 C:

.. list-table::
   :header-rows: 1

   * - Change in the copy
     - Undershoot
   * - none
     - 120.41 mV
   * - 50 and 200 uA of ideal load added to VOUT
     - 113.59 and 100.78 mV
   * - ideal 0.3 mS from VOUT into the gate, acting at once
     - 101.83 mV
   * - pull-down output XMpulld 20x
     - 117.41 mV, with VOUT ringing up to 1.30 V 25 ns into the edge
   * - detector source resistor XRsu 0.9 kohm
     - 117.65 mV
   * - detector bypass XCsu 2.8 pF
     - 119.46 mV
   * - clamp replica XMdrep 20x
     - 119.66 mV
   * - XCm 0.5 pF and 1.2 pF
     - 117.53 and 124.05 mV
   * - undershoot detector, its source, bypass and sink at twice the current, XCu 4 pF
     - 109.84 mV
   * - pass device 900 um wide, 0.5 um long
     - 118.97 mV
   * - pass device 960 um wide, 0.4 um long
     - 106.83 mV
   * - pass device 1080 um wide, 0.45 um long
     - 113.52 mV

A standing load on VOUT works but costs quiescent current, which has 24 uA left at tt. The driver's parts
move the dip by a few millivolts each. A shorter pass channel at the same W/L keeps the DC operating points
and cuts the gate charge that the light-load current needs, which acts on the cause.

Attempts
--------

Each attempt changes XMpass alone. The rows were run with ``signoff sim signoff/ldo.toml BENCH`` as named.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Result
   * - 1: 960 um, 0.4 um, 96 fingers
     - loadstep_fine 106.83 mV at slow_cold and 85 C. Every load-step, loop, PSRR, start-up and stress row
       kept its state (phase margin 53.42 degrees at worst, psrr_10khz_light_load 34.73 dB at fast_hot, no
       load), and offset_load_shift_corners gave -0.2775 % at fast_hot. The model bench stopped at slow_cold because every shunt of its DC deck left an
       operating point to the transient fallback, so model_undershoot and model_psrr gave no value
       (``signoff sim signoff/ldo.toml bias codes model --corner tt,slow_cold,fast_hot --samples 0 -j 3``).
       Failed.
   * - 2: 840 um, 0.4 um, 84 fingers, whose model DC deck converged at slow_cold
     - phase margin 53.27 degrees at worst and model_undershoot 1.56 mV at worst, but model_psrr gave
       0.97, 1.89 and 1.34 dB at tt, slow_cold and fast_hot (at most 1), because the shorter channel raised
       the pass's drain term from 0.094 to 0.126 per volt at slow_cold and the model's supply fit settled
       in another minimum (``signoff sim signoff/ldo.toml model loop --corner tt,slow_cold,fast_hot
       --at iload=0,1e-4,1e-3,1e-2 --samples 0 -j 3``). Failed.
   * - 3 (in spice/): 1200 um, 0.45 um, 120 fingers
     - met, with the figures below

Before attempt 3 the model bench was run on copies of the tree at fast_hot, where model_psrr lay closest
to its limit. It gave 0.98 dB at 1080 um and 0.45 um, 1.04 dB at 1008 um and 0.42 um, and 0.74 dB at
1200 um and 0.45 um, and at 960 um and 0.45 um it stopped because the supply run read reversed. The DC
deck of the model bench at slow_cold fell back to the transient solution at 960 and 1000 um with 0.4 um,
and converged at 840, 1040, 1080 and 1200 um. The DC deck and the supply run of the model bench are this
sensitive to the pass geometry, so a later change to XMpass needs the model bench at every corner.

Result
------

The channel is 0.45 um and the width 1200 um, so W/L rises from 2400 to 2667 and the gate at 10 mA sits
near 0.61 V at slow_cold instead of 0.57 V. The table gives the figures of attempt 3 for each row that
bears on ldo_pass, from the extracted ldo_core with every other block as its schematic. The runs were:

- A: ``signoff sim signoff/ldo.toml model loop psrr -j 3``
- B: ``signoff sim signoff/ldo.toml loadstep loadstep_fine recovery -j 3``
- C: ``signoff sim signoff/ldo.toml regulation quiescent startup stress cascode bias codes -j 3``
- D: ``signoff sim signoff/ldo.toml offset -j 3``
- E: ``signoff sim signoff/ldo.toml trim -j 3``

.. list-table::
   :header-rows: 1

   * - Row
     - Figures
     - Run
     - State
   * - load_step_undershoot_fine
     - 114.09 mV at slow_cold and 85 C (120.40 before)
     - B
     - met
   * - load_step_undershoot
     - 88.69, 90.95 and 94.01 mV at tt, slow_cold and fast_hot
     - B
     - met
   * - load_step_peak
     - 1.2756, 1.2992 and 1.2923 V
     - B
     - met
   * - load_step_settling
     - 0.236, 0.290 and 0.267 us
     - B
     - met
   * - load_step_undershoot_mismatch
     - 89.47 to 96.47 mV over 10 samples at fast_hot
     - B
     - met
   * - recovery_time
     - 1.162, 1.178 and 1.087 us
     - B
     - met
   * - phase_margin
     - 76.99, 55.10 and 55.40 degrees at tt, 79.01, 53.92 and 61.24 at slow_cold, 74.47, 57.14 and
       54.48 at fast_hot (0, 1 and 10 mA)
     - A
     - met
   * - phase_margin_light_load
     - 73.60, 68.87 and 78.07 degrees at 0.1 mA
     - A
     - met
   * - psrr_10khz
     - 49.67, 45.98 and 50.85 dB
     - A
     - met
   * - psrr_10khz_light_load
     - 43.51 and 47.75 dB at tt, 46.89 and 46.77 dB at slow_cold, 35.06 and 42.11 dB at fast_hot (0 and
       1 mA), against 35.52 dB at fast_hot and no load before
     - A
     - missed
   * - model_undershoot
     - 0.34, 0.71 and 1.78 mV
     - A
     - met
   * - model_psrr
     - 0.17, 0.34 and 0.74 dB
     - A
     - met
   * - function_typical, function_corners
     - 1.2079, 1.2036 and 1.2116 V
     - C
     - met
   * - quiescent_current
     - 95.99 uA at tt
     - C
     - met
   * - startup_time
     - 13.02 us at worst (slow_cold, 10 mA)
     - C
     - met
   * - startup_peak
     - 1.2171 V at worst (fast_hot, no load)
     - C
     - met
   * - startup_dip
     - 160.98 and 127.27 mV at tt, 9.35 and 10.34 mV at slow_cold, 46.73 and 89.40 mV at fast_hot (0 and
       10 mA), against 161.14 mV at worst before
     - C
     - missed
   * - stress_terminal_voltage
     - 3.6712, 3.6767 and 3.6625 V, as before
     - C
     - missed
   * - stress_rail_excursion
     - 0.0767 V at worst
     - C
     - met
   * - cascode_branch_current, cascode_sink_headroom
     - 5.98 uA and 0.1496 V at worst
     - C
     - met
   * - bias_startup, trim_range_low, trim_range_high
     - 1, -11.236 % and 10.492 % at worst
     - C
     - met
   * - offset_3sigma, offset_load_shift
     - 2.50 % and -0.1115 % at tt, 30 samples
     - D
     - met
   * - offset_load_shift_corners
     - no value: slow_cold samples 5 and 7 left their operating point to the transient fallback (samples
       11 and 12 before). fast_hot gave -0.2674 % at 3 sigma over its 30 samples, against -0.2586 % with
       the same command before
     - D
     - no value
   * - vout_after_trim, vout_after_trim_mismatch
     - 1.0018 % at worst, and 0.50 to 1.12 % over 10 samples at tt
     - E
     - met
   * - trim_code_typical, trim_code_offset_high, trim_code_offset_low
     - 1 at every corner
     - E
     - met

Over 8 mismatch samples at slow_cold and 85 C the fine bench gave 107.32 to 116.92 mV
(``signoff sim signoff/ldo.toml loadstep_fine --corner slow_cold --at temp=85 --samples 8 -j 3``). The
loadstep bench at the same corner gave 112.14 mV and a release peak of 1.3165 V
(``signoff sim signoff/ldo.toml loadstep --corner slow_cold --at temp=85 --samples 0``).

The 110 mV aim at slow_cold and 85 C is missed by 4.1 mV. The shorter channels that reach it cost the
model's PSRR agreement. The comparator rows were not run, because the comparator bench holds ldo_comparator
alone.

The planted fault on the gate-to-drain capacitor (6 pF) still moves load_step_undershoot past its limit,
now to 121.06 mV at fast_hot against 126.96 mV before
(``signoff sim signoff/ldo.toml loadstep --samples 0 -j 3`` on a copy with the patch applied).
