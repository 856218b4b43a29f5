Verilog-A model of ldo
======================

The model (model/ldo.va, module ``ldo``) has the pins of the macro. You compile it with OpenVAF (``make model``
writes build/ldo.osdi), load it in ngspice with ``osdi build/ldo.osdi``, and place it as an ``N`` instance of a
``.model`` card of type ``ldo``. The model bench writes a fitted card for its corner, ldo_fitted.spice, into its
run folder. The model is continuous-time only. A second module, ``ldo_pushing`` in model/pushing.va, turns VOUT
ripple into carrier deviation for the synthesizer.

Give VOUT a nodeset near 1.2 V (``.nodeset v(vout)=1.2``). The operating point otherwise starts with the pass
device off and the amplifier's current limited, and at slow_cold it settled on a VOUT of 4.7e10 V.

How the model works
-------------------

The pass gate is the model's own capacitive node, held as the source-gate voltage V_sg. Four currents pull it
down (raise V_sg), and the gate's whole capacitance C_gate integrates them:

   C_gate · dV_sg/dt = I_ea + I_drv + I_cc − C_m · dVOUT/dt

C_m is the part of C_gate that goes to the drain (the 800 fF gate-drain capacitor and the pass device's own
overlap), so a fall of VOUT pulls the gate down through it with no delay.

The error amplifier's low-frequency output current is

   I_ea = I_max · tanh((g_ea · e / G − g_oa · (V_sg − V_ref)) / I_max),   e = V_target − VOUT

where G = G16 · (1 + LSB · (code − 16)) is the divider's gain, so e/G is the error at the feedback tap. g_oa is
the amplifier's output conductance, taken about the source-gate voltage V_ref at the trim load (1 mA). It sets
the load regulation and the lowest pole of the loop. V_target = VREF_SS · G, and VREF_SS is VREF through a
first-order soft start (tss, 2.5 µs) that is discharged while EN is low.

The Cc path current comes from the cascode node x, which lags VOUT through Cc and the cascode's g_ca:

   C_c · d(VOUT − x)/dt = g_ca · x,   I_cc = −g_ca · x

so a fast fall of VOUT pulls C_c · dVOUT/dt out of the gate once the lag C_c/g_ca has passed.

The transient driver compares VOUT with its own copy through a low-pass thp, and on the pull-down side adds a
fast branch through tfast scaled by kfast, which stands for the bypass capacitor across the detector's source
resistor. Both errors pass a lag tdrv and a smooth dead zone (vdz, vdzu, vsoft), and give the pull-down
gdrv · u + gdrv2 · u² less the pull-up gup · o + gdrv2 · o², less their resting value, bounded by idmax.

The pass current follows the swept law of the pass device:

   I_pass = is_p · ln²(1 + exp((V_sg − vt_p) / 2n_p)) · exp(lam · (V_DS − vds_fit))

The second pole of the loop is therefore the fast loop through the gate, I_pass's transconductance times
(C_c + C_m)/C_gate into the load capacitance, and it follows the load through the pass law.

Supply ripple enters through a fitted supply path straight into the pass current:

   ΔI_pass = g_s · (1 + s/ω_z1)(1 + s/ω_z2) / ((1 + s/ω_p1)(1 + s/ω_p2)) · (VIN − VIN_mean)

VIN_mean is VIN through a 10 Hz low-pass, so the path carries ripple and leaves the operating point alone. The
gate's own terms do not see VIN, so the whole supply admittance with VOUT held is in this one term, and the
loop divides it as it does in the transistors.

The fit of g_s and the two zero-pole pairs has more than one minimum, so it starts from 21 pairs of starting
frequencies spread over its band (1 kHz to 10 MHz) and keeps the best. Three starting pairs missed the best
minimum at slow_cold once XRline put a step near 100 kHz into the supply path (the note on the overshoot at
enable).

With EN low the pass gate relaxes to V_sg = 0 and VOUT is pulled to ground through roff (10 kΩ). CMP_OUT is
driven to DVDD through rcmp when VOUT · (1 − LSB/2) is below VTARGET. It has no clock, so it gives the
comparator's decision at every instant. TRIM_MODE and CMP_CLK are plain terminals.

