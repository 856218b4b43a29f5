Pull-down inhibit and recovery from a high VOUT
===============================================

The undershoot detector of ldo_pass is AC-coupled to VOUT, so it reads any falling VOUT as an
undershoot. While VOUT decays from far above its target, the pull-down held the gate near 2.6 to 2.8 V
and the pass device on, and VOUT came back at about 0.13 V/us instead of at the rate of its load and
divider current. From 3.0 V at tt it took 14.3 us to return within 2 %.

The pull-down now has an inhibit. A small comparator of VFB against VREF_SS in ldo_pass opens a switch
(XMsw) in the source of the pull-down output XMpulld once VFB lies about 23 mV above VREF_SS, which is
46 mV at VOUT. PULLD stays on its clamp, so the pull-down is ready again as soon as the switch closes.
The threshold comes from the comparator's 2:1 mirror and follows the slope factor of its input pair
with temperature. The pull-down stays armed at rest and through the soft-start ramp, where VFB follows
VREF_SS from below. While READY is low, and until the driver's own bias runs, the comparator's output
is held low and its switch closed.

The recovery bench holds VOUT at 1.5 V at no load through a bench switch, releases it at 1 us with a
10 ns edge, and measures the time until VOUT stays within 2 % of its final value. The project's row
recovery_time holds this within 5 us at every corner.

Attempts
--------

Every figure below comes from ``signoff sim signoff/ldo.toml BENCH --corner CORNER``, with the extracted
ldo_core and every other block as its schematic.

1. A comparator of VFB against VREF_SS with a 1.2:1 mirror, a threshold of 6 mV on VFB (12 mV at
   VOUT). Recovery took 1.24, 1.27 and 0.61 us at tt, slow_cold and fast_hot, but the load step over
   10 mismatch samples at fast_hot (``loadstep --corner fast_hot --samples 10``) gave 106.8 to
   228.4 mV, with four samples at 160 to 228 mV. The comparator compares VFB with VREF_SS, while the
   error amplifier regulates VFB at VREF_SS plus its own offset, whose 3 sigma is about 15 mV on VFB
   (the untrimmed spread of VOUT). Where that offset exceeds the threshold, the pull-down is disarmed
   at rest.
2. The pass current instead: a 1/600 replica of the pass device against a 12 nA reference, so the
   pull-down is inhibited only while the pass carries under a third of the divider's current. Neither
   the amplifier's offset nor the load enters that condition, and all 10 samples held (95.8 to
   111.0 mV). Under load the pass stays on while VOUT falls, though, so the codes bench's step from
   code 16 to code 0 at 1 mA ran at 0.03 V/us against the pull-down. At slow_cold code 0 read only
   -10.02 % against the -10 % limit, and the walk lost monotonicity. With both conditions combined,
   the loop bench's operating points at slow_cold and at tt and 1 mA failed every method or fell back
   to a transient that had not settled (VOUT at -11 V in one case).
3. The comparator of attempt 1 with a 2:1 mirror, so its threshold lies beyond the amplifier's offset.
   This is the circuit in spice/. Its figures are those of the README's run.

dc_second_state
---------------

A DC state with VOUT near VIN and READY high was listed as pending. The review of the macro with its
core drawn (finding 31 in the design review notes) forced VOUT through 1 ohm from 1.5 to 3.2 V at tt
(code 17) and from 1.4 to 1.76 V at slow_cold (code 24), on the circuit before the inhibit, and found no
second operating point with READY high. The state matched a transient fallback that stopped while VOUT
was still falling at the slow rate described above. That forced solve was not repeated here. With the
inhibit, VOUT falls at the rate of its divider current, and the recovery row shows the return from
1.5 V at every corner.
