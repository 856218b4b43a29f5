Driver nodes at the EN edge and at slow_cold
============================================

The linear driver mirrors each detector's excess current to the pass gate through a diode (PULLD to
ground, PULLU to VIN). While the regulator is disabled, IBP carries no current, so both detectors and the
overshoot source are off and PULLU is held only by its unbiased diode. With a 10x pull-up of 80 um, the
regulation bench at tt stopped with "timestep too small" at 1.012 us, the EN edge, and ngspice named VIN.
The same deck ran through with gmin set to 1e-15, and again with the pull-up output removed, so the cause
is the nearly floating PULLU node and not a fault in the circuit's behaviour. A 5x pull-up converged, but
a 20x pull-down brought the failure back.

A small PMOS (XMoffu) now holds PULLU at VIN until READY rises, which also keeps the pull-up off during the
enable. With it the 10x pull-up converges, and the regulation bench gives 1.2095 V at tt
(``signoff sim signoff/ldo.toml regulation --corner tt``, schematic).

At slow_cold the load step bench then failed its operating point ("Transient op failed, timestep too
small") while the first driver's circuit converged. The undershoot detector had its n-well on its own
source, behind the 10 kohm rppd. With the n-well on VIN instead, the operating point converges and the bench
gives 136 mV of undershoot (``signoff sim signoff/ldo.toml loadstep --corner slow_cold``, schematic). The
body effect of the 16 mV across that resistor lowers the detector's rest current from 1.58 to 1.44 uA (driver alone, ideal 2 uA IBP, tt, a deck
outside the repository).
