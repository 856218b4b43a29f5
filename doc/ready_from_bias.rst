READY from the bias current
===========================

In the first circuit READY was the inverse of the start-up sense node SU, which the bias mirror pulls
down once the beta multiplier runs. The falling EN_HVB edge coupled through the gate of the 500 um weak
pull-up into SU and drove it to −0.59 V, so READY rose 13 to 18 ns after EN, before the bias ran, and at
slow_cold fell again at 2.5 us. The bias bench only looked for a first rising edge and was met by that
glitch.

READY now comes from its own sense node SR. A copy of the EA's reference current (XM19, gate on
IBIAS_N) discharges SR against a PMOS copy of half the multiplier's current (XM18), and three inverters
give READYB and READY. SR is held at VIN while disabled, so an EN edge can only push it higher, and the
start-up kick, which pulls PB down and inflates every PMOS copy, holds SR high for as long as it lasts.
The weak SU pull-up (XM10) has its gate on GND, so no EN edge couples into SU. The bias bench counts
READY's rising edges and reads the EA reference current at the first one.

The EA's sink gates put about 28 pF on IBIAS_N, and the line has to be charged before the amplifier can
take the gate. The kick (XM12, 1 um by 3 um) charges it through the inflated copy XM5, which brings
READY within 0.4 us of EN at every corner. READY then rises with the reference current at 1.0 to 10
times its settled value. XM27 is a gate capacitance from EN_HVB to VIN. It replaces the balance that the
long pull-up's gate used to give, so the EN shifter still wakes with EN_HV low when VIN rises while DVDD
is absent.

Three other ways of charging the line were tried on the schematic and dropped:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Seen
     - Cause
   * - Eight times the bias current into IBIAS_N until READY
     - The operating points of the psrr and offset benches at slow_cold fell back to ngspice's
       transient fallback and took 4 to 9 CPU-minutes, and the trim bench's held-code operating point
       failed.
     - The boost closes a loop through READY at DC.
   * - 24 times the bias current while SU is high, through an NMOS switch on SU
     - READY within 1.3 us at slow_cold, but the line overshot to 8 times its current at tt, and the
       start-up peak at fast_hot reached 1.327 V against 1.32 V on the extracted core.
     - The boost runs past READY until the kick ends.
   * - 12 and 16 times the bias current until READY, with READY latched
     - The regulation bench at slow_cold failed its operating point, and the loop and psrr benches at
       slow_cold and 10 mA converged into a state with no loop gain.
     - The latch adds a second DC state.

The disabled operating point also proved sensitive to small changes at slow_cold, where the divider's and
the comparator's rppd strings sit at zero bias with VOUT at 0 V and ngspice reports a singular matrix
there. A kick device stacked above its EN switch left the node between them floating while disabled, so
the EN switch XM13 now sits above the kick device XM12.

.. list-table:: Bias bench, schematic (``signoff sim signoff/ldo.toml bias --corner CORNER`` with the
   core's layout keys taken out)
   :header-rows: 1

   * - Corner
     - READY rises
     - Delay after EN
     - Reference current at READY / settled
     - Settled current
   * - tt
     - 1
     - 0.11 us
     - 10.5
     - 2.04 uA
   * - slow_cold
     - 1
     - 0.25 us
     - 0.99
     - 1.36 uA
   * - fast_hot
     - 1
     - 0.10 us
     - 5.5
     - 2.78 uA
