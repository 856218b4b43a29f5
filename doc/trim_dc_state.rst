Held-code operating point in a wrong state
==========================================

The trim bench takes VOUT at each code near the returned one from a DC operating point with the code held on
the TRIM pins. Two runs found a second DC state of the regulator with READY high:

* tt, nominal VREF, code 17 by a separate operating point: VOUT 2.667 V, against 1.209 V in the trim run;
* fast_hot, VREF x 0.925, code 29 by a DC sweep of the code: VOUT 3.203 V, against 1.212 V in the trim run.

In both, direct Newton, gmin and source stepping failed and ngspice's transient fallback settled in that state.
The bench compares VOUT at the code held just before the last code step of the trim run with the held-code
operating point at the same code and stops with an error when they differ by more than 1 mV, which is how
both were caught.

Each code now gets its own operating point with a nodeset of VOUT at 1.2 V, and the same code that failed at
fast_hot then converges in about 2 s without the fallback. Note that a state with VOUT near VIN and READY high
is a real DC solution of the regulator netlist. It was not traced further, and the trim bench prints a note
whenever an operating point needed the transient fallback.

The codes bench met the same state at slow_cold. With one operating point per code, code 24 (in one run) and
code 30 (after a change of the nodeset) needed the transient fallback and settled at VOUT 1.728 V and 1.706 V
with VIN at 1.8 V, while their neighbours sat on the 0.7 % line (`signoff sim signoff/ldo.toml codes --corner
slow_cold`, schematic). The codes bench now walks every code in one transient from an operating point at the
nominal code, holding each code for 2 us, so the regulator never leaves its normal state. It gives −11.19 to
−11.21 % and +10.50 % at the three corners, in 49 CPU-seconds at slow_cold.

Whether a disturbance in use can carry the regulator into this state has not been simulated. It stands in the
pending list until its cause is traced.
