Comparator mismatch sample stopped
==================================

Mismatch sample 6 of the comparator bench stopped with "timestep too small, trouble with node vout". The
same deck, rerun outside signoff at tt with the kit's mismatch libraries and seed 6, stops the same way on
the earlier comparator (11 of 12 bisection runs pass). The bench holds TRIM_MODE high, so the
earlier foot switch was on in that run, and the failure lay 34 ns after a rising clock edge, during a
decision, not at the operating point. Its exact cause was not traced further. The failing step involves the same attenuator
(node vout drives the 1 kohm top leg), and it no longer occurs after the change below.

With the bottom leg grounded and switched at its top (see the note on the attenuator's DC path), seed 6
completes and gives an offset of 2.64 mV. Seeds 1 to 10 all complete. Their offsets (schematic, tt, mismatch libraries, one run of the bench deck for each seed) have
a mean of 0.61 mV and a standard deviation of 1.52 mV, against the specification's 4 mV and the plan's
2.5 mV. The 30-sample run of the comparator bench through signoff was not made.
