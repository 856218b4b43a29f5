trim_sar logic bench and reset test
===================================

trim_sar is checked as RTL in Icarus by two benches under benches/logic, and in ngspice through d_cosim
against the compiled regulator model. The self-checking Icarus bench runs trim_sar against a behavioural
regulator and comparator through a full trim for every target position, and checks the code, the handshake
and the comparator clock on the way. The model trims run the same RTL against the Verilog-A model with each
corner's fitted DC card, and check the returned code against that card's own law. The reset test checks that
no output is unknown once reset is asserted. All three belong to the command bench ``logic`` in
signoff/ldo.toml, which prints the figures ``failures`` and ``x_outputs`` for the specification's rows
logic_bench and logic_reset. ``failures`` counts the failed checks of the Icarus bench and the failed model
trims together, and ``model_failures`` is printed beside it for the model trims alone. The bench is declared
with ``no_corners`` and runs once, because the corners enter through the cards.

Running the benches
-------------------

You run the benches through signoff with::

    signoff sim signoff/ldo.toml logic --corner tt

or directly with ``python3 -m ldo_measure.logic``, which writes its images and logs to build/logic. You
need ``make model`` first, for build/ldo.osdi. The script compiles each Icarus bench with ``iverilog -g2012``
and runs it with ``vvp``, then compiles rtl/trim_sar_cosim.sv and rtl/trim_sar.sv into the run folder for
d_cosim and runs the nine model trims. It passes every progress line to standard error and prints only the
figures on standard output. It exits non-zero with a message when iverilog, vvp or ngspice is missing, when a
bench does not compile, when vvp fails or runs longer than 120 s, when a figure line is missing, repeated or
not a count, when build/ldo.osdi is missing or older than model/ldo.va, and when the run folder's path holds
capital letters (ngspice lowercases the d_cosim path).

Regulator and comparator model
------------------------------

The Icarus bench models VOUT at each code as V16 · (1 + 0.007 · (code − 16)), where V16 is chosen so that the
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

Model trims
-----------

Each model trim is a transient in ngspice with trim_sar in d_cosim (Icarus) and the model ``ldo`` from
build/ldo.osdi, instance ``Nldo`` of the card's ``ldo_fitted``. The deck is generated by
ldo_measure/logic.py from benches/logic/trim_model.spice and benches/fixture.spice:

.. list-table::
   :header-rows: 1

   * - Part
     - Setting
   * - VIN, DVDD
     - 3.3 V through 0.1 Ω, 1.2 V through 1 Ω
   * - VREF
     - 0.600 V, 0.645 V or 0.555 V through 1 kΩ
   * - VTARGET
     - 1.200 V through 1 kΩ
   * - EN
     - DVDD through 1 kΩ, enabled from the operating point
   * - load
     - 1 mA, and 50 pF of the kit's MIM capacitors (typical)
   * - tester
     - reset released at 0.2 µs, start high from 0.4 to 3 µs, 100 kHz clock from 1 µs, fuse pins at code 16
       through 1 kΩ
   * - logic pins
     - one threshold at DVDD / 2 into trim_sar, outputs at DVDD with 5 ns edges through 1 kΩ
   * - transient
     - 100 ns step and largest step, to 56 µs

The last code is taken at 51 µs. The run goes on for 5 µs more, about 15 time constants of the model's
0.5 MHz loop, so VOUT at the end has settled on the returned code.

The references are the nominal 0.600 V and 0.600 V · (1 ± 0.075), the ends of the trim range, which put the
untrimmed VOUT at the 3 sigma offset that the specification admits. They are run at each of the three cards
model/cards/tt.spice, slow_cold.spice and fast_hot.spice, nine trims in all. A card holds g16, lsb and rout
alone. voff stays at the model's default of 0, and the transient parameters keep the model's defaults, which
is enough here because only the settled VOUT is compared.

For each trim the accepted codes are computed from the same card at the trim conditions::

    VOUT(code) = VREF · g16 · (1 + lsb · (code − 16)) + voff − rout · 1 mA

They are the two adjacent codes whose VOUT straddles 1.200 V, or code 0 or code 31 alone when 1.200 V lies
beyond the range. A trim counts one failure when any of these holds:

- the returned code is not an accepted code,
- VOUT at the end lies more than 1 mV from the law at the returned code, so the simulated model and the
  card disagree,
- the run stops before 56 µs, busy never rises, done is high before 51 µs, done is not high or busy not low
  at the end, or a TRIM pin sits between the logic levels,
- ngspice exits non-zero, logs an error or a transient fallback of its operating point, or runs past its
  limit of 20 CPU-seconds,
- the card is missing, holds anything but one ``.model ldo_fitted ldo`` line of g16, lsb, rout and voff,
  or gives a law that does not rise with code.

Each trim prints its corner, VREF, the returned code, the accepted codes with their VOUT, the final VOUT and
its verdict.

Note that trim_sar's outputs are given a d_cosim delay of 10 ns. With the default of 1 ns, the outputs that
trim_sar sets at time 0 fall due before ngspice's first step, d_cosim warns of an impossible delay, and in a
sweep of VREF 2 of 122 runs then advanced in steps of about 10 fs near 1 ns until they were stopped. With 10 ns
none of 242 runs did. The delay is far below the 10 µs clock period.

