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
   * - loop_0ma, loop_1ma, loop_10ma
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

fu is the median of the regulation loop's crossovers at the three loads. At each load the drain return
ratio times j·ω·C_L is fitted by gm · (1 + 2π·fu/s) / (1 + s/2πf2) in log magnitude and phase over 0.2 to
3 times its crossover, and a fit with an RMS residual above 0.25 stops the bench. gm0, gmax and ic are
then fitted to the three values of gm, which they meet exactly, and p2_0 and kp2 to the three values of f2
by a straight line. A run with 0.1 mA as a fourth load took 174 CPU-seconds of simulation at slow_cold,
too close to the 3 minute limit, so the step's starting load is not fitted.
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

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - undershoot, transistors (mV)
     - 111.16
     - 112.32
     - 120.43
   * - undershoot, model (mV)
     - 436.8
     - 480.66
     - 463.62
   * - undershoot_error_mv (limit 15)
     - 325.64
     - 368.34
     - 343.2
   * - step CPU seconds, transistors / model
     - 4.61 / 0.160
     - 7.96 / 0.158
     - 4.62 / 0.164
   * - CPU seconds of all simulations of the run
     - 48.3
     - 143.5
     - 79.9
   * - VOUT at 1 mA, transistors and model (V)
     - 1.2082
     - 1.2038
     - 1.2118
   * - PSRR at 10 kHz, both (dB)
     - 52.15
     - 48.19
     - 53.11
   * - PSRR at 1 MHz, transistors / model (dB)
     - 13.42 / 18.14
     - 11.99 / 15.64
     - 13.93 / 17.91
   * - pushing_deviation_hz (10 mV at 1 MHz, kpush 1 MHz/V)
     - 1239
     - 1652
     - 1272
   * - C_L read from the bank (pF)
     - 50.03
     - 55.01
     - 45.05
   * - G16
     - 2.0140
     - 2.0066
     - 2.0206
   * - LSB (%)
     - 0.6999
     - 0.7000
     - 0.6996
   * - Rout (Ω)
     - 0.212
     - 0.100
     - 0.611
   * - fu (kHz)
     - 575.8
     - 464.7
     - 698.0
   * - gm0 / gmax (mS), ic (mA)
     - 0.920 / 30.9, 1.73
     - 1.085 / 24.0, 1.01
     - 0.775 / 29.4, 1.94
   * - p2_0 (MHz), kp2 (MHz/mA)
     - 29.4, 2.15
     - 23.8, 2.76
     - 38.6, 1.78
   * - kft
     - 0.142
     - 0.181
     - 0.154

The model runs the 2 us step about 28 to 50 times faster than the transistors (CPU seconds of the step
alone, ngspice with one thread). The slow_cold run has the most CPU time because its DC deck failed with
the 1e14 Ω shunt through ngspice's transient fallback and was run again with 1e12 Ω.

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
