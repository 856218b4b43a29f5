berth-trim-ldo datasheet
========================

berth-trim-ldo is a capacitor-less low-dropout regulator for IHP SG13G2. It turns a battery rail of 1.8 to
3.6 V into a trimmed 1.20 V for the frequency synthesizer of an FSK transceiver, at 0 to 10 mA into the
50 pF that the load brings on chip. A folded-cascode error amplifier drives the pass gate, Cc from VOUT into
the amplifier's NMOS cascode source compensates the loop, and a transient driver beside the pass device
answers fast load steps. A 5-bit divider trim, set once in production by an on-chip successive-approximation
controller, removes the untrimmed offset.

Unless a line says otherwise, every figure in this datasheet comes from the CI run of commit 7a23708
(``signoff run signoff/ldo.toml``, into build/signoff/ldo), in which the pass device XMpass is 1200 µm wide
and 0.45 µm long. In that run ldo_core (error amplifier, bias and Cc) is drawn and extracted and every other
block is its schematic. The comparator rows simulate the schematic of ldo_comparator alone, the logic rows
trim_sar's RTL in Icarus and the flow rows the routed trim_sar. The corners are tt (VIN 3.3 V, 27 °C),
slow_cold (ss, 1.8 V, −40 °C, wcs passives, DVDD 1.08 V) and fast_hot (ff, 3.6 V, 85 °C, bcs passives,
DVDD 1.32 V).
Figures marked *model* come from the Verilog-A model, described in the model notes.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - VIN
     - supply
     - 1.8 to 3.6 V
     - battery input
   * - VOUT
     - output
     - 1.20 V
     - regulated output, 0 to 10 mA, 50 pF on chip
   * - GND
     - ground
     - 0 V
     -
   * - DVDD
     - supply
     - 1.08 to 1.32 V
     - logic supply for the pins, level shifters and trim comparator
   * - VREF
     - input
     - 0.6 V
     - reference, capacitive load only
   * - EN
     - input
     - DVDD
     - enable, active high
   * - TRIM[4:0]
     - input
     - DVDD
     - tap code, 16 is nominal, a higher code raises VOUT
   * - TRIM_MODE
     - input
     - DVDD
     - high while the trim controller is busy, turns on the comparator's attenuator
   * - VTARGET
     - input
     - 1.200 V
     - trim target, forced by the tester
   * - CMP_CLK
     - input
     - DVDD
     - comparator clock, evaluates while high
   * - CMP_OUT
     - output
     - DVDD
     - high when VOUT · (1 − LSB/2) was below VTARGET at the last evaluation

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - VIN
     - 1.8 to 3.6 V
   * - DVDD
     - 1.08 to 1.32 V
   * - VREF
     - 0.600 V
   * - Junction temperature
     - −40 to 85 °C
   * - Load current
     - 0 to 10 mA, steps of 0.1 to 10 mA with edges of 100 ns or slower
   * - Load capacitance
     - 50 pF on chip, brought by the load

Using the regulator
-------------------

Apply VIN and DVDD with EN low, and drive VREF with 0.600 V. VREF sees a capacitive load only. Drive
TRIM[4:0] with the blown fuse code, or with 16 before the part is trimmed. Keep TRIM_MODE and CMP_CLK low in
normal operation, so the comparator's attenuator draws no current from VOUT.

When you raise EN, the bias generator starts and raises its internal READY, which releases the soft-start.
VOUT then follows the soft-start ramp and settles within the start-up time given under Electrical
characteristics. VOUT first jumps at READY and falls back before it follows the ramp (see Limitations), so
your load should not rely on VOUT until 20 µs after EN. When EN falls and rises again, VOUT rises back to
its settled value; the re-enable figures under Electrical characteristics hold after EN was low for 0.1, 0.5
or 3 µs.

The load may draw 0 to 10 mA with its 50 pF on chip, and it may step between 0.1 and 10 mA with edges of
100 ns or slower. The load-step figures under Electrical characteristics hold for that step with 100 ns
edges. Faster edges are outside the operating conditions.

Trim procedure
--------------

You trim each part once in production at 27 °C, VIN 3.3 V and a 1 mA load.

1. Enable the regulator and wait 20 µs for start-up.
2. Force 1.200 V on VTARGET and raise start of the trim controller for one clock period. The controller
   raises TRIM_MODE (busy), which switches in the comparator's attenuator of 1 − LSB/2. start is a level, so
   you must take it low again before done rises, or a new trim begins at the next clock edge.
