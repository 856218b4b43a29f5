READY from the bias current
===========================

In the first circuit READY was the inverse of the start-up sense node SU, which the bias mirror pulls
down once the beta multiplier runs. The EN edge coupled through the hold switch into SU and drove it to
−0.59 V, so READY rose 13 to 18 ns after EN, before the bias ran, and at slow_cold fell again at 2.5 us.
The bias bench only looked for a first rising edge and was met by that glitch.

READY now comes from its own sense node SR. A copy of the EA's reference current (XM19, gate on
IBIAS_N) discharges SR against a PMOS copy of half the multiplier's current (XM18), and three inverters
give READYB and READY. SR is held at VIN while disabled, so the EN edge can only push it higher. Because the
start-up kick pulls PB down and inflates every PMOS copy, XM18 also holds SR high for as long as the kick
lasts. The bias bench counts READY's rising edges and takes the EA reference current at the first one.

Two faults were met on the way, both in the bias bench at slow_cold on the schematic:

- With XM19 on NB, READY rose 0.74 us after EN while the EA reference line still carried nothing. The
  EA's sink gates put tens of picofarads on IBIAS_N, and the 1.36 uA of the bias at slow_cold takes many
  microseconds to charge them. XM19 now reads IBIAS_N itself, and XM23 adds eight times the bias current to
  the line until READY.
- A boost path switched by both SU and READY left the node between its two switches floating while
  disabled, and the operating point at slow_cold stopped with "timestep too small". The boost is now one
  switch and one current source, and the gates of the weak SU pull-up stack are on GND, so no node of
  either floats.

The kick still inflates the line at tt and fast_hot: READY rises with the EA reference current at 10.6
and 7.3 times its settled value, and at 1.0 times at slow_cold. A weaker kick took the share at tt down to
2.8, but the operating point at slow_cold then failed again, so the kick was left at L = 5 um.

.. list-table:: Bias bench, schematic (``signoff sim signoff/ldo.toml bias --corner CORNER``)
   :header-rows: 1

   * - Corner
     - READY rises
     - Delay after EN
     - Reference current at READY / settled
     - Settled current
   * - tt
     - 1
     - 0.12 us
     - 10.6
     - 2.04 uA
   * - slow_cold
     - 1
     - 0.60 us
     - 1.00
     - 1.36 uA
   * - fast_hot
     - 1
     - 0.11 us
     - 7.3
     - 2.78 uA
