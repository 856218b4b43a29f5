Load step sets off a limit cycle
================================

With the first driver, a step from 0.1 to 10 mA with 100 ns edges at tt sets off a limit cycle from the
first edge (loadstep bench, schematic, tt). VOUT swings between 0.2 and 3.2 V at 45 to 58 MHz while the load
stays high, the pass device draws 63 mA pulses from VIN, and VOUT recovers 6 to 7 us after the load falls.
Run without its stop over 12.5 us, the present bench saw VOUT between 0.23 and 3.26 V and took 6.3 CPU-minutes.
The bench now stops a run once VOUT passes 1.6 V, and the same circuit gives an undershoot of
230 mV before the stop and a peak of 1.60 V
(``signoff sim signoff/ldo.toml loadstep --corner tt``).

The pull-down output mirrors 20x of the detector excess with no limit, and the detector is exponential
above its dead zone. Each correction therefore lands far outside the other side's dead zone, and the two
sides hand the gate back and forth faster than the error amplifier can take over. Gate and load capacitance
form a double integrator, on which any all-or-nothing or exponential drive limit-cycles.

The limit cycle stops once the cascode Miller path is made fast enough to damp the loop. With 36 uA in the
output-side cascode branch and Cc at 6.5 pF, the same driver gives 143 mV of undershoot, a peak of 1.330 V and
settling within 0.67 us (schematic, tt), but that driver then limit-cycles on the start-up ramp. The
driver in spice/ now has degenerated detectors, a wider dead zone and 10x outputs, and gives 136 to 153 mV
of undershoot with no limit cycle at the three corners (see the load step attempts).