The pushing module gives the deviation in hertz as a voltage on its DEV pin (1 V per Hz):

   Δf = kpush · (VOUT − VOUT_mean)

where VOUT_mean is VOUT through a 1 kHz low-pass. kpush is the VCO's supply pushing in Hz/V, which the system
team supplies. The bench uses 1 MHz/V, and every deviation it prints scales with kpush.

Parameters and the block runs that give them
--------------------------------------------

The model bench (``python3 -m ldo_measure.model``, bench ``model`` of signoff/ldo.toml) fits every parameter at
its own corner from block runs of the transistors, with the drawn core extracted and the other blocks as their
schematics. No parameter comes from the whole-circuit load step or ripple run that the model is compared with.

.. list-table::
   :header-rows: 1

   * - Deck
     - Content
     - Gives
   * - dc
     - operating points at codes 0, 16 and 31 at 1 mA, and at 0 and 10 mA at code 16, from the trim bench's
       held-code deck
     - G16, LSB, and the transistors' VOUT at 0, 1 and 10 mA
   * - loop_10ma
     - Tian's break at the pass drain, VIN ripple, and a copy of the 50 pF bank on its own node, at 10 mA
     - the transistors' PSRR and drain loop, C_L
   * - free
     - core, driver and divider with the gate free (held at DC through a 1 MH coil at the gate that feeds
       0.1 mA) and VOUT forced along the step's open-loop parabola (dI/dt)·t²/2C_L at 0.5, 1 and 2 times the
       step's rate, to 150 mV below rest; then VOUT driven by AC at rest and at the full-load gate
     - the driver's ten parameters, and the effective C_c and g_ca with the gate free
   * - core
     - core and driver with the gate, the drain and VOUT held at the rest of the free deck, VFB swept, the
       gate swept at two drain voltages, and AC on VOUT, on the gate and on the drain
     - the pass law and lam, g_ea and I_max, C_c and g_ca with the gate held (printed), C_gate and C_m at
       10 MHz, g_oa at 1 kHz with the gate at full load
   * - supply
     - the macro at 10 mA with VOUT held for AC by 1 F and VIN rippled
     - g_s and the two zero-pole pairs
   * - step_transistor, step_model
     - 0.1 to 10 mA with a 100 ns edge at 0.3 µs, run to 2 µs, same fixture and 50 pF bank
     - undershoot of each, the time of the lowest VOUT, and each run's CPU seconds
   * - ripple_model
     - the model with the pushing module at 1 mA and at 10 mA with VIN rippled
     - the model's PSRR and deviation

The Cc path is fitted twice. With the gate held, the core's current into the gate against VOUT is a clean
Cc·s behind g_ca (6.53 pF behind 0.607 mS at tt). With the gate free, the gate moves with VOUT and the
cascode node follows by about a fifth, so the gate sees less of Cc. The card takes the free-gate fit at the
full-load gate (4.33 pF behind 0.543 mS at tt), because that is where the supply rejection is read, and the
free-gate fit at rest and the held-gate fit are printed beside it. The driver is then fitted to the three
free-gate runs by integrating the model's gate equation with every other term fixed, and comparing pass
current from the edge until the transistors' passes 20 mA.

A fit stops the bench when its RMS residual passes its limit: 0.05 for the pass law in log current, the Cc path
with the gate held and the amplifier, 0.1 for the free gate in log magnitude and phase, the supply path and the
driver in pass current over 0.5 mA plus the current.

Figures of the model bench
--------------------------

The bench prints ``undershoot_error_mv`` (the specification's row model_undershoot, at most 15 mV) and
``psrr_error_db`` (the project's row model_psrr, at most 1 dB, the largest difference at 10 kHz, 100 kHz and
1 MHz at 10 mA). Beside them it prints both undershoots and the time of each minimum, both PSRRs at each
frequency, the deviation for 10 mV of ripple from the transistors' PSRR at each frequency and from the model at
1 MHz, each step's CPU seconds and their ratio, the drain loop's crossover and margin of both, every fit's
residual and every fitted parameter.

The drain loop is a check, not a fit. The model's return ratio at the pass drain is g_m,pass times the gate's
follow of VOUT over s·C_L. It crosses higher and with less margin than the transistors' (65.0 MHz and 46.9°
against 47.9 MHz and 54.5° at tt). The cause of that difference has not been traced. The load step is decided
by the driver's large-signal current in the first 15 ns, which the model follows, so the check does not bound
model_undershoot, and you should not use the model for the loop's margin.

