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
