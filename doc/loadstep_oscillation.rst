Load step sets off a large oscillation
======================================

With the first driver, a step from 0.1 to 10 mA at tt drives VOUT between 1.2 and 3 V for several
microseconds (loadstep bench, schematic). The pull-down output mirrors 20x of the detector excess with no limit,
so the pass overshoots the load by far and the overshoot side then pulls the gate to VIN. The two sides hand the
gate back and forth faster than the error amplifier can take over.

The fix is not made yet. The output gain and the coupling time constant must be cut until one side's action
leaves VOUT inside the other side's dead zone.
