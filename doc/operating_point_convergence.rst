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
