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
       bench's held-code deck, with a 1e14 Ω shunt tried first, then 1e12 Ω, then none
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
admittance at 1 MHz. idmax is left at 1 mA, because no limit shows in the block run. The fitted card is written to ldo_fitted.spice and, with
the values at each load, to ldo_fitted.json in the run folder.

The bench prints ``undershoot_error_mv`` (the figure of the specification's row), the two undershoots,
each step's CPU seconds, the CPU seconds of every simulation of the run, the PSRR of both at 10 kHz and
1 MHz, VOUT at 1 mA on both, the fitted parameters and ``pushing_deviation_hz``, the deviation for 10 mV
of VIN ripple at 1 MHz.

Results
-------

The figures below come from the model bench, ``signoff sim signoff/ldo.toml model --corner X --out
build/sim_model_X`` for each corner, with the drawn core extracted and the other blocks as schematics.
The three corners ran at the same time, one ngspice thread each.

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
     - 148.41
     - 157.62
     - 155.57
   * - undershoot_error_mv (limit 15)
     - 37.25
     - 45.30
     - 35.14
   * - step CPU seconds, transistors / model
     - 4.48 / 0.158
     - 7.99 / 0.162
     - 4.46 / 0.159
   * - CPU seconds of all simulations of the run
     - 48.9
     - 143.0
     - 80.6
   * - driver deck CPU seconds
     - 4.6
     - 5.5
     - 4.7
   * - PSRR at 10 kHz, transistors / model (dB)
     - 52.15 / 52.10
     - 48.19 / 48.19
     - 53.11 / 53.09
   * - PSRR at 1 MHz, transistors / model (dB)
     - 13.42 / 21.63
     - 11.99 / 15.64
     - 13.93 / 21.18
   * - pushing_deviation_hz (10 mV at 1 MHz, kpush 1 MHz/V)
     - 828
     - 1652
     - 873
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
     - 337, 1.91
     - 424, 1.19
     - 232, 2.45
   * - gdrv, gup (mS), gdrv2 (mA/V²)
     - 0.445, 2.55, 0.734
     - 0.211, 1.69, 0.946
     - 0.543, 2.37, 0.626
   * - vdz, vdzu, vsoft (mV)
     - 15.0, 24.6, 3.67
     - 12.2, 21.1, 0.014
     - 18.3, 28.1, 4.23
   * - driver fit weighted RMS
     - 0.174
     - 0.153
     - 0.174
   * - cgate (pF), gp_vt (mV), gp_is (mA)
     - 3.41, 37.9, 0.250
     - 3.64, 27.7, 0.135
     - 3.31, 45.7, 0.333
   * - driver peak at 80 / 150 / 300 / 600 mV, block run (µA)
     - 34.2 / 77.8 / 202 / 548
     - 20.3 / 50.7 / 151 / 466
     - 37.4 / 85.8 / 215 / 563
   * - the same, fitted driver (µA)
     - 29.0 / 66.3 / 168 / 456
     - 17.1 / 42.6 / 125 / 403
     - 31.6 / 72.9 / 179 / 463

The model runs the 2 us step about 28 to 50 times faster than the transistors (CPU seconds of the step
alone, ngspice with one thread). The slow_cold run has the most CPU time because its DC deck failed with
the 1e14 Ω shunt through ngspice's transient fallback and was run again with 1e12 Ω. It stays within
the 3 minute limit by 37 s.

The driver also acts on supply ripple above its dead zone's softness, so the model's PSRR at 1 MHz moved
from 18.1 to 21.6 dB at tt and from 17.9 to 21.2 dB at fast_hot (the runs without the driver, recorded
before in these notes). This widens the model's PSRR error at 1 MHz to about 7 to 8 dB and lowers the
pushing deviation at those corners. At slow_cold the fitted softness is 14 µV, so the driver is silent
for 10 mV of ripple.

Second attempt at the undershoot row
------------------------------------

The driver term above is the second attempt at the model_undershoot row. Every one of its parameters
comes from the driver deck, none from the load step. It brings the model's undershoot from 437 to 481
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

Known limits
------------

The model also has these limits:

- The regulation integrator is ideal, so the model has no DC line regulation and no finite DC loop gain.
- The drain loop of the transistors is flat near 2.6 mS from 1 to 100 kHz at 1 and 10 mA, while the model's
  fast path rises as 1/f there, so the model's drain return ratio is too high below the regulation
  crossover. The regulation loop and the 10 kHz PSRR are right by construction.
- The model's PSRR at 1 MHz is 3.6 to 8.2 dB better than the transistors'.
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

tests/faults/pass_miller_cap_size.patch draws the pass device's gate-to-drain capacitor 44.7 µm square
instead of 14.1 µm (3 pF instead of 300 fF). Applied to a copy of the project, ``signoff sim
signoff/ldo.toml loadstep psrr --corner tt`` gave a peak of 1.3241 V against the 1.32 V of the
load_step_peak row (clean 1.3069 V), undershoot 132.3 mV and PSRR at 10 kHz 41.1 dB. The model bench at
tt on the same copy stopped with "at 0 mA: the fast path fits its drain loop with an RMS residual of
0.395, above 0.25". The drain crossovers it had measured were 1.39, 5.02, 14.37 and 22.09 MHz at 0, 0.1,
1 and 10 mA, against 2.88, 11.23, 29.32 and 56.68 MHz on the clean circuit, and gm fell from 12.2 to
3.5 mS at 1 mA. The [[fault]] entry in signoff/ldo.toml names load_step_peak.
