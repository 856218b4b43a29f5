Comparator attenuator without a DC path
=======================================

The regulation bench at slow_cold failed its operating point. ngspice reported a singular matrix at the nodes
of the comparator's attenuator string, then gave up in its transient fallback with the string's nodes driven
far outside the rails. In that version the bottom leg of 19 rppd units hung from the tap, with an NMOS switch
at its foot. With TRIM_MODE low the switch was off, so the leg's nodes floated on VOUT with no current and no
path to a fixed node.

The foot of the bottom leg is now tied to ground and the switch sits at the top of the leg, between the tap
(SENSE) and the leg. It is a PMOS with its n-well on SENSE, because it must pass about 1.2 V, and its gate is
driven from an inverter on TRIM_MODE. With the attenuator off, the leg rests at ground through its own
resistors and SENSE rests at VOUT through the top leg, both without current. The switch is then off with its
gate at DVDD, at most 0.12 V below its source at slow_cold, so it only leaks. When on, its resistance (under
1 kohm) adds 0.3 % to the 298 kohm bottom leg and moves the 285/286 ratio by about 0.001 %.

With this change `signoff sim signoff/ldo.toml regulation --corner slow_cold` completes its operating point
and prints vout_v = 1.1997 V (schematic). Note that the operating point still converges only through ngspice's
transient fallback: direct Newton, gmin and source stepping fail at slow_cold, and the singular-matrix
warnings now name the feedback divider's nodes while the regulator is disabled.