The figures below come from the model bench in the CI run of commit 238a220 (``signoff run
signoff/ldo.toml``), with the drawn core extracted and the other blocks as their schematics. The fitted
parameters of that run's cards are in model/cards/, which ``make cards`` wrote on the same code.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - undershoot, transistors / model (mV)
     - 93.07 / 93.74
     - 96.47 / 95.73
     - 98.46 / 101.07
   * - undershoot_error_mv (at most 15)
     - 0.67
     - 0.74
     - 2.61
   * - lowest VOUT after the edge's start, transistors / model (ns)
     - 12.2 / 12.5
     - 13.8 / 13.3
     - 12.6 / 12.1
   * - step CPU seconds, transistors / model, ratio
     - 7.19 / 0.168, 43
     - 19.7 / 0.174, 113
     - 6.78 / 0.162, 42
   * - PSRR at 10 kHz, transistors / model (dB)
     - 49.71 / 49.91
     - 45.87 / 45.69
     - 50.89 / 50.08
   * - PSRR at 100 kHz, transistors / model (dB)
     - 28.18 / 28.15
     - 25.15 / 25.31
     - 29.59 / 29.88
   * - PSRR at 1 MHz, transistors / model (dB)
     - 11.80 / 11.88
     - 10.51 / 10.50
     - 12.31 / 13.19
   * - psrr_error_db (at most 1)
     - 0.20
     - 0.18
     - 0.88
   * - deviation for 10 mV at 10 k / 100 k / 1 MHz from the transistors' PSRR (Hz, kpush 1 MHz/V)
     - 33 / 390 / 2571
     - 51 / 553 / 2981
     - 29 / 332 / 2423
   * - drain loop crossover and margin at 10 mA, transistors / model
     - 47.9 MHz, 54.5° / 65.0 MHz, 46.9°
     - 39.4 MHz, 60.6° / 58.0 MHz, 48.3°
     - 52.1 MHz, 53.8° / 69.5 MHz, 46.7°
   * - CPU seconds of every simulation of the run
     - 57.7
     - 111.0
     - 50.0
   * - C_gate / C_m (pF)
     - 3.438 / 0.997
     - 3.592 / 1.070
     - 3.345 / 0.925
   * - g_ea (µS), I_max (µA), g_oa (nS)
     - 53.4, 6.98, 57.6
     - 46.4, 4.35, 44.0
     - 59.2, 9.83, 115.1
   * - C_c / g_ca with the gate held, and free at full load (pF / mS)
     - 6.53 / 0.607, 4.33 / 0.543
     - 7.17 / 0.516, 4.66 / 0.458
     - 5.89 / 0.666, 3.85 / 0.589
   * - driver fit, RMS of pass current
     - 3.2 %
     - 2.0 %
     - 3.2 %

The model follows the transistors' undershoot within 2.7 mV at every corner and reaches its minimum within
0.5 ns of theirs. Its PSRR lies within 0.9 dB of theirs from 10 kHz to 1 MHz, so you can take the carrier
deviation from either. For 10 mV of ripple at 1 MHz and a pushing gain K_push in Hz/V, the deviation is about
0.30 · K_push · 10 mV at slow_cold, where the rejection is lowest. The model runs the load step 42 to 113 times
faster than the transistors.

After the first 100 ns the model returns to its level more slowly than the transistors. From 0.5 to 1 µs after
the step's start it lies 9 to 13 mV below them at every corner, and it is within 2.3 mV of them at 2 µs. Both
ring after the edge, the model near 70 MHz and the transistors near 55 MHz, as the drain-loop check leads you
to expect, and at tt and fast_hot the transistors' swing from 60 to 120 ns is about three times the model's.
No row bounds either, so use the transistors for the settling and the ringing.

The fault ``tests/faults/model_detector_bypass.patch`` leaves the detector's fast branch out of the model while
the bench still fits it. In the same CI run signoff caught it on model_undershoot with 35.0 to 39.1 mV at the
three corners.
