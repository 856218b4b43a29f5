Driver limit cycle at the EN edge
=================================

With a 15x pull-down and a 40x pull-up (load step attempt 8), the regulation bench at tt ended at 1.8196 V
and ran 6.6 CPU-minutes (``signoff sim signoff/ldo.toml regulation --corner tt``, schematic). In a copy of
that deck cut to 8 us (outside the repository, tt, schematic), PULLD rose to 0.6 V about 0.5 us after READY
while VOUT still sat at −25 mV, and VOUT jumped to 0.28 V ahead of the soft-start. From 2.8 us the two
outputs fired in turn and VOUT swung between 0.2 and 0.8 V at about 5 MHz.

NBIAS biases the pull-down sink and also charges Co through Ro, so it rises slowly after READY (0.16 V of
its 0.65 V about 0.4 us after READY with the driver of attempt 7), while the undershoot detector and the
clamp run from IBP at once. Until NBIAS is up the sink is weak, and the excess reaches the pull-down. The
driver of attempt 7 does the same and recovers within about 2 us. A 15x pull-down alone turned those swings
into the limit cycle. A 40x pull-up also held the gate against the soft-start ramp, because the 100 ns
high-pass turns the ramp into an offset of about 10 mV at DETO, and VOUT lagged the ramp by 0.15 V at 8 us.

Attempt 9 keeps a 10x pull-down and a 20x pull-up and sets the overshoot source at 2.2 times XMref. The
regulation bench gives 1.2098, 1.2052 and 1.2142 V at tt, slow_cold and fast_hot, within 51 CPU-seconds at
tt. In the 8 us copy the pull-down still fires after READY and the outputs swing once more near 3 us before
VOUT follows the ramp, so treat a stronger output as a change that needs the regulation bench at every
corner. Feeding DETO from its own bias diode removed the late sink, but it cost 10 mV of undershoot at tt,
because NBIAS no longer dips through Co during a load step and the sink no longer weakens with the error.

The pull-up also slows the start-up at slow_cold. The startup bench there settles in 18.9 us at no load and
15.4 us at 10 mA, against 13.9 and 15.0 us with attempt 6
(``signoff sim signoff/ldo.toml startup --corner slow_cold``, schematic). With Ro at 25 kohm the ramp's
offset at DETO halves and the no-load start-up took 14.4 us, but the peak after the release edge at fast_hot
rose to 1.328 V. An overshoot source of 1.9 times XMref brought that peak to 1.314 V, and then the startup
bench at slow_cold and 10 mA failed its operating point, so Ro stays at 51 kohm.
