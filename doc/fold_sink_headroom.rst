Folding sinks below saturation
==============================

The folding sinks of ldo_ea (XMsa and XMsb, W/L = 100/10 um) sit below their saturation voltage at every load.
The cascode bench reads Vds - Vdsat from the PSP operating point of each sink. On the schematic it gives
-0.038 V at tt and 0 mA, -0.034 V at tt and 10 mA, -0.040 V at slow_cold and 0 mA and -0.044 V at slow_cold and
10 mA, against the project's row of at least +0.1 V. The NMOS cascode gate bias (XMnb2) puts the sinks only
0.13 to 0.22 V above ground, while the long sinks need 0.17 to 0.25 V to saturate.

The gate bias of the NMOS cascodes must rise by about 0.15 V, or the sinks must be made shorter and wider, to
meet the row. Until then cascode_sink_headroom stands in the pending list.

The cascode branches themselves are well fed in this amplifier. The load copy drains into the reference
diode, so the sinks, the tail and the branches all grow with load. Each branch carries 30.4 uA at tt and
27.5 uA at slow_cold with 10 mA of load, against a whole tail current of 11.9 uA and 10.6 uA. Note that the
no-load branch (7.7 uA at tt, 4.9 uA at slow_cold) is below the tail current at 10 mA.

The figures come from `signoff sim signoff/ldo.toml cascode --corner tt` and `--corner slow_cold`, on the
schematic.
