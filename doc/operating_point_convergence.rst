Operating points at slow_cold
=============================

At slow_cold the operating point of the whole regulator often fails gmin stepping and source stepping.
ngspice then falls back to a transient operating point, which took more than two minutes in three of the
first twenty mismatch samples of the offset bench. The regulation bench, whose first point is in the
disabled state, stopped with "Transient op failed, timestep too small". ngspice names the comparator's
attenuator string (xcmp.bottom) and the divider string in its singular-matrix warnings. The attenuator hangs
from VOUT with its foot switched off while TRIM_MODE is low, so its inner nodes have no DC path. This is in
ldo_comparator, which is being redesigned, and it is not changed here.

Each bench that starts from an operating point now gives ngspice a .nodeset guess of VOUT, READY, READYB,
VREF_SS and VFB. The enabled benches (codes, offset, cascode) guess the enabled state, and the regulation bench
guesses the disabled state. A .nodeset only seeds the first iterations, so the converged point is unchanged.
On the failed offset samples the guess gave the same kind of result in 5 to 6 s.

The posts of the codes and offset benches reject a run whose log shows the transient fallback, so a point
that converged only that way is never reported as a figure.