Model cards
-----------

The cards are generated files. You rebuild them with::

    make cards

which runs ``signoff sim signoff/ldo.toml model --corner X --out build/cards/X`` for tt, slow_cold and
fast_hot in turn and writes model/cards/X.spice with ``python3 -m ldo_measure.logic card X build/cards/X``.
The writer takes g16, lsb and rout from the run's ldo_fitted.json. The model bench fits the DC law first and
its loops, driver and Cc path after, so a run can stop after its DC fit. The writer then takes the three
values from the DC fit line of the run's command.log (``rout ... ohm, g16 ..., lsb ... %``, four significant
figures or more) and says so in the card's first lines, with the run's error. A run that gives neither
leaves the old card in place and stops ``make cards`` with an error. The card's first lines also name the
command and the commit.

The present cards come from ``make cards`` at commit c6a89b0, which took 305 CPU-seconds of ngspice. At every corner the model bench stopped after
its DC fit, because its fit of the fast path to the drain loop left an RMS residual above 0.25 (0.257 at
10 mA at tt, 0.278 at 10 mA at slow_cold and 0.258 at 1 mA at fast_hot), so every card holds the DC
fit from command.log.

.. list-table::
   :header-rows: 1

   * - Card
     - g16
     - lsb
     - rout (Ω)
   * - tt
     - 2.01349
     - 0.006999
     - 0.2056
   * - slow_cold
     - 2.006433
     - 0.007
     - 0.09758
   * - fast_hot
     - 2.019834
     - 0.006996
     - 0.6005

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

The figures below come from ``signoff sim signoff/ldo.toml logic --corner tt`` at commit f687eaa. The Icarus
benches simulate the RTL alone, and the model trims the RTL against the Verilog-A model with the cards
above (no transistors are simulated). The whole bench took 3.3 CPU-seconds.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Value
     - Limit
   * - logic_bench
     - logic.failures
     - 0 over 165 cases, 2 resets during a trim and 9 model trims
     - at most 0
   * - logic_reset
     - logic.x_outputs
     - 0 over 16 instances at 2 times
     - at most 0

.. list-table::
   :header-rows: 1

   * - Card
     - VREF (V)
     - Returned code
     - Accepted codes (VOUT in V)
     - VOUT at the end (V)
   * - tt
     - 0.600
     - 15
     - 15, 16 (1.19943, 1.20789)
     - 1.19943
   * - tt
     - 0.645
     - 5
     - 5, 6 (1.19851, 1.20760)
     - 1.19851
   * - tt
     - 0.555
     - 27
     - 26, 27 (1.19549, 1.20332)
     - 1.20332
   * - slow_cold
     - 0.600
     - 16
     - 15, 16 (1.19534, 1.20376)
     - 1.20376
   * - slow_cold
     - 0.645
     - 6
     - 5, 6 (1.19440, 1.20346)
     - 1.20346
   * - slow_cold
     - 0.555
     - 27
     - 27, 28 (1.19922, 1.20701)
     - 1.19922
   * - fast_hot
     - 0.600
     - 15
     - 14, 15 (1.19434, 1.20282)
     - 1.20282
   * - fast_hot
     - 0.645
     - 5
     - 4, 5 (1.19282, 1.20193)
     - 1.20193
   * - fast_hot
     - 0.555
     - 26
     - 26, 27 (1.19883, 1.20668)
     - 1.19883

Every trim returned the code of the pair whose VOUT lies nearer 1.200 V, as the model's comparator with
its half-LSB offset asks. The bench found no fault in trim_sar, and the RTL was not changed.

Planted fault
-------------

tests/faults/sar_keep_polarity.patch inverts the test of cmp_low, so trim_sar keeps the bit under test when
the comparator saw VOUT high. It is a [[fault]] in signoff/ldo.toml that must fail the row logic_bench. With
the patch applied to a copy of commit f687eaa (``patch -p1``) and ``python3 -m ldo_measure.logic`` run in it,
the bench gave ``failures = 836``, of which ``model_failures = 9``, and ``x_outputs = 0``. The first failure
of the Icarus bench was the comparator evaluating code 8 where the search expects 24, and every model trim
ended at code 0 or 31. tests/test_logic.py repeats both on a copy of rtl/trim_sar.sv, the model trims with a
test card whose pair is known by hand.

Limits of the bench
-------------------

The RTL has no gate delays, so the bench cannot see a glitch that only a delay would make. A trim_sar that
drives cmp_clk as ``busy & ~clk`` without the enable latch passes it, because busy changes only while clk is
high. Such a glitch must be shown on the synthesised netlist with its delays, which this bench does not do.

The model's comparator is untimed and the model ignores CMP_CLK, so the model trims check the codes
that the DC law asks for, not the comparator's timing. The cards leave the model's transient parameters at
their defaults, so the settling of VOUT between steps is the default model's, not a corner's.

start is taken as a level. If start is still high on the first rising edge after done, a new trim begins and
done stays high for one period only. The bench holds start across at most two edges, both during busy.
