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

The transient driver has its own term. Its detector compares VOUT with a copy of VOUT through a
first-order low-pass of time constant thp, so it sees only fast errors e (positive when VOUT falls). The
pull-down side adds a fast branch, the same comparison through a second low-pass of time constant tfast
scaled by kfast, which stands for the capacitor across the detector's source resistor:

   e_down = e + kfast · (VOUT through tfast − VOUT)

Both errors pass a first-order lag tdrv, and beyond a smooth dead zone they give the current

   i = gdrv · sp(e_down − vdz) + gdrv2 · sp(e_down − vdz)² − gup · sp(−e − vdzu) − gdrv2 · sp(−e − vdzu)²

where sp(x) = vsoft · ln(1 + exp(x / vsoft)), less its small value at e = 0, bounded by idmax through a
tanh. The lag comes before the output law, as at the driver's PULLD node, so a deeper error crosses the
dead zone sooner. The current slews the pass gate, whose capacitance is cgate, so the pass current rises
at gm_pass(I) · i / cgate, with the pass device's own transconductance

   gm_pass(I) = 2 · I / (gp_vt · (1 + √(1 + 4 · I / gp_is)))

The model adds this slew to the pass control as its own state, outside the second pole, because the
driver acts on the gate directly. The state is handed over to the regulation integrator at fhand
(50 kHz), well below the crossover fu.

The cascode Miller path has its own term as well. A fall of VOUT through a lag tcas pulls the current
ccc · dV/dt out of the gate, which moves the gate by ccc / cgate times the fall. Its transadmittance
gm_cc = gm_pass(I) · ccc / cgate takes over the share min(gm_cc, gm) / gm of the fast path above fhand,
so the two paths together never exceed the gm fitted to the drain loop. With ccc = 0 the term is silent,
and the card that the bench's figure comes from sets it to 0 (see the third attempt below).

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
       bench's held-code deck, with a 1e12 Ω shunt tried first, then 1e14 Ω, then none
     - G16, LSB, Rout
   * - loop_0ma, loop_1ma, loop_10ma
     - Tian's breaks at the feedback input and at the pass drain, as in the loop bench
     - fu, and gm and f2 at each load
   * - loop_10ma
     - VIN ripple at 10 mA, and the bench's load capacitor bank on its own node
     - kft, C_L
   * - driver
     - ldo_pass beside the core, the pass gate and the core's output held by sources at the rest gate of
       the 1 mA loop run, the pass drain and the core's VOUT pin held at that run's VOUT, and the
       detectors' VOUT pin pulled 20, 40, 80, 150, 300 and 600 mV below rest with 10 ns edges
     - the driver's current into the held gate, the pass current against the gate (swept by 10 mV),
       cgate at 1 MHz
   * - miller
     - the core with its output held at the same rest gate and its VOUT pin pulled 25, 50 and 100 mV
       below that run's VOUT with 10 ns edges, ldo_pass beside it with its gate, drain and detectors held
     - the Cc path's current into the held gate
   * - step_transistor, step_model
     - 0.1 to 10 mA with a 100 ns edge at 0.3 us, run to 2 us, same load and 50 pF bank
     - undershoot of each
   * - step_model_cc
     - the same step on the model with the Cc term
     - undershoot, or a note that ngspice did not finish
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
PSRR at 10 kHz and 10 mA equals the transistors'.

The driver's ten parameters (thp, tdrv, gdrv, vdz, vsoft, gdrv2, gup, vdzu, kfast, tfast) are fitted to its
current in the driver deck over the pulses of 300 mV and less, each pulse weighted by its own peak, so
the small pulses near the dead zone count as much as the large ones. A weighted RMS residual above 0.3
stops the bench. thp is bounded to 60 ns and more, tfast to 1 to 50 ns, so the two branches cannot swap.
The 600 mV pulse is only compared. ccc and tcas are fitted to the current into the held gate of the
miller deck over each falling edge and its hold, with the resting current taken off, and an RMS residual
above 0.15 of the largest current stops the bench. gp_vt and gp_is are fitted in log to dI/dV of the
swept pass current between 20 µA and 20 mA, and cgate is the imaginary part of both gate sources'
admittance at 1 MHz. idmax is left at 1 mA, because no limit shows in the block run. The fitted card is
written with ccc set to 0 to ldo_fitted.spice, in full to ldo_fitted_cc.spice and, with the values at
each load, to ldo_fitted.json in the run folder.

