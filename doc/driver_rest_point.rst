Driver held the gate low after start-up
=======================================

The first transient driver rested its pull-down gate on a bias set by a long weak device. At tt the rest
point sat near 0.5 V, so the pull-down sank tens of microamperes from the pass gate. The regulator came out of
start-up at 3.1 V instead of 1.2 V, and the transient ran nine minutes for 40 us.

Each detector now feeds a current sink of twice its resting current. The output node stays at ground until the
error passes the dead zone, and a diode on that node clamps it, so the output is a 20x mirror of the excess.
Start-up at tt then settles in 10.5 us (startup bench, schematic).
