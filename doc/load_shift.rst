VOUT change with load after trim
================================

Trim cancels the error amplifier's offset at 1 mA. The offset bench holds the nominal code and takes VOUT from
operating points at 1 and 10 mA in the same mismatch sample, and prints the change as load_shift_pct. The
project's row holds its mean plus and minus 3 sigma within 0.25 %.

.. list-table::
   :header-rows: 1

   * - Corner
     - Samples
     - Mean
     - Sigma
     - 3-sigma band
   * - tt
     - 30
     - -0.107 %
     - 0.045 %
     - -0.242 to +0.029 %
   * - tt
     - 10
     - -0.110 %
     - 0.049 %
     - -0.258 to +0.038 %
   * - slow_cold
     - 10
     - -0.145 %
     - 0.064 %
     - -0.337 to +0.046 %

The figures come from the schematic, through `signoff sim signoff/ldo.toml offset --corner tt` (30 samples)
and the same command with `--samples 10` at tt and slow_cold. The row runs at tt, where it is met by 0.008 %
with 30 samples. It is missed at slow_cold, which the row does not cover.

Most of the shift is the mean (-0.11 % at tt), not the mismatch spread, so the finite loop gain at 10 mA
uses most of the budget. More DC gain at 10 mA, or degenerated sinks and mirror to shrink the spread, will
be needed before the row holds at slow_cold.

Samples at the outer corners
----------------------------

The project's row offset_load_shift_corners holds the same 30 samples at slow_cold and fast_hot. At
slow_cold the offset bench with its .nodeset guess alone left 18 of the 30 samples without an operating
point (every method failed, ending in "timestep too small" at node vin). The bench now also solves with
KLU and 1e14 ohm from every node to ground, as the codes bench does.

.. list-table::
   :header-rows: 1

   * - Corner
     - Samples solved
     - Mean
     - Sigma
     - 3-sigma band
   * - tt
     - 30 of 30
     - -0.103 %
     - 0.009 %
     - -0.127 to -0.076 %
   * - slow_cold
     - 21 of 30
     - -0.062 %
     - 0.005 %
     - -0.077 to -0.046 %
   * - fast_hot
     - 29 of 30
     - -0.240 %
     - 0.011 %
     - -0.272 to -0.208 %

The figures come from the schematic of every block but ldo_core, which is extracted, through
``signoff sim signoff/ldo.toml offset --corner CORNER --samples 30 -j 2``. The tt run gives the row
offset_load_shift its earlier figure (-0.127 %), and every tt sample solved. Each sample took under
50 CPU-seconds.

At slow_cold, samples 1, 9, 12, 13, 16, 17, 22, 23 and 24 still failed every method. Copies of their run
decks with 1e12 ohm in place of 1e14 ohm solved samples 9, 12, 13, 16 and 22 directly, and samples 1, 17,
23 and 24 failed with either shunt and with 1000 Newton iterations. The failures name only the supply
node, so they point at the solver's start and not at a node of the circuit. Since which samples fail
moves with every option, a single set of options will not serve. What remains is an operating point
taken from a short transient after start-up, or a command bench that retries a failed sample with the
next shunt as the trim bench does. Neither was tried here, so the row is not met at slow_cold.

At fast_hot sample 11 converged only through the transient fallback, which the post rejects. The 29
samples that solved already lie outside the limit: the mean shift of -0.240 % uses almost the whole
0.25 % budget, so the row is missed at fast_hot by the circuit, not by the bench. That shift comes from
the loop's finite DC gain at 10 mA and 85 °C, which belongs to the error amplifier and the pass device.

With the undershoot sink's gate coupled to VOUT (load step attempt 18), the same 30-sample runs on a copy
of the tree gave -0.2569 % at 3 sigma at fast_hot with every sample solved, and -0.1067 % at tt. The
resting pull-down, which no longer reaches the gate in any sample, was worth about 0.015 % of the fast_hot
shift. At slow_cold samples 4, 23 and 26 still found no operating point. Nodesets on NBIAS and on the
sink's gate solved 23 and 26 but lost 19 and 24, so they were not kept.

With XRline and XM28 in ldo_bias (the note on the overshoot at enable), the CI run of commit 7a23708 gives
-0.2655 % at 3 sigma at fast_hot (worst sample -0.2573 %) and -0.1088 % at tt. At slow_cold sample 8 found
no operating point, and the 29 samples that solved give -0.0691 %.
