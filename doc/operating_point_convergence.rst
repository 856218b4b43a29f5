Operating points at slow_cold
=============================

At slow_cold the operating point of the whole regulator often fails gmin stepping and source stepping.
ngspice then falls back to a transient operating point, which took more than two minutes in three of the
first twenty mismatch samples of the offset bench. The regulation bench, whose first point is in the
disabled state, stopped with "Transient op failed, timestep too small". ngspice names the comparator's
attenuator string (xcmp.bottom) and the divider string in its singular-matrix warnings. The attenuator hung
from VOUT with its foot switched off while TRIM_MODE was low, so its inner nodes had no DC path. The switch now
sits at the top of a grounded bottom leg (see the note on the attenuator's DC path).

Each bench that starts from an operating point now gives ngspice a .nodeset guess of VOUT, READY, READYB,
VREF_SS and VFB. The enabled benches (codes, offset, cascode) guess the enabled state, and the regulation bench
guesses the disabled state. A .nodeset only seeds the first iterations, so the converged point is unchanged.
On the failed offset samples the guess gave the same kind of result in 5 to 6 s.

The enabled benches and the model and trim decks that guess the enabled state also guess the EN level
shifter's latch, EN_HV at VIN and EN_HVB at 0 V. Once XRline and XM28 were in ldo_bias, the trim deck at
fast_hot and the model bench's loop deck at slow_cold failed their first Newton solve, gmin stepping then
passed or failed on small changes to the netlist, and the trim deck's last iterate held the latch in its
disabled state with EN high. With the latch guessed as well, both decks solved (the note on the overshoot
at enable).

The posts of the codes and offset benches reject a run whose log shows the transient fallback, so a point
that converged only that way is never reported as a figure.

Transient steps at the EN edge
------------------------------

With the new attenuator, the regulation bench with its internal step capped at 20 ns, and the quiescent bench at
50 ns steps, stopped at tt 12 ns after the EN edge with "timestep too small" at node vin. Both benches now run
at 4 ns steps, which pass the edge at tt, slow_cold and fast_hot (regulation 1.2003, 1.1997 and 1.2012 V, from
`signoff sim signoff/ldo.toml regulation --corner X`, schematic). A 4 ns step at slow_cold took 53 CPU-seconds,
against 183 s at 2 ns.

Zero-bias strings in the core's own bench
-----------------------------------------

The core_startup bench of the drawn core starts disabled, with VOUT at 0 V, so every rppd segment of the
divider it drives sits at zero bias. On the extracted core at tt its operating point failed every stepping
method and the transient fallback. Those nodes have DC paths through the resistors, and ngspice reports
them as singular only at zero bias, so signoff/core.toml adds ``rshunt=1e12`` to ngspice's options. That
puts 1 Tohm from every node to ground, about 4 pA at 3.6 V, far below any current that a figure reads. With
it the bench converges at every corner without the fallback. The option can hide a node that truly floats
in the circuit, so it stays out of the whole-circuit configuration. There it was tried once
(``signoff run -j 8 --out build/signoff/full4 signoff/ldo.toml``, extracted core): the start-up bench at
tt then converged, but the loop bench at slow_cold, 0 and 0.1 mA, settled in a state with no loop gain and
printed a margin of −5.9 degrees, and the trim bench's held-code operating point at tt still failed.
Without it (``signoff run -j 7 --out build/signoff/full3 signoff/ldo.toml``) the start-up bench at tt fails
its disabled operating point with the extracted core, which stands in the pending list.

Operating points with the extracted core
----------------------------------------

With the extracted core, which differs from the schematic at DC only in its device geometry, the same
decks failed at different places: the held-code operating point of the trim bench at tt, and the disabled
operating point of the start-up and stress benches at tt. Every failed solve shows either a singular matrix
at an rppd node (the comparator's bottom leg, the divider's low string, or the internal node of an r3_cmc
segment) or a NaN in every node voltage, after which the transient fallback stops with "timestep too
small". Which runs fail changes with any small change to the circuit or to ngspice's options: with
``rshunt`` at 1e14 the trim and start-up benches at tt converged and the stress bench did not, at 1e13 and
1e12 the stress bench converged, and at 1e15 the loop bench at slow_cold and 0.1 mA fell back to a
transient operating point in a state without loop gain. No single global option therefore serves every
bench, and each bench now reaches its operating point as follows.

.. list-table::
   :header-rows: 1

   * - Benches
     - Starting state
     - Operating point
   * - regulation, quiescent, startup, bias, stress (first run)
     - disabled
     - a power-up: ``optran 0 0 0 50n 20u 10u`` ramps every source from zero over 10 us and runs 10 us
       more, so no Newton solve starts from all-zero nodes
   * - stress (second run)
     - enabled
     - ngspice's usual order of methods, restored with ``optran 1 1 1 100n 10u 0``
   * - loop
     - enabled
     - a .nodeset guess of VOUT, READY, READYB, VREF_SS and VFB, as the codes, offset and cascode benches
       already had
   * - codes
     - enabled, code 16
     - the .nodeset guess and 100 Tohm from every node to ground (``.option rshunt=1e14``)
   * - trim, held codes
     - enabled
     - the .nodeset guess and 1e14 ohm from every node to ground; a deck that still fails is run again
       with 1e12 ohm and then with no shunt, and the log names the shunt that served

The power-up is the disabled state that the macro reaches in use, so its figures need no trust in the
fallback. Note that ngspice's optran logs "Transient op started", which signoff reports as a fallback on
those benches. The shunts leak at most 3.6 pA per node, below the leakage of the devices they sit beside.
On the codes bench at slow_cold the shunted operating point gave VOUT = 1.20384 V at code 16, the value the
same run's walk later settles to at code 16, while the unshunted deck ran 271 CPU-seconds and failed. On the
loop bench at slow_cold and 10 mA the guess took the operating point from a failure after 98 CPU-seconds to a
direct solve in 5 s (VOUT 1.20314 V).

A power-up was also tried for the enabled codes bench and left out. Its VOUT at code 16 came out 1.20337,
1.20364, 1.20586 and 1.20587 V for final times of 20, 30, 40 and 80 us, against 1.20384 V from the walk, and
the cause was not traced (the deck's code sources are time-dependent). The disabled benches check their own
starting state: the stress post stops when READY is high at the start, and the bias post when READY is high
before EN.

The trim bench first tried its held codes without a shunt. In the whole run
``signoff run -j 8 --out build/signoff/full6 signoff/ldo.toml`` five of its nine held-code decks failed that
way, each after about 100 CPU-seconds, and converged with the 1e14 ohm shunt, so the bench took 199 to 399 s
a corner. With the shunt tried first (``signoff sim signoff/ldo.toml trim -j 3 --samples 0``) every deck
converged at once, each corner took about 127 CPU-seconds, and the figures were those of run full6.


The same sensitivity decided a change to the driver (attempt 10 of the load step notes). With the
undershoot detector's source resistor at 1.95 kohm the loop deck failed its operating point at slow_cold and
1 and 10 mA with the .nodeset guess alone. With ``.option klu rshunt=1e14`` added to the loop deck the copy
with that resistor converged at all twelve points, while the present circuit then failed at slow_cold and
1 mA. On the failing point of the copy, 1e12 ohm and 1e14 ohm with KLU converged in 2 to 3 s to 1.20387 V,
and 1e14 or 1e15 ohm alone, gmin at 1e-10 or 1e-11 and longer gmin stepping all failed. A power-up through
optran gave 1.20591 V at 1 mA and 1.21457 V at 10 mA, against 1.20317 V from Newton at 10 mA, so it is not
used for the enabled benches. A retry inside the deck's control block, after a failed ``op``, did not run in
batch mode.

The model bench's supply run and the model
------------------------------------------

The model bench's supply run first placed the macro as ``ldo``, with a guess of VOUT and READY only. At
slow_cold its operating point converged only through the transient fallback, and the bench stopped. It now
places ``ldo_open`` with its tap tied, as the loop run does, and guesses VREF_SS and VFB as well, which
converges at every corner (model bench, ``signoff sim signoff/ldo.toml model --corner slow_cold``).

The Verilog-A model itself starts its operating point with the pass device off and the amplifier's current at
its limit. At slow_cold its point at 1 mA came out with VOUT at 4.7e10 V and a singular matrix at the gate
node. The model decks of the model and logic benches now guess VOUT at 1.2 V, which gives 1.20376 V, the
transistors' figure.
