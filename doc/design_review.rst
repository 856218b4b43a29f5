Design review
=============

The plan was reviewed before any circuit was designed, by reading and hand calculation, and the first whole
circuit was reviewed again from its netlists and simulations at tt. Each finding is kept here with its fix and
the bench or run that covers it. A bench marked *exists* is in the sign-off configuration and runs in CI; one
marked *pending* is not built yet and stands in the pending list of the sign-off configuration.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Driver detectors idling at 2 uA add about 0.2 mS into the gate node at 0 mA and cut the phase margin
       to 19 to 35 degrees
     - serious
     - Class-B outputs resting near zero behind a dead zone, resting gain into the gate below gm_EA·β / 5
     - loop bench, phase_margin at 0 mA (exists)
   * - 2
     - Cascode-node pole near the no-load output pole costs about 25 degrees at 0 mA
     - serious
     - About four times an input device's current in each cascode branch
     - loop bench at 0 mA (exists)
   * - 3
     - Output pole at fast_hot near 1.3 MHz, lower than planned
     - serious
     - Crossover near 0.5 MHz at no load from a constant-gm tail, and a load-proportional tail share
     - loop and psrr benches at every corner (exist)
   * - 4
     - A 10 mA step with 100 ns edges uses the 6 pC deficit budget in 11 ns
     - serious
     - Transient driver beside the error amplifier
     - loadstep bench (exists)
   * - 5
     - A sink at VOUT on release removes about 100 pC, nearly 2 V on 50 pF
     - serious
     - No sink. The overshoot side pulls the gate up
     - loadstep bench release edge, startup_peak (exist)
   * - 6
     - The SAR keeps the code below the target, up to 1 LSB low
     - serious
     - Trim-only attenuator of 1 − LSB/2 in the comparator
     - trim bench (exists)
   * - 7
     - Code 31 sits exactly on the +10 % limit
     - serious
     - LSB 0.70 %, code 0 at −11.2 % and code 31 at +10.5 %
     - codes bench (exists)
   * - 8
     - Soft-start released at EN slams the gate when READY comes late
     - serious
     - VREF_SS held at ground and the gate at VIN until READY
     - startup bench, which also prints VREF_SS at release (exists)
   * - 9
     - Devices on VIN see 3.6 V against the kit's gate rating
     - serious
     - Gate floor, clamped VIN-side logic, hv NMOS of L ≥ 0.6 um where Vgs can exceed 1.8 V
     - stress bench (exists; the rail excursion row is met and the terminal row is missed and pending, see
       the stress note)
   * - 10
     - One clock on both SAR and comparator uses a decision two steps old
     - minor
     - trim_sar drives cmp_clk as the inverted clock while busy
     - trim bench (exists); logic bench, which checks cmp_clk against the inverted clock while busy (exists)
   * - 11
     - A VIN ramp with DVDD absent enables at random
     - minor
     - Shifter latch with skewed keepers wakes with its output low
     - VIN ramp with DVDD at 0 V, outside CI (crossing note; EN_HV stays below 0.2 V at every corner
       once XM27 balances EN_HVB)
   * - 12
     - CI time of the trim bench and the mismatch samples
     - minor
     - One nested DC sweep per temperature, and the nominal case only in a mismatch sample
     - CI wall time in the README (exists)