3. The controller steps TRIM[4:0] from the MSB down at 100 kHz. The comparator decides 5 µs after each step,
   and the controller keeps or clears each bit from CMP_OUT. Six cycles (60 µs) give the code nearest
   1.200 V.
4. After done rises, read TRIM[4:0] and blow it into the fuses. code shows the result while busy or done is
   high.
5. Reset the controller. done clears without a clock, and code then shows the fuse pins, so you can read the
   blown code back through the same path.

The trim bench runs this procedure on the whole regulator (extracted core, trim_sar's RTL in the loop
through d_cosim). In the CI run of 7a23708 it returned a code of the pair that straddles 1.200 V at every
corner, with VREF at 0.600 V and with VREF moved by ± 7.5 %. The error of the trimmed VOUT is given under
Electrical characteristics.

Electrical characteristics
--------------------------

Every figure in this table comes from the extracted core, except the comparator offset, which comes from the
schematic of ldo_comparator alone. The load-step figures hold for a step from 0.1 to 10 mA and back with
100 ns edges into 50 pF. The hot, low-supply undershoot is the rising edge of that step at a crossing that
no corner holds, and the hot load-step note describes its bench.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - tt
     - slow_cold
     - fast_hot
     - Limit
   * - VOUT, untrimmed code 16
     - 1 mA
     - 1.2079 V
     - 1.2035 V
     - 1.2116 V
     - 1.17 to 1.23 V
   * - VOUT error after trim
     - VIN 1.8 to 3.6 V, 0 to 10 mA, −40 to 85 °C, VREF ± 7.5 %
     - 1.002 %
     - 0.905 %
     - 0.715 %
     - 2.5 %
   * - Quiescent current
     - no load
     - 96.0 µA
     -
     -
     - 120 µA
   * - Load-step undershoot
     - 0.1 to 10 mA, 100 ns edges
     - 88.7 mV
     - 90.9 mV
     - 94.0 mV
     - 120 mV
   * - Load-step undershoot over mismatch
     - the same step, 10 samples at fast_hot
     -
     -
     - 96.5 mV
     - 120 mV
   * - Load-step undershoot, hot, low supply
     - the rising edge into an ideal 50 pF, slow transistors at 85 °C and 1.8 V, time steps of 0.25 ns
     -
     - 114.1 mV
     -
     - 120 mV
   * - Load-step peak
     - either edge of the same step
     - 1.276 V
     - 1.299 V
     - 1.292 V
     - 1.32 V (project)
   * - Load-step settling to 1 %
     - either edge of the same step
     - 0.24 µs
     - 0.29 µs
     - 0.27 µs
     - 5 µs
   * - PSRR
     - 10 kHz, 10 mA
     - 49.6 dB
     - 46.0 dB
     - 50.7 dB
     - 40 dB
   * - PSRR
     - 1 MHz, 10 mA
     - 11.9 dB
     - 10.8 dB
     - 12.4 dB
     - 30 dB (stretch, missed)
   * - Phase margin, smaller of two breaks
     - 0 / 0.1 / 1 / 10 mA
     - 77 / 74 / 55 / 55°
     - 79 / 69 / 54 / 61°
     - 74 / 78 / 57 / 54°
     - 45°
   * - Start-up to 2 %
     - from EN, 10 mA
     - 10.7 µs
     - 13.5 µs
     - 8.9 µs
     - 20 µs
   * - Start-up peak
     - 0 and 10 mA
     - 1.209 V
     - 1.203 V
     - 1.217 V
     - 1.32 V
   * - Start-up peak, fast and cold
     - fast transistors at −40 °C, 3.6 V, 0 and 10 mA
     -
     -
     - 1.210 V
     - 1.32 V
   * - Peak after re-enable
     - EN low for 0.1, 0.5 or 3 µs once VOUT has settled
     - 1.209 V
     - 1.203 V
     - 1.217 V
     - 1.32 V
   * - Peak after re-enable, fast and cold
     - the same at fast transistors, −40 °C, 3.6 V
     -
     -
     - 1.210 V
     - 1.32 V
   * - Trim range
     - code 0 / code 31
     - −11.24 / +10.50 %
     - −11.25 / +10.49 %
     - −11.24 / +10.50 %
     - beyond ± 10 %
   * - Trim step (LSB)
     - mean of codes 0 to 31
     - 0.700 %
     - 0.700 %
     - 0.700 %
     -
   * - Untrimmed offset, 3σ
     - 30 samples at tt
     - −1.71 to +2.91 %
     -
     -
     - ± 7.5 %
   * - VOUT change, 1 to 10 mA, 3σ
     - fixed code, 30 samples at tt
     - −0.109 %
     -
     -
     - ± 0.25 % (project)
   * - Comparator offset, σ
     - 30 samples, comparator schematic alone
     - 1.19 mV
     - 1.16 to 1.19 mV at slow_cold and fast_hot
     -
     - 4 mV
   * - Recovery to 2 %
     - VOUT released from 1.5 V, no load
     - 1.16 µs
     - 1.09 to 1.18 µs at slow_cold and fast_hot
     -
     - 5 µs (project)

