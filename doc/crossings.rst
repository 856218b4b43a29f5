Crossing runs
=============

The three corners in CI pair slow transistors with cold, low VIN, low DVDD and wcs passives, and fast
transistors with hot, high VIN, high DVDD and bcs passives. The specification's ranges allow other
crossings, so each block's shortest bench is run at the crossings below, outside CI, before the corners count
as closed.

``make crossings`` runs them all. It first writes build/crossings/crossing.toml, a configuration that
includes signoff/ldo.toml, adds the VIN ramp bench, and adds five corners, each derived from a corner of
signoff/corners.toml with one change:

.. list-table::
   :header-rows: 1

   * - Corner
     - Derived from
     - Change
   * - slow_cold_vin_high
     - slow_cold
     - VIN at the highest corner's 3.6 V
   * - fast_hot_vin_low
     - fast_hot
     - VIN at the lowest corner's 1.8 V
   * - tt_vin_high
     - tt
     - VIN at 3.6 V
   * - tt_wcs
     - tt
     - wcs resistors, capacitors and bipolars
   * - tt_bcs
     - tt
     - bcs resistors, capacitors and bipolars

These crossings change VIN or the passives and keep each corner's temperature. Two crossings of
temperature run in CI as project rows of signoff/ldo.toml instead: fast transistors at -40 °C with VIN
3.6 V (startup_peak_fast_cold and reenable_peak_fast_cold, see the note on the overshoot at enable) and
slow transistors at 85 °C with VIN 1.8 V (load_step_undershoot_fine, see the hot load-step note). The other
crossings that the ranges allow are not run.

It then runs ``signoff sim`` on that configuration once for each crossing, each into its own folder under
build/crossings, with at most ``SWEEP_JOBS`` simulations at once (2 by default):

.. code-block:: sh

   signoff sim build/crossings/crossing.toml bias codes comparator stress --corner slow_cold_vin_high -j 2 --out build/crossings/slow_cold_vin_high
   signoff sim build/crossings/crossing.toml regulation --corner fast_hot_vin_low --at iload=0,10e-3 -j 2 --out build/crossings/fast_hot_vin_low
   signoff sim build/crossings/crossing.toml bias codes --corner tt,tt_wcs,tt_bcs -j 2 --out build/crossings/passives
   signoff sim build/crossings/crossing.toml vin_ramp --corner tt_vin_high,slow_cold_vin_high,fast_hot -j 2 --out build/crossings/vin_ramp

The target exits non-zero when any row is missed or gives no value, after every run is done.

Results
-------

The figures below come from ``make crossings SWEEP_JOBS=1`` at commit 25a72f9, on the circuit of commit
c0378ec, with ldo_core extracted from its layout and every other block as its schematic. The whole target
took 11 min 37 s of wall time on one core, and it exited non-zero because of the stress row.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Bench
     - Figures
     - State
   * - ss, −40 °C, VIN 3.6 V, DVDD 1.08 V
     - bias (EN shifter and bias)
     - READY rises once, 0.247 us after EN; bias current 1.466 uA settled
     - met (bias_startup)
   * - ss, −40 °C, VIN 3.6 V, DVDD 1.08 V
     - codes (trim shifters and divider)
     - code 0 at −11.255 %, code 31 at +10.494 %, LSB 0.7005 %, worst step 0.033 LSB, monotonic
     - met (trim_range_low, trim_range_high)
   * - ss, −40 °C, VIN 3.6 V, DVDD 1.08 V
     - comparator, 30 samples
     - σ 1.159 mV, every sample inside the bench's bracket
     - met (comparator_offset, at most 4 mV)
   * - ss, −40 °C, VIN 3.6 V, DVDD 1.08 V
     - stress
     - 3.677 V between two terminals, 0.077 V of rail excursion
     - **missed** (stress_terminal_voltage, at most 3.6 V); rail row met
   * - ff, 85 °C, VIN 1.8 V
     - regulation at 0 and 10 mA
     - 1.2084 and 1.2057 V
     - met (function_corners, 1.17 to 1.23 V)
   * - typical transistors, typical passives
     - bias, codes
     - bias current 2.046 uA; code 0 at −11.242 %, code 31 at +10.499 %
     - met
   * - typical transistors, wcs passives
     - bias, codes
     - bias current 1.833 uA (0.90 of typical); code 0 at −11.244 %, code 31 at +10.498 %, worst step
       0.026 LSB
     - met
   * - typical transistors, bcs passives
     - bias, codes
     - bias current 2.313 uA (1.13 of typical); code 0 at −11.236 %, code 31 at +10.499 %, worst step
       0.031 LSB
     - met
   * - VIN ramp to 3.6 V with DVDD at 0 V
     - vin_ramp
     - see below
     - EN_HV stays low and the regulator stays off

The comparator sits on DVDD alone, and the stress bench already runs at VIN 3.6 V at slow_cold, so both give
the figures of the slow_cold corner itself (the stress row stands in the pending list with the same 3.677 V).
The bias current stays inside the 0.6 to 1.6 times of typical that the bias generator is designed for.

In the VIN ramp, VIN rises from 0 to 3.6 V in 10 us, from 1 us on, with DVDD and every logic pin at 0 V, and
then holds for 10 us. The deck also ramps a second supply into the six level shifters alone, with the same inputs, for
comparison.

.. list-table::
   :header-rows: 1

   * - Corner
     - EN_HV peak
     - READY peak
     - VOUT peak
     - VIN current peak
     - Shifters alone
     - VIN current at rest
   * - tt, VIN 3.6 V
     - 0.037 V
     - 0.194 V
     - 0.075 V
     - 11.4 uA
     - 0.18 uA
     - 0.93 uA
   * - slow_cold, VIN 3.6 V
     - 0.047 V
     - 0.246 V
     - 0.085 V
     - 15.5 uA
     - 0.29 uA
     - 2.64 uA
   * - fast_hot
     - 0.028 V
     - 0.145 V
     - 0.081 V
     - 15.4 uA
     - 0.11 uA
     - 0.34 uA

EN_HV stays low and the regulator stays off at every corner. The macro still draws a VIN current peak 50 to
140 times that of the shifters alone, though 3 to 7 times smaller than on commit 498e4be. Its device was not
traced again on this circuit.

Earlier runs
------------

The crossings were first run on the schematic of commits 2b3833b and 428d00e, and again with the extracted
core on commit 498e4be. Those runs found three faults, since mended:

- At ss, −40 °C and VIN 3.6 V the disabled operating point failed, so the bias and stress benches gave no
  value. The disabled benches now start from a ramped power-up (see the operating point notes).
- The comparator's offset at slow_cold was σ 7.02 mV over 29 samples, with one sample outside the bench's
  bracket, because its latch decided ahead of its input pair. A preamplifier now sits ahead of the latch.
- In the VIN ramp the EN level shifter woke with EN_HV high, so the regulator turned on with DVDD absent.
  XM27 in the bias, a gate capacitance from EN_HVB to VIN, now balances the shifter's latch.

On commit 498e4be the VIN ramp drew 82, 45 and 67 uA from VIN at its peak, against 11.4 to 15.5 uA now.
