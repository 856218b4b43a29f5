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
