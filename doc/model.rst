Verilog-A model of ldo
======================

The model (model/ldo.va, module ``ldo``) has the pins of the macro and is compiled by OpenVAF with
``make model`` into build/ldo.osdi. In ngspice it is an ``N`` instance of a ``.model`` card of type ``ldo``.
It is continuous-time only. A second module, ``ldo_pushing`` in model/pushing.va, turns VOUT ripple into
carrier deviation.

Equations
---------

The code is read from TRIM[4:0] by smooth thresholds at DVDD/2, and EN the same way. The target is

   V_target = VREF_SS · G16 · (1 + LSB · (code − 16)) + V_off

where VREF_SS is VREF through a first-order soft start (tss, 2.5 us) that is discharged while EN is low.
The error that the regulation loop integrates is

   e = V_target − Rout · I_pass − VOUT

so Rout carries the load regulation. The loop has two states. The command w integrates the error with the
regulation crossover fu, dw/dt = 2π · fu · e. The pass control u follows w − VOUT + kft · VIN through the second
pole f2 = p2_0 + kp2 · I_pass. The pass current I_pass is the solution of x(I) = u, where x is the
characteristic whose slope is 1 / gm(I), with gm(I) = gm0 + gmax · I / (I + ic). I_pass flows from VIN into
VOUT. The load capacitance is outside the model, so with the 50 pF of the benches the fast loop
gm / (s · C_L) / (1 + s / 2πf2) crosses near the transistors' drain-loop crossover, and the regulation
loop crosses at fu.

Supply ripple reaches VOUT through kft, a feed-through into the pass control, divided by the loop:

   VOUT / VIN = kft · L / (1 + L · (1 + 2π · fu / s)),   L = gm / (1 + s / 2πf2) / (s · C_L)

With EN low the pass current is switched off and VOUT is pulled to ground through roff (10 kΩ).
CMP_OUT is driven to DVDD through rcmp when VOUT · (1 − LSB/2) is below VTARGET. It has no clock, so it
shows the comparator's decision at every instant. TRIM_MODE and CMP_CLK are plain terminals.

The pushing module gives the deviation in hertz as a voltage on its DEV pin (1 V per Hz):

   Δf = kpush · (VOUT − VOUT_mean)

where VOUT_mean is VOUT through a 1 kHz low-pass, so only ripple moves the carrier. kpush defaults to
1 MHz/V. This is a placeholder, since the VCO's supply pushing has not been given yet, and every
deviation quoted below scales with it.

Model bench
-----------

The ``model`` bench (``python3 -m ldo_measure.model``) runs at its own corner on the transistors, with the
drawn core extracted and every other block as its schematic. It runs these decks in the run folder:

.. list-table::
   :header-rows: 1

   * - Deck
     - Content
     - Gives
   * - dc
     - operating points at codes 0, 16 and 31 at 1 mA, and at 0 and 10 mA at code 16, from the trim
       bench's held-code deck, with a 1e14 Ω shunt tried first, then 1e12 Ω, then none
     - G16, LSB, Rout
   * - loop_0ma, loop_0.1ma, loop_1ma, loop_10ma
     - Tian's breaks at the feedback input and at the pass drain, as in the loop bench
     - fu, and gm and f2 at each load
   * - loop_10ma
     - VIN ripple at 10 mA, and the bench's load capacitor bank on its own node
     - kft, C_L
   * - step_transistor, step_model
     - 0.1 to 10 mA with a 100 ns edge at 0.3 us, run to 2 us, same load and 50 pF bank
     - undershoot of each
   * - ripple_model
     - the model with the pushing module, VOUT at 1 mA, and VIN ripple at 10 mA
     - model PSRR, pushing deviation