Specification rows
------------------

The table gives every row of the specification with its limit, its worst figure over the corners and the
netlist that made it, from the CI run of 7a23708. The mismatch rows run at tt with their fixed seeds. The
units are those of the worst figures.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst figure
     - Source
     - State
   * - function_typical
     - at least 1.17, at most 1.23
     - 1.207946 V at tt
     - extracted core
     - met
   * - function_corners
     - at least 1.17, at most 1.23
     - 1.211583 V at fast_hot
     - extracted core
     - met
   * - vout_after_trim
     - at most 2.5
     - 1.0018 % at tt
     - extracted core
     - met
   * - vout_after_trim_mismatch
     - at most 2.5
     - 1.2775 % at tt sample 9
     - extracted core
     - met
   * - trim_code_typical
     - at least 1
     - 1 at tt
     - extracted core
     - met
   * - trim_code_offset_high
     - at least 1
     - 1 at tt
     - extracted core
     - met
   * - trim_code_offset_low
     - at least 1
     - 1 at tt
     - extracted core
     - met
   * - trim_range_low
     - at most -10
     - -11.2359 % at fast_hot
     - extracted core
     - met
   * - trim_range_high
     - at least 10
     - 10.4919 % at slow_cold
     - extracted core
     - met
   * - phase_margin
     - at least 45
     - 53.9053 deg at slow_cold iload=0.001
     - extracted core
     - met
   * - quiescent_current
     - at most 120
     - 95.994 uA at tt
     - extracted core
     - met
   * - load_step_undershoot
     - at most 120
     - 94.0038 mV at fast_hot
     - extracted core
     - met
   * - load_step_settling
     - at most 5
     - 0.289745 us at slow_cold
     - extracted core
     - met
   * - psrr_10khz
     - at least 40
     - 45.9742 dB at slow_cold
     - extracted core
     - met
   * - psrr_1mhz
     - at least 30
     - 10.7563 dB at slow_cold
     - extracted core
     - missed (stretch row)
   * - startup_time
     - at most 20
     - 13.5425 us at slow_cold iload=0
     - extracted core
     - met
   * - startup_peak
     - at most 1.32
     - 1.217063 V at fast_hot iload=0
     - extracted core
     - met
   * - bias_startup
     - at least 1
     - 1 at tt
     - extracted core
     - met
   * - offset_3sigma
     - at least -7.5, at most 7.5
     - 2.914544 % at tt, 3sigma of 30 samples
     - extracted core
     - met
   * - comparator_offset
     - at most 4
     - 1.194717 mV at tt, sigma of 30 samples
     - comparator schematic
     - met
   * - model_undershoot
     - at most 15
     - 1.82181 mV at fast_hot
     - model against extracted core
     - met
   * - logic_bench
     - at most 0
     - 0 at tt
     - RTL in Icarus
     - met
   * - logic_reset
     - at most 0
     - 0 at tt
     - RTL in Icarus
     - met
   * - flow_setup_slack
     - at least 0
     - 98.3528 ns at tt
     - routed trim_sar
     - met
   * - flow_hold_slack
     - at least 0
     - 0.1329 ns at tt
     - routed trim_sar
     - met
   * - flow_route
     - at most 0
     - 0 at tt
     - routed trim_sar
     - met

psrr_1mhz is a stretch row that gates nothing.

Behavioural model
-----------------