Review of the first circuit
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - Broken at the pass drain, the loop has 32 and 28 degrees at 1 and 10 mA from an inner cascode Miller
       loop, while the regulation loop broken at the feedback input has 86 and 83 degrees
     - serious
     - Measure both return ratios from 1 Hz and count the smaller; damp the inner loop
     - loop bench (exists)
   * - 14
     - The unbounded 20x driver outputs fire a 45 to 58 MHz limit cycle, VOUT 0.2 to 3.2 V
     - serious
     - Driver linear above its dead zone, bounded only as a large-signal limit, damped by the Cc path
     - loadstep bench (exists; the limit cycle is gone, and the driver of load step attempt 9 meets the
       row at tt and slow_cold on the schematic; see the README for the extracted run)
   * - 15
     - The error amplifier alone undershoots 308 mV
     - serious
     - About 83 mS from VOUT to the pass current within 10 to 20 ns
     - loadstep bench (exists)
   * - 16
     - An EN edge raises READY before the bias runs, and at slow_cold READY falls again at 2.5 us
     - serious
     - READY from the bias current itself, rising once
     - bias bench (exists), which counts READY's rising edges and reads the EA reference current at the
       first; the note on READY from the bias current; core_startup of the drawn core
   * - 17
     - The pass-current copy fed the reference diode, so the fold-node currents moved with load
     - serious
     - The copy's share goes into the tail and half into each folding sink
     - loop bench at 10 mA, which rejected the routed share as positive at DC; the share is out of the
       circuit, and the run broken at the copy's drain is pending (load_adaptive_bias)
   * - 18
     - Folding sinks at Vds 0.13 to 0.22 V at slow_cold and 10 mA
     - serious
     - Cascode gate bias keeps the sinks at Vds ≥ Vdsat + 0.1 V
     - cascode bench (exists, cascode_sink_headroom met once XMnb2 went to L = 20 um); psrr bench at
       slow_cold (exists)
   * - 19
     - A detector node reaches 4.32 V during the limit cycle
     - serious
     - No two terminals of an hv device differ by more than 3.6 V, no node leaves the rails by 0.3 V
     - stress bench (exists; the rail excursion row is met and the terminal row is missed and pending, see
       the stress note)
   * - 20
     - The codes bench at slow_cold did not finish in 30 minutes, and two runs did not converge
     - serious
     - Codes and offsets from operating points, a DC path for every node in every mode; the disabled
       benches start from a power-up, and the enabled ones from a .nodeset guess (see the operating point
       notes)
     - CI wall time in the README; function_corners; comparator_offset; trim and start-up rows at every
       corner (exist)
   * - 21
     - The gate dips 50 ns after READY and kicks VOUT to 0.39 V before the ramp
     - minor
     - Order the gate release and the amplifier's first decision
     - startup bench (exists); VOUT still jumps to 0.5 to 0.76 V within 0.2 us of READY at tt, ahead of
       the ramp, and the case is pending (startup_order)
   * - 22
     - PSRR at 1 MHz near 29 dB
     - minor
     - A stretch row
     - psrr bench (exists)
   * - 23
     - Cc alone would need Cc / C_gate ≥ 5.5 for 120 mV
     - serious
     - The driver supplies the integral part and Cc damps it
     - loop, psrr and quiescent benches (exist)
   * - 24
     - A bounded relay-like driver limit-cycles on the double integrator of gate and load
     - serious
     - Linear driver with g_drv · gm_pass ≥ 8·10⁵ · C_gate and a delay within 3 ns
     - loadstep bench (exists)
   * - 25
     - The load-dependent tail moves the offset after trim by 0.5 % at 3σ
     - serious
     - The project's row offset_load_shift holds the 3σ change from 1 to 10 mA within 0.25 %
     - offset bench, load_shift_pct (exists)
   * - 26
     - A cascode branch starves while one input takes the whole tail in a slew at 10 mA
     - serious
     - Each cascode branch carries more than the whole 10 mA tail current at no load
     - cascode bench (exists)
   * - 27
     - READY 8.3 us late at 0.6x bias leaves start-up at 20 us
     - minor
     - READY within 2 us of EN at every corner
     - bias bench, READY within 2 us of EN at every corner (exists); startup bench at slow_cold (exists)
   * - 28
     - The cascode-node pole decides the undershoot: 78 to 89 mV at 80 MHz, 129 to 144 mV near 10 MHz
     - serious
     - Cc / C_gate of 3 to 4, output-side cascode pole at 20 MHz or above
     - loadstep bench at every corner (exists)

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Case
     - State
   * - 1. The offset that trim removes at 1 mA moves with load, so the trimmed error grows at 10 mA
     - The offset bench prints load_shift_pct, the change of VOUT from 1 to 10 mA at a fixed code in each
       mismatch sample, and the project's row offset_load_shift holds its 3σ band within 0.25 %. With the
       load-proportional tail share of the first amplifier it gave −0.242 to +0.029 % at tt (30 samples) and
       −0.337 % at slow_cold (10 samples), so the case held at slow_cold. The present amplifier has no share,
       and gives −0.158 to −0.120 % at tt. At slow_cold its mismatch operating points fall back to
       ngspice's transient operating point, so the slow_cold run is pending.
   * - 2. Cascode branches starve at 10 mA and slow_cold
     - The cascode bench prints each cascode branch's current and the folding sinks' headroom. In the first
       amplifier the copy fed the reference diode, so the branches grew with load (27.5 uA against a
       10.6 uA tail at slow_cold and 10 mA) and the case did not hold for the circuit as built. The present
       amplifier has no share, so its tail stays constant. With the NMOS cascode gate bias raised the sinks
       sit 0.15 V above Vdsat at slow_cold, and the row cascode_sink_headroom is met.
   * - 3. The code seen after done must be the trim result, not the fuses
     - Handled in trim_sar: code shows the trial register while busy or done and the fuse pins otherwise, and
       reset clears done without a clock.