fu is the median of the regulation loop's crossovers at the four loads. At each load the drain return
ratio times j·ω·C_L is fitted by gm · (1 + 2π·fu/s) / (1 + s/2πf2) in log magnitude and phase over 0.2 to
3 times its crossover, and a fit with an RMS residual above 0.25 stops the bench. gm0, gmax and ic are
then fitted to the four values of gm, and p2_0 and kp2 to the four values of f2 by a straight line.
Rout is the slope of a straight line through VOUT at 0, 1 and 10 mA. G16 and LSB come from a straight line
through the target at the three codes (VOUT plus Rout times 1 mA). kft is chosen so that the model's
PSRR at 10 kHz and 10 mA equals the transistors'. The fitted card is written to ldo_fitted.spice and, with
the values at each load, to ldo_fitted.json in the run folder.

The bench prints ``undershoot_error_mv`` (the figure of the specification's row), the two undershoots,
each step's CPU seconds, the CPU seconds of every simulation of the run, the PSRR of both at 10 kHz and
1 MHz, VOUT at 1 mA on both, the fitted parameters and ``pushing_deviation_hz``, the deviation for 10 mV
of VIN ripple at 1 MHz.

Results
-------

The figures below come from ``signoff sim signoff/ldo.toml model --corner X --out build/sim_model_X`` for
each corner, with the drawn core extracted and the other blocks as schematics.

RESULTS_TABLE

Known limits
------------

The model misses the specification's 15 mV agreement on undershoot by a wide margin at every corner. The
transistors reach their lowest VOUT about 15 ns into the edge and recover while the load is still rising,
because the transient driver pulls the pass gate down once the error passes its dead zone. At the
operating point where the loops are broken the driver sits inside its dead zone, so neither AC break
sees it, and the fitted model has only the proportional fast path and the slow regulation integrator.
Its pass current then needs an error of about gm-weighted 0.4 V to reach 10 mA, and its undershoot is
three to four times the transistors'. A driver term (an AC-coupled error beyond a dead zone, integrated
into the pass control) was tried by hand at tt with gains of 8e5 to 3e7 A/(V·s). It gave undershoots of
46 to 297 mV, one run stuck near 1.3 V, and no value came from a block simulation, so it was left out.
A driver characterised by its own block simulation (ldo_pass with its VOUT pin stepped and its gate
held) is the open step.

Further limits:

- The regulation integrator is ideal, so the model has no DC line regulation and no finite DC loop gain.
- The drain loop of the transistors is flat near 2.6 mS from 1 to 100 kHz at 1 and 10 mA, while the model's
  fast path rises as 1/f there, so the model's drain return ratio is too high below the regulation
  crossover. The regulation loop and the 10 kHz PSRR are right by construction.
- The model's PSRR at 1 MHz is 3.6 to 4.0 dB better than the transistors'.
- The sign of kft is taken positive (more VIN gives more pass current). The fit uses only its magnitude.
- The pass current can sink only a few tens of microamperes (the floor of the gm law), and the release
  edge and overshoot were not compared.
- The comparator output is not clocked, and the driver's large-signal limit, start-up order and
  dropout at low VIN are not modelled.

Fault
-----

tests/faults/pass_miller_cap_size.patch draws the pass device's gate-to-drain capacitor 44.7 µm square
instead of 14.1 µm (3 pF instead of 300 fF). Applied to a copy of the project, ``signoff sim
signoff/ldo.toml loadstep psrr --corner tt`` gave a peak of 1.3241 V against the 1.32 V of the
load_step_peak row (clean 1.3069 V), undershoot 132.3 mV and PSRR at 10 kHz 41.1 dB. The model bench at
tt on the same copy stopped with "at 0 mA: the fast path fits its drain loop with an RMS residual of
0.395, above 0.25". The drain crossovers it had measured were 1.39, 5.02, 14.37 and 22.09 MHz at 0, 0.1,
1 and 10 mA, against 2.88, 11.23, 29.32 and 56.68 MHz on the clean circuit, and gm fell from 12.2 to
3.5 mS at 1 mA. The [[fault]] entry in signoff/ldo.toml names load_step_peak.