The Verilog-A model (model/ldo.va) has the pins of the macro. The model bench (``signoff sim signoff/ldo.toml
model --corner X``) fits its parameters at each corner from block runs of the transistors and compares the
model with the transistors on the same load step and the same supply ripple. The model notes give its
equations, the block runs and every fitted value. The figures below come from the model bench in the CI run
of commit 7a23708, the model's (*model*) beside the transistors' (extracted core).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - Undershoot of the 0.1 to 10 mA step with a 100 ns edge into 50 pF, *model* / transistors
     - 89.0 / 88.7 mV
     - 90.2 / 90.9 mV
     - 95.8 / 94.0 mV
   * - PSRR at 10 kHz, 10 mA, *model* / transistors
     - 49.7 / 49.6 dB
     - 45.7 / 46.0 dB
     - 49.9 / 50.7 dB
   * - PSRR at 100 kHz, 10 mA, *model* / transistors
     - 27.4 / 27.5 dB
     - 25.0 / 24.5 dB
     - 29.3 / 29.1 dB
   * - PSRR at 1 MHz, 10 mA, *model* / transistors
     - 11.9 / 11.9 dB
     - 10.3 / 10.8 dB
     - 12.8 / 12.4 dB

The model follows the transistors' undershoot within 1.9 mV and their PSRR within 0.82 dB at every corner,
and it runs the load step 45 to 72 times faster. Use it for system runs of the load step and the supply
ripple, not for the loop's phase margin, which its drain loop gives 7 to 12° lower than the transistors'.

Supply pushing and output noise
-------------------------------

The synthesizer's VCO turns VOUT ripple and noise into frequency error through its supply pushing K_push
(Hz/V), which you supply. For a ripple of amplitude v_r on VIN at frequency f the carrier deviation is

   Δf = K_push · v_r · 10^(−PSRR(f)/20)

With the transistors' PSRR at 10 mA from the model bench this gives, for 10 mV of ripple and
K_push = 1 MHz/V as an example:

.. list-table::
   :header-rows: 1

   * - Ripple frequency
     - tt
     - slow_cold
     - fast_hot
   * - 10 kHz
     - 33 Hz
     - 50 Hz
     - 29 Hz
   * - 100 kHz
     - 421 Hz
     - 593 Hz
     - 352 Hz
   * - 1 MHz
     - 2538 Hz
     - 2899 Hz
     - 2413 Hz

The deviation scales with K_push and with v_r. The module ldo_pushing (model/pushing.va) gives the same
figure from the model's VOUT in a system run.

VOUT's noise density comes from ``.noise`` on the extracted core with the other blocks as their schematics
(``signoff sim signoff/ldo.toml noise --corner tt,slow_cold,fast_hot`` into build/sim_noise in the CI run
of 7a23708, the noise notes). It is an estimate, because ngspice has no periodic noise analysis, and it
holds with the trim comparator's clock idle.

.. list-table::
   :header-rows: 1

   * - VOUT noise at 1 mA
     - tt
     - slow_cold
     - fast_hot
   * - 1 kHz
     - 864 nV/√Hz
     - 761 nV/√Hz
     - 951 nV/√Hz
   * - 10 kHz
     - 399 nV/√Hz
     - 366 nV/√Hz
     - 425 nV/√Hz
   * - 100 kHz
     - 312 nV/√Hz
     - 290 nV/√Hz
     - 330 nV/√Hz
   * - 1 MHz
     - 174 nV/√Hz
     - 138 nV/√Hz
     - 206 nV/√Hz
   * - 10 kHz to 1 MHz
     - 256 µV rms
     - 226 µV rms
     - 280 µV rms

The figures at 10 mA lie within 1 % of these, except at 1 MHz at slow_cold, where the density at 10 mA is
135 nV/√Hz, 2 % lower. A density v_n(f) gives the VCO a phase-noise sideband of about

   L(f) = 10 · log10((K_push · v_n(f))² / (2 f²))  dBc/Hz

so at K_push = 1 MHz/V and tt the regulator contributes about −91 dBc/Hz at 10 kHz and −138 dBc/Hz at 1 MHz
offset. This is an estimate from ``.noise`` and scales as 20 · log10 of K_push.

Trim controller
---------------