The bench prints ``undershoot_error_mv`` (the figure of the specification's row), the two undershoots,
each step's CPU seconds, the CPU seconds of every simulation of the run, the PSRR of both at 10 kHz and
1 MHz, VOUT at 1 mA on both, the fitted parameters and ``pushing_deviation_hz``, the deviation for 10 mV
of VIN ripple at 1 MHz. It also prints the Cc path's gm and the drain loop's gm at each load,
``cc_step_finished`` and, when the step with the Cc term finishes, its undershoot and its peak-to-peak
swing over the last microsecond.

Results
-------

The figures below come from the model bench, ``signoff sim signoff/ldo.toml model --corner X --out
build/sim_model_X`` for each corner, on the code of the third attempt, with the drawn core extracted and
the other blocks as schematics. tt and slow_cold ran beside each other, one ngspice thread each, and
fast_hot was run again on its own and gave the same figures, apart from its CPU seconds.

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
     - 149.12
     - 156.80
     - 156.21
   * - undershoot_error_mv (limit 15)
     - 37.96
     - 44.48
     - 35.78
   * - step CPU seconds, transistors / model
     - 4.90 / 0.169
     - 8.06 / 0.162
     - 4.45 / 0.162
   * - CPU seconds of all simulations of the run
     - 51.9
     - 149.8
     - 85.0
   * - driver / miller deck CPU seconds
     - 4.7 / 2.1
     - 5.6 / 2.7
     - 4.7 / 2.2
   * - PSRR at 10 kHz, transistors / model (dB)
     - 52.15 / 52.06
     - 48.19 / 48.17
     - 53.11 / 53.08
   * - PSRR at 1 MHz, transistors / model (dB)
     - 13.42 / 26.12
     - 11.99 / 16.88
     - 13.93 / 22.26
   * - pushing_deviation_hz (10 mV at 1 MHz, kpush 1 MHz/V)
     - 494
     - 1432
     - 771
   * - G16, LSB (%), Rout (Ω), fu (kHz)
     - 2.0140, 0.6999, 0.212, 575.8
     - 2.0066, 0.7000, 0.100, 464.7
     - 2.0206, 0.6996, 0.611, 698.0
   * - gm0 / gmax (mS), ic (mA)
     - 0.920 / 30.9, 1.73
     - 1.085 / 24.0, 1.01
     - 0.775 / 29.4, 1.94
   * - p2_0 (MHz), kp2 (MHz/mA), kft
     - 29.4, 2.15, 0.142
     - 23.8, 2.76, 0.181
     - 38.6, 1.78, 0.154
   * - thp (ns), tdrv (ns)
     - 232, 8.25
     - 370, 9.72
     - 152, 7.99
   * - kfast, tfast (ns)
     - 2.38, 3.57
     - 4.62, 2.48
     - 1.91, 3.81
   * - gdrv, gup (mS), gdrv2 (mA/V²)
     - 0.447, 3.58, 0.598
     - 0.202, 4.83, 0.801
     - 0.542, 2.44, 0.542
   * - vdz, vdzu, vsoft (mV)
     - 17.1, 33.4, 5.73
     - 13.6, 31.0, 3.14
     - 19.4, 31.8, 5.06
   * - driver fit weighted RMS
     - 0.117
     - 0.086
     - 0.118
   * - cgate (pF), gp_vt (mV), gp_is (mA)
     - 3.41, 37.9, 0.250
     - 3.64, 27.7, 0.135
     - 3.31, 45.7, 0.333
   * - driver peak at 80 / 150 / 300 / 600 mV, block run (µA)
     - 34.2 / 77.8 / 202 / 548
     - 20.3 / 50.7 / 151 / 466
     - 37.4 / 85.8 / 215 / 563
   * - the same, fitted driver (µA)
     - 32.4 / 73.8 / 185 / 495
     - 19.2 / 48.1 / 142 / 457
     - 34.9 / 80.1 / 195 / 499
   * - ccc (pF), tcas (ns), Cc path fit RMS
     - 6.53, 8.66, 0.015
     - 7.11, 10.29, 0.019
     - 5.91, 7.56, 0.012
   * - ccc / cgate
     - 1.91
     - 1.95
     - 1.79
   * - gm at 0 / 1 / 10 mA, Cc path (mS)
     - 0.487 / 19.7 / 73.9
     - 0.659 / 21.5 / 77.2
     - 0.379 / 17 / 65.1
   * - gm at 0 / 1 / 10 mA, drain loop (mS)
     - 0.92 / 12.2 / 27.3
     - 1.09 / 13 / 22.9
     - 0.775 / 10.8 / 25.4
   * - step with the Cc term finished
     - no
     - no
     - no

The model runs the 2 us step about 28 to 50 times faster than the transistors (CPU seconds of the step
alone, ngspice with one thread). In these runs the DC deck tried the 1e14 Ω shunt first, which at
slow_cold fell to ngspice's transient fallback and cost about 35 CPU-seconds before 1e12 Ω converged, so
slow_cold stayed within the 3 minute limit by 30 s (177 s with eight runs sharing the machine). The deck now
tries 1e12 Ω first, which converges at once at every corner with the same operating points, and
``signoff sim signoff/ldo.toml model --samples 0 -j 3`` gave the same figures with 57, 128 and 95
CPU-seconds of simulation at tt, slow_cold and fast_hot.

The driver also acts on supply ripple above its dead zone's softness. With the fast branch the model's
PSRR at 1 MHz is 4.9 to 12.7 dB better than the transistors', against 3.6 to 8.2 dB in the second
attempt, and the pushing deviation is lower by the same ratio.

Second attempt at the undershoot row
------------------------------------

The second attempt at the model_undershoot row was the driver term with one detector time constant and
its lag after the output law. Every one of its parameters came from the driver deck, none from the load
step. It brings the model's undershoot from 437 to 481
mV down to 148 to 158 mV, and undershoot_error_mv from 326 to 368 mV down to 35 to 45 mV, so the row is
still missed at every corner. The model reaches its lowest VOUT about 17 ns into the edge, as the
transistors do.

The model's undershoot stays high for these known reasons:

- The fitted driver gives 10 to 18 % less peak current than the block run on every pulse. The block
  run's peak comes at the end of each 10 ns edge, from the 0.7 pF across the detector's source
  resistor, which passes the first nanoseconds undegenerated. The model's detector has one time
  constant and no such fast zero, so the fit trades the peak for the tail.
- The fitted thp (232 to 424 ns) is two to four times the 100 ns of the detector's coupling network,
  for the same reason.
- cgate is 3.3 to 3.6 pF, measured with the pass drain and the core's VOUT pin held. In the closed loop
  the Cc path moves the gate as well, and the model's proportional path is the gm fitted to the drain
  loop at 0, 1 and 10 mA, interpolated to 0.1 mA. Neither was checked against a block run of the Cc
  path alone.

A detector with a second, fast branch fitted to the same deck, and a block run of the Cc path (the core
with its VOUT pin stepped and its output held), are the next steps.

Third attempt at the undershoot row
-----------------------------------

The third attempt adds the detector's fast branch (kfast, tfast) to the pull-down side, moves the
driver's lag ahead of the output law, and adds the Cc term. The driver's ten parameters come from the
driver deck and ccc and tcas from the miller deck, none from the load step. The figures are in the
Results table above, from the runs named there.

The fast branch brings the driver closer to its block run. The weighted RMS residual falls from 0.15 to
0.17 to 0.09 to 0.12, the fitted peak is 2 to 11 % below the block run's on the pulses of 80 mV and
more (10 to 18 % before), and thp comes down to 152 to 370 ns. As a check outside the fit, a one-off run
of the driver deck at tt with slower edges (80, 150 and 300 mV with 40 ns edges, 150 mV with 20 ns)
gave peaks 1 to 6 % above the fitted driver's. The fitted lag tdrv is 8.0 to 9.7 ns, because the block
run gives almost no current for the first 4 to 5 ns of each edge at tt and then rises steeply. With
the driver alone the model undershoots 149 to 157 mV, and undershoot_error_mv is 35.8 to 44.5 mV, so
the row is still missed at every corner.

The miller deck puts the Cc path at 5.9 to 7.1 pF behind a lag of 7.6 to 10.3 ns, with an RMS residual
of 0.012 to 0.019. That lag is the cascode-node pole, 15 to 21 MHz, against the 20 MHz or more that the
architecture asks of it at every corner, so slow_cold and tt fall below it. ccc / cgate is 1.8 to 2.0,
and the Cc path's gm, gm_pass · ccc / cgate, is 17 to 22 mS at 1 mA against the 10.8 to 13.0 mS that
the drain loop gives there. The Cc term therefore takes the whole proportional path from about 0.1 mA upward, and about half of it
at no load. With it, ngspice stops the model's step with a time step too small 70 to 125 ns after the
edge starts, at every corner. A one-off run of the same deck at tt that writes VOUT shows it ringing near 40 MHz
with a growing swing. The bench's figure comes from the card without the Cc term for that reason, and it
prints cc_step_finished = 0.

The runs show this much about the cause:

- The two block runs do not agree with the drain loop at 1 mA. The held-gate Cc path predicts 17 mS at
  −29° at 10 MHz at tt, while the drain loop gives 12.5 mS at −4°. The gate in the closed loop is not
  the held-drain cgate alone. A one-off AC run of the driver deck at tt put the pass device's
  gate-to-drain capacitance at 0.66 pF, which couples VOUT into the gate with no lag and is multiplied
  when the drain moves. The model has no such path of its own.
- The model's undershoot follows the speed of its proportional path. One-off runs at tt with the Cc term
  and tcas set by hand (not fitted) gave 147 mV at 5 ns, 132 mV at 3 ns and 117 mV at 1 ns, and none
  oscillated.
- The driver's lag is the other strong term. A one-off run at tt with tdrv set by hand to 2 ns gave
  123 mV. The driver deck does not pin the lag down well. A trial fit of three lags in a chain, with the
  lag after the output law, reached nearly the same residual as one lag (0.165 against 0.160) with a
  total lag near 3.3 ns instead of 7.1 ns.

A block run of the gate node with the pass drain free on the 50 pF, so that the gate-to-drain path and
its Miller share are measured, and a fit of the drain loop with the Cc term held at its block-run
values, are the next steps.

Known limits
------------

The model also has these limits:

- The regulation integrator is ideal, so the model has no DC line regulation and no finite DC loop gain.
- The drain loop of the transistors is flat near 2.6 mS from 1 to 100 kHz at 1 and 10 mA, while the model's
  fast path rises as 1/f there, so the model's drain return ratio is too high below the regulation
  crossover. The regulation loop and the 10 kHz PSRR are right by construction.
- The model's PSRR at 1 MHz is 4.9 to 12.7 dB better than the transistors'.
- The Cc path was characterised at the rest gate of 1 mA only, and the model with its Cc term does not
  finish the load step.
- The sign of kft is taken positive (more VIN gives more pass current). The fit uses only its magnitude.
- The pass current can sink only a few tens of microamperes (the floor of the gm law), and the release
  edge and overshoot were not compared.
- The comparator output is not clocked, and start-up order and dropout at low VIN are not modelled.
- The block run shows no large-signal limit of the driver up to 600 mV (466 to 563 µA), so idmax is
  a 1 mA default, not a fitted value. The driver was characterised at the rest gate of 1 mA only,
  because its bias does not follow the load.
- The pull-up side (gup, vdzu) is fitted to the return edges of the pulses, and the release edge was
  not compared.

Fault
-----

tests/faults/pass_miller_cap_size.patch draws the pass device's gate-to-drain capacitor 63 µm square
instead of 23 µm (about 6 pF instead of 800 fF). Applied to a copy of the project with the extracted
core, ``signoff sim signoff/ldo.toml loadstep --corner fast_hot`` gave an undershoot of 127.0 mV against
the 120 mV of the load_step_undershoot row (98.4 mV on the clean circuit) and a peak of 1.3333 V. A 3 pF
capacitor gave 112.4 mV on the same copy, inside the limit, so the patch plants the larger slip. The
[[fault]] entry in signoff/ldo.toml names load_step_undershoot. The model bench was not run on the faulty
copy, because the model is not fitted to the present driver.
