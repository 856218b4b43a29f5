Comparator offset at the corners
================================

The trim comparator compares the attenuated VOUT (VOUT times 1 − LSB/2, about 1.196 V) with VTARGET
(1.200 V). A resistively loaded NMOS pair, biased only while TRIM_MODE is high, amplifies the difference by
about 3 and shifts the common mode down by about 0.13 V. A StrongARM latch on DVDD then decides on the
rising CMP_CLK edge, and an SR latch holds CMP_OUT until the next decision. With TRIM_MODE low the
preamplifier's supply switch (XMpre_enable) is open, so the comparator draws no static current when the
attenuator is off and CMP_CLK is idle.

.. list-table::
   :header-rows: 1

   * - Stage
     - Devices
     - Bias at tt
   * - preamplifier pair
     - XMamp_sense, XMamp_target, 16 um / 2 um each
     - about 2.4 uA a side, set by XRtail (about 180 kohm) from the pair's source
   * - preamplifier loads
     - XRload_sense, XRload_target, about 60 kohm each
     - outputs about 1.06 V
   * - latch pair and tail
     - XMin_sense, XMin_target, 16 um / 1 um; XMtail 0.3 um / 8 um
     - clocked, no static current

Because the tail current is set by a resistor from the pair's source, the drop across the loads follows
the ratio of the resistors and the pair's source voltage, and the pair stays saturated at every corner.

Cause of the offset at slow_cold
--------------------------------

The first comparator drove the latch pair straight from the inputs. At slow_cold (ss, −40 °C, DVDD
1.08 V) the inputs sit about 0.12 V above DVDD, so the pair's source node rests near 0.75 V, while the
latch NMOS devices only conduct once the pair's drains have fallen to about 0.5 V. In a transient of the
nominal circuit the drains reached the source node 9 ns after the clock edge, with only 7 mV of
difference between them, and the pair then acted as a resistor. The latch NMOS pair decided alone. A
1 mV shift of XMn_sense's gate moved the input-referred offset by 2.27 mV at slow_cold and by 0.43 mV
at tt, so its 4 um² devices (2.8 mV threshold sigma across the pair) set the 7 mV spread.

With the preamplifier the same test gives these input-referred shifts for 10 mV on one gate (nominal
models, comparator bench deck run outside signoff with a voltage source in series with the gate):

.. list-table::
   :header-rows: 1

   * - Gate shifted by 10 mV
     - slow_cold
     - tt
     - fast_hot
   * - preamplifier pair
     - 10.0 mV
     - 10.0 mV
     - 10.0 mV
   * - latch pair (XMin_sense)
     - 2.81 mV
     - 3.32 mV
     - 3.71 mV
   * - latch NMOS (XMn_sense)
     - 0.55 mV
     - 0.82 mV
     - 1.09 mV
   * - latch PMOS (XMp_sense)
     - 0.00 mV
     - 0.04 mV
     - 0.16 mV

The input pair now decides at every corner.

Mismatch runs
-------------

Every figure below comes from the comparator's schematic (the comparator bench simulates it alone), 30
samples with the kit's mismatch libraries, with the command in the first column. Each sample took about
6.5 CPU-seconds.

.. list-table::
   :header-rows: 1

   * - Command
     - Sigma
     - Mean
     - Range
   * - ``signoff sim signoff/ldo.toml comparator --corner tt --samples 30 -j 2``
     - 1.195 mV
     - +0.13 mV
     - −2.64 to +1.93 mV
   * - ``signoff sim signoff/ldo.toml comparator --corner slow_cold --samples 30 -j 2``
     - 1.159 mV
     - +0.16 mV
     - −2.64 to +2.05 mV
   * - ``signoff sim signoff/ldo.toml comparator --corner fast_hot --samples 30 -j 2``
     - 1.194 mV
     - +0.09 mV
     - −2.60 to +2.01 mV
   * - the slow_cold command with ``--at vdd=3.6``
     - 1.159 mV
     - +0.16 mV
     - −2.64 to +2.05 mV

Every sample converged and lay inside the bench's ±20 mV bracket. The plan's budget is 2.5 mV and the
specification's limit 4 mV. The project's row comparator_offset_corners holds the same 30 samples at
slow_cold and fast_hot.

Before the change the slow_cold command gave 7.02 mV over 29 samples, and sample 14 lay outside the
bracket.

Bench
-----

The comparator bench now loads VOUT with the 50 pF that the regulator's output carries. Without it,
mismatch sample 1 at slow_cold stopped with "timestep too small" at node VOUT during a decision 0.04 mV
from the threshold, in the same way as sample 6 of the earlier comparator (see the note on that sample).
With the load in place that sample completes.

Idle current
------------

With TRIM_MODE low and CMP_CLK low the preamplifier has no supply. The quiescent bench
(``signoff sim signoff/ldo.toml quiescent --corner tt``, extracted core) gave 89.103 uA, of which 0.85 nA
from DVDD. With TRIM_MODE high the preamplifier adds about 5 uA from DVDD to the attenuator's 4 uA from
VOUT, during trim only. Note that a DC operating point of the comparator alone can settle with the SR
latch at its metastable point and show about 25 uA from DVDD. That current is not there in a transient.
