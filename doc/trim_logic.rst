trim_sar logic bench and reset test
===================================

trim_sar is checked as RTL in Icarus by two benches under benches/logic. The self-checking bench runs it
against a behavioural regulator and comparator through a full trim for every target position, and checks the
code, the handshake and the comparator clock on the way. The reset test checks that no output is unknown
once reset is asserted. Both belong to the command bench ``logic`` in signoff/ldo.toml, which prints the
figures ``failures`` and ``x_outputs`` for the specification's rows logic_bench and logic_reset. Logic
simulation has no process corner, so the bench is declared with ``no_corners`` and runs once.

Running the benches
-------------------

You run both benches through signoff with::

    signoff sim signoff/ldo.toml logic --corner tt

or directly with ``python3 -m ldo_measure.logic``, which writes its images and logs to build/logic. The
script compiles each bench with ``iverilog -g2012`` and runs it with ``vvp``. It passes every progress line
to standard error and prints only the two figures on standard output. It exits non-zero with a message when
iverilog or vvp is missing, when a bench does not compile, when vvp fails or runs longer than 120 s, and when
a figure line is missing, repeated or not a count.

Regulator and comparator model
------------------------------

The testbench models VOUT at each code as V16 · (1 + 0.007 · (code − 16)), where V16 is chosen so that the
1.200 V target falls at a given position in the trim range. The comparator evaluates on the rising edge of
cmp_clk, decides whether VOUT · (1 − LSB/2) lies below 1.200 V, and drives cmp_low with that decision 200 ns
later. It holds the decision until the next evaluation, as the comparator's SR latch does, so trim_sar takes
it on the next rising clk edge. The clock runs at 100 kHz. The ``real`` arithmetic stays in the testbench.

Cases
-----

Each case sets V16 and fuse pins, pulses start across one rising clk edge and runs the trim to done. The
target is placed at 0.05, 0.25, 0.5, 0.75 and 0.95 LSB past each code.

.. list-table::
   :header-rows: 1

   * - Target position
     - Cases
     - Accepted code
   * - below code 0
     - 5
     - 0
   * - between code k and k + 1, for k from 0 to 30
     - 155
     - k or k + 1, the two codes whose VOUT straddles 1.200 V
   * - above code 31
     - 5
     - 31

Every fourth case holds start across two rising edges, so the second edge falls while trim_sar is busy and
must be ignored. After each case the bench either asserts reset with clk stopped low, asserts it with clk
stopped high, or starts the next trim directly from done, in turn. Before the sweep, two trims are reset
after their second step, once with clk stopped low and once with clk stopped high. Each case prints a line
with its target position, the returned code and the failures so far.

Checks
------

Every failed check adds one to ``failures``. The first 40 are printed with their time.

.. list-table::
   :header-rows: 1

   * - Check
     - When
   * - The returned code is one of the accepted codes above.
     - at done
   * - Each code that the comparator evaluates is the trial that a 5-bit search from 16, MSB first, expects
       from the decisions so far.
     - at every rising cmp_clk
   * - busy rises on the start edge with code 16 and falls on the fifth edge after it, as done rises.
       busy and done are never high together.
     - every clock period
   * - Exactly five evaluations per trim, and none after done.
     - at done and after the hold
   * - cmp_clk equals ``busy & ~clk`` once settled, so it is low whenever busy is low and is the inverted
       clk while busy.
     - 1 ns after any change of clk, rst_n, busy, done, cmp_clk, code or fuse
   * - cmp_clk rises only on a falling clk edge, falls only on a rising clk edge or a reset, and never
       moves twice in one instant.
     - every cmp_clk edge
   * - code stands still while cmp_clk is high.
     - every code change
   * - code holds the result for three periods after done, while cmp_low and the fuses toggle.
     - after done
   * - code shows the fuses whenever trim_sar is idle, and after reset for four fuse patterns.
     - after every change, and after each reset
   * - A reset with clk stopped clears busy, done and cmp_clk and shows the fuses on code, 1 µs later.
     - each reset
   * - No output is unknown.
     - 1 ns after any change

Reset test
----------

The reset test instantiates trim_sar 16 times with every input driven and clk held still. The instances
cover clk held low and high, cmp_low low and high, start low and high, four fuse patterns (00000, 11111,
10101, 01010), and rst_n either low from time 0 or high at time 0 and falling at 10 ns. The test counts the
output bits (code, cmp_clk, busy, done) that are x or z in every instance 100 ns into reset, and again 100 ns
after reset is released with clk still stopped. It prints ``x_outputs`` as that count.

Note that an RTL flip-flop with asynchronous reset acts on the reset edge. A testbench that sets rst_n low
in its declaration gives Icarus no edge, so the flip-flops stay unknown although the gates would reset.
Drive rst_n from an initial block or from a source, as both benches do.

The benches compare each output bit with 0 and 1 instead of calling ``$isunknown``, because Icarus 13
returned 1 from ``$isunknown`` for some concatenations and selects of nets whose bits were all known.

Results
-------

The figures below come from ``signoff sim signoff/ldo.toml logic --corner tt`` on the RTL of this branch,
with the behavioural regulator and comparator above (no transistors are simulated).

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Value
     - Limit
   * - logic_bench
     - logic.failures
     - 0 over 165 cases and 2 resets during a trim
     - at most 0
   * - logic_reset
     - logic.x_outputs
     - 0 over 16 instances at 2 times
     - at most 0

The bench found no fault in trim_sar, and the RTL was not changed.

Planted fault
-------------

tests/faults/sar_keep_polarity.patch inverts the test of cmp_low, so trim_sar keeps the bit under test when
the comparator saw VOUT high. It is a [[fault]] in signoff/ldo.toml that must fail the row logic_bench. With
the patch applied to a copy of the repository (``patch -p1``), the same command gave ``failures = 827`` and
``x_outputs = 0``, and the first failure was the comparator evaluating code 8 where the search expects 24.
tests/test_logic.py repeats this on a copy of rtl/trim_sar.sv.

Limits of the bench
-------------------

The RTL has no gate delays, so the bench cannot see a glitch that only a delay would make. A trim_sar that
drives cmp_clk as ``busy & ~clk`` without the enable latch passes it, because busy changes only while clk is
high. Such a glitch must be shown on the synthesised netlist with its delays, which this bench does not do.

start is taken as a level. If start is still high on the first rising edge after done, a new trim begins and
done stays high for one period only. The bench holds start across at most two edges, both during busy.