trim_sar's self-checking testbench (RTL in Icarus, ``signoff sim signoff/ldo.toml logic --corner tt``) runs
165 trim targets across the range and at fractions of an LSB, and its reset test leaves no output unknown. The
same bench then trims the Verilog-A model with trim_sar through d_cosim at each corner's fitted card, for VREF
at 0.600 V and at 0.600 V × (1 ± 0.075), and checks every returned code against the pair whose VOUT straddles
1.200 V. Every check passed (0 failures). Routed by the kit's stock OpenROAD flow at 1 MHz (10 times the trim
clock) with a 5 % derate, trim_sar has 98.353 ns of setup slack (the latch's Q to cmp_clk, at slow) and
0.133 ns of hold slack (clk to cmp_clk, at fast), and no routing violation (``signoff sim signoff/ldo.toml flow
--corner tt``). The fuse-to-code path is declared false, because the fuses are static in use, and the gate
that makes cmp_clk has a clock-gating check with 298.9 ns of setup and 0.315 ns of hold slack. The trim logic
notes give each path.

Curves
------

.. figure:: datasheet_load_step.png

   Load step from 0.1 to 10 mA and back with 100 ns edges into 50 pF (extracted core, CI run of 7a23708).

.. figure:: datasheet_model_step.png

   The same load step on the Verilog-A model (dashed) and on the transistors (solid), each at its corner
   (model fitted by the model bench at that corner, extracted core, CI run of 7a23708).

.. figure:: datasheet_start_up.png

   Start-up from EN at 10 mA (extracted core, CI run of 7a23708).

.. figure:: datasheet_psrr.png

   Supply rejection at 10 mA (extracted core, CI run of 7a23708).

.. figure:: datasheet_loop.png

   Return ratio at the pass drain at tt, with every loop closed through the pass device (extracted core,
   CI run of 7a23708).

.. figure:: datasheet_codes.png

   VOUT over the trim codes at tt and 1 mA (extracted core, CI run of 7a23708).

.. figure:: datasheet_noise.png

   VOUT's noise density at 1 and 10 mA from ``.noise``, an estimate (extracted core, the noise bench run by
   ``make plots`` in the CI run of 7a23708).

``make plots RUN=build/signoff/ldo`` draws these from a whole run, and the noise curve from a run of the noise
bench (it needs matplotlib). CI draws them into build/plots on every landing.

Area
----

The drawn core, ldo_core, covers 24,339 µm² (``signoff run signoff/core.toml`` in the CI run of 7a23708,
within its 25,000 µm² goal), and the layout notes give its floorplan.

.. figure:: ldo_core_layout.png

   ldo_core as drawn by ``make picture`` from the layout script of commit 7a23708.

The pass device, driver, divider, soft-start, level shifters and comparator are not drawn yet, so the
macro's area is an estimate. In the schematics of commit c0378ec these blocks hold about 18,500 µm² of device
area besides the pass device (W·L of every transistor, MIM capacitor and rppd resistor, with the level
shifter counted six times). In ldo_core the drawn area is 1.85 times the device area, so those blocks would
take about 34,000 µm², and the pass array (120 fingers of 10 µm at a finger pitch near 1.5 µm, with its
guard ring, estimated for the 0.5 µm channel of commit c0378ec) about 2,000 µm². The whole macro is
therefore estimated at about 60,000 µm², before the wiring between the blocks.

Limitations
-----------

The figures in this section come from the CI run of 7a23708 (extracted core) unless a line says otherwise.

- VOUT jumps at READY and falls back by up to 93.2 mV before it follows the soft-start ramp at tt, against
  the project's 10 mV (the start-up order note). With fast transistors at −40 °C and VIN 3.6 V the start-up
  bench printed a fall of 195.6 mV at no load, a crossing that the project's row does not judge.
- At VIN 3.6 V nodes of the macro leave the rails by 28 to 34 mV at the enable edge, and a device sees up
  to 3.635 V against the project's 3.6 V (the stress note).
- PSRR at 10 kHz with no load is 35.1 dB at fast_hot (43.5 dB at tt, 46.9 dB at slow_cold), below the
  project's 40 dB (the light-load PSRR note).
- After the release of the 10 mA load VOUT peaks at 1.299 V at slow_cold. In the CI run of 238a220, before
  the pass channel became 0.45 µm, it then fell to 1.142 V at slow_cold for about 20 ns before it settled.
  The CI run of 7a23708 prints no figure for that fall, and no row of the specification bounds it.
- The load shift from 1 to 10 mA over mismatch has no figure at slow_cold, where sample 8 of its 30 found
  no operating point. The posts of the 30 samples at fast_hot give −0.2655 % at the mean minus three sample
  standard deviations, and −0.2573 % at the worst sample, outside the project's ± 0.25 % (the load shift
  note).
- The Verilog-A model gives the loop's phase margin 7 to 12° lower than the transistors, and after the first
  100 ns of a load step it returns to its level more slowly than they do (the model notes).
- The supply-pushing gain is yours to supply. The figures here use 1 MHz/V as an example.
- Only ldo_core is drawn and extracted. The other blocks are simulated as schematics with estimated wire
  loads, and the macro's area is estimated.
- Long-term drift and ESD are not characterised, and the noise figures are estimates from .noise.
