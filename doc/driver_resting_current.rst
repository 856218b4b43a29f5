Driver's resting current into the gate
======================================

The clamp of the load step attempts holds PULLD just below the point where the pull-down conducts. With the
clamp follower as strong as its replica (2 um by 1 um), the driver alone rested at 0.9 uA into the gate
(ideal 2 uA IBP, gate held at 2.5 V, tt, schematic, a deck outside the repository). In a copy of the load
step deck outside the repository (tt, schematic) VOUT then sat at 1.249 V before the step instead of 1.211
V. The error amplifier's output is a current, so it can sink a steady gate current only through an input
offset, which the divider multiplies into VOUT.

The follower is now 0.5 um by 4 um, 16 times weaker than its replica, and the driver rests at 8, 1 and 14 nA
into the gate at tt, slow_cold and fast_hot in the same driver deck. The regulation bench gives 1.2098 V at
tt (``signoff sim signoff/ldo.toml regulation --corner tt``, schematic). Keep the resting pull-down in the
tens of nanoamperes when you move the clamp.

Mismatch later broke that rest. The undershoot sink was drawn at 1.18 times the detector, but only 8.8 %
of margin was left at -40 C and the margin's sigma was 4.5 % over 30 seeds, so some samples had the detector
above the sink and put up to 0.7 uA on the gate at VIN 3.6 V. One of the trim bench's samples then missed
its 2.5 % after trim (2.69 %). The sink now sits at 1.32 times the detector, with its gate coupled to VOUT
so that the larger margin does not slow the load step. The same ldo_pass deck over 30 seeds gave at most
1.3 nA at -40 C and 3.8 nA at fast_hot, and the trim bench's 10 samples gave 0.47 to 0.96 %
(``signoff sim signoff/ldo.toml trim --corner tt --samples 10``, extracted core, on a copy of the tree).