Review of the whole macro with its core drawn
---------------------------------------------

The macro with ldo_core drawn and extracted was reviewed from its netlists and from probes at tt and at the
corners each finding names. Findings 36 to 39 and 41 concern the model, the logic and the documents.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 29
     - Phase margin at 1 and 10 mA on the extracted core: 38.3 to 48.1 degrees, the inner Cc loop crossing
       above the cascode-node pole
     - serious
     - 800 fF from gate to drain beside Cc, a path into the gate with no pole (loop attempt 8)
     - phase_margin and phase_margin_light_load, every corner (exist)
   * - 30
     - Undershoot at fast_hot decided in the first 15 ns, with the gate still 87 mV down at 10 ns
     - serious
     - Detectors at twice the current, so PULLD reaches conduction within a few ns (load step attempts 11
       to 13), and the undershoot sink's gate coupled to VOUT, so its margin over the detector holds the
       pull-down off at rest without widening the dead zone (attempts 15 to 18)
     - load_step_undershoot every corner; load_step_undershoot_mismatch, 10 samples at fast_hot (exist)
   * - 31
     - A falling VOUT far above target keeps the pull-down on, so VOUT returns at 0.13 V/us
     - serious
     - Pull-down inhibit from a comparator of VFB against VREF_SS, acting on the output's source and
       leaving PULLD on its clamp (pull-down inhibit note)
     - recovery_time every corner (exists); dc_second_state closed with the recovery trace
   * - 32
     - SU, EN_HV and a divider mux switch above VIN at the enable edge and the DVDD ramp
     - serious
     - Current limiters on the READY and SRB pull-ups, XCkn from KICK to NB, XCps from SU to PB and SU's
       track moved, all drawn (stress note); 3.663 to 3.677 V remain against 3.6 V with XM23 taken out
     - stress_terminal_voltage every corner (exists, pending)
   * - 33
     - VOUT jumps to 0.54 V at EN and falls back before following the ramp
     - serious
     - The pull-up is held off while VFB lies 40 mV below VREF_SS (start-up order note); the jump at READY
       remains, from CASC near ground as the sinks start, and XM23, which ended the bias kick, was taken
       out because the operating points failed with it
     - startup_dip at 0 and 10 mA, every corner (exists, pending); core_bias_startup (exists)
   * - 34
     - Comparator offset 7.02 mV at ss, -40 C, DVDD 1.08 V, its latch deciding
     - serious
     - Resistively loaded preamplifier ahead of the latch, powered in trim mode only (comparator corners
       note)
     - comparator_offset at tt, comparator_offset_corners at slow_cold and fast_hot (exist)
   * - 35
     - PSRR at 10 kHz with no load 4 dB inside 40 dB at tt
     - minor
     - A project row at 0 and 1 mA; missed at fast_hot with no load (light-load PSRR note)
     - psrr_10khz_light_load every corner (exists, pending at fast_hot)
   * - 36
     - The model's load step 36 to 44 mV from the transistors'
     - serious
     - The pass gate as the model's own node, fed by the driver, the Cc path, the gate-drain capacitance and
       the amplifier, with the driver fitted to free-gate runs along the step's open-loop parabola (model
       notes, single fast-path note)
     - model_undershoot every corner (exists); the model bench prints the drain loop as a check
   * - 37
     - The pushing figures rest on a magnitude-only fit of PSRR at 10 kHz
     - serious
     - A complex supply path fitted from a block run with VOUT held and VIN rippled, and the amplifier's
       output conductance in place of a series output resistance; the datasheet quotes the deviation from
       the transistors' PSRR with K_push as the one input
     - the project row model_psrr at 10 kHz, 100 kHz and 1 MHz, every corner; the noise bench's printed
       figures
   * - 38
     - The logic bench checks against its own linear law, and the flow's slacks are not the paths they name
     - serious
     - A d_cosim deck that trims the compiled model with trim_sar at each corner's card and at the ends of
       the trim range; the fuse-to-code path declared false and a clock-gating check on the CMP_CLK gate
       (trim logic notes)
     - logic_bench, flow_setup_slack and flow_hold_slack (exist)
   * - 39
     - No fault moves a figure of the model
     - serious
     - The detector's fast branch, which stands for its bypass capacitor, left out of the model while the
       bench still fits it
     - the fault model_detector_bypass on model_undershoot; the circuit faults stay
   * - 40
     - Mirror loads 6.0 um apart, no guard ring round the bias generator, command benches unaware of the
       view they load
     - minor
     - Loads on a common centroid with end dummies, a p+ ring round the bias row, a view check in the trim
       and model benches (layout note, core view note)
     - LVS and core_bias_startup in the core's sign-off (exist); the benches' own check
   * - 41
     - The README and the datasheet gave the comparator offset rows as coming from the extracted core, though
       the comparator bench simulates the comparator's schematic alone. The layout note kept figures of
       earlier circuits, and the datasheet and the layout note read as records of runs
     - minor
     - Every figure names its source as run and its run, stale figures are replaced by a run on the present
       circuit or dated by their own, and the datasheet and the layout note are written as a user guide
     - README, datasheet, layout note and model notes
   * - 42
     - A load-proportional sink and source on the gate would carry their mismatch into VOUT
     - serious
     - No load-dependent DC current crosses the gate node or the fold nodes; none was built
     - offset_load_shift at tt, offset_load_shift_corners at slow_cold and fast_hot (exist, pending at the
       outer corners)
   * - 43
     - The same branch would close its own loop of gain 0.5 to 1.3 from the gate
     - serious
     - No load-adaptive path was built, since the margin holds without one
     - phase_margin (exists)
   * - 44
     - Extra current in the Cc cascode would take the sinks' headroom at slow_cold
     - serious
     - No extra DC current in the Cc cascode
     - cascode_sink_headroom at 10 mA, slow_cold (exists)
   * - 45
     - A pull-down gated by the error sign sits at its threshold and is disarmed in half the samples
     - serious
     - The inhibit's threshold lies 23 mV on VFB above VREF_SS, beyond the amplifier's own offset; a 6 mV
       threshold failed 4 of 10 samples (pull-down inhibit note)
     - load_step_undershoot_mismatch; recovery_time (exist)
   * - 46
     - Releasing the gate late leaves VOUT 0.2 to 0.27 V behind the ramp
     - minor
     - Not built: the gate is still released at READY, and the jump comes from CASC (start-up order note)
     - startup_dip (exists, pending)
   * - 47
     - XCm at 800 fF closes the margin and costs 9 mV of undershoot at fast_hot
     - serious
     - Kept, with the driver's onset winning the undershoot back
     - phase_margin; load_step_undershoot; load_step_peak (exist)
   * - 48
     - Cascode branch and Cc buy about 4 mV each
     - serious
     - Not needed: the doubled detectors gave 105.9 mV at fast_hot with the present branch and Cc
     - load_step_undershoot; quiescent_current (exist)

Crossings of the ranges
-----------------------

Two crossings that the specification's ranges allow, beyond the three corners, were found to miss a limit.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 49
     - Fast transistors, -40 °C, 3.6 V: a 0.5 µs disable takes VOUT to 1.94 V, as the kick overcharges
       IBIAS_N
     - serious
     - XRline filters XM5's gate against the kick, and XM28 empties IBIAS_N while disabled (overshoot note)
     - reenable_peak_fast_cold, reenable_peak (exist)
   * - 50
     - Slow transistors, 85 °C, VIN 1.8 V: load-step undershoot 120.4 mV into 50 pF
     - serious
     - Pass device at 0.45 µm instead of 0.5 µm, so its light-load gate charge is smaller (hot load-step note)
     - load_step_undershoot_fine (exists)
