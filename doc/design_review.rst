Design review
=============

The plan was reviewed before design by reading and hand calculation. The table keeps each finding with the
test or run that covers it. A run marked *pending* is not built yet and stands in the pending list of the
sign-off configuration.

.. list-table::
   :header-rows: 1

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Driver detectors idling at 2 uA add gain into the gate at 0 mA and cut phase margin
     - serious
     - Class-B outputs that rest at ground behind a dead zone of n·Vt·ln 2
     - loop bench, phase_margin at 0 mA (exists, tt run)
   * - Cascode-node pole too close to the no-load output pole
     - serious
     - About 4x an input device's current in each cascode branch
     - loop bench at 0 mA (exists; fast_hot pending)
   * - Output pole at fast_hot lower than planned
     - serious
     - Crossover near 0.5 MHz at no load from a constant-gm tail, adaptive share at load
     - loop bench at every corner (tt run; phase margin is missed at 1 and 10 mA)
   * - 10 mA step with 100 ns edges undershoots by hundreds of millivolts
     - serious
     - Transient driver with at least 100 uA of gate current within 5 ns
     - loadstep bench (exists)
   * - A sink at VOUT on release removes far too much charge
     - serious
     - No sink. The overshoot side pulls the gate up
     - loadstep release edge, startup_peak (both exist)
   * - SAR keeps the code below the target, up to 1 LSB low
     - serious
     - Trim-only attenuator of 1 - LSB/2 in the comparator
     - trim bench (pending)
   * - Code 31 sits exactly on the +10 % limit
     - serious
     - LSB 0.70 %, code 0 at -11.2 % and code 31 at +10.5 %
     - codes bench (exists; tt gives -11.22 % and +10.50 %)
   * - Soft-start released at EN slams the gate when READY comes late
     - serious
     - VREF_SS held at ground and the gate at VIN until READY
     - startup bench, which also prints VREF_SS at release (exists)
   * - Devices on VIN see 3.6 V against a 3.3 V gate rating
     - serious
     - Gate floor, clamped VIN-side logic, long hv NMOS
     - stress bench (pending; the pull-down has no gate floor yet)
   * - One clock on both SAR and comparator uses a stale decision
     - minor
     - trim_sar drives cmp_clk as the inverted clock while busy
     - trim bench and logic bench (both pending)
   * - VIN ramp with DVDD absent enables at random
     - minor
     - Shifter latch with skewed keepers wakes with its output low
     - VIN ramp with DVDD at 0 V (pending)
   * - CI time of the trim bench and the samples
     - minor
     - One nested DC sweep per temperature, nominal case only in samples
     - CI wall time in the README (pending)

Second review
-------------

.. list-table::
   :header-rows: 1

   * - Case
     - State
   * - 1. The offset that trim removes at 1 mA moves with load, so the trimmed error grows at 0 and 10 mA
     - Not built yet. The EA's sinks, loads and tail all scale with the adaptive share, which keeps their
       ratios. The row offset_load_shift is pending.
   * - 2. Cascode branches starve at 10 mA and slow_cold
     - Not built yet. The folding sinks scale with the same reference as the tail. The run at slow_cold is pending.
   * - 3. The code seen after done must be the trim result, not the fuses
     - Handled in trim_sar: code shows the trial register while busy or done and the fuses otherwise.
