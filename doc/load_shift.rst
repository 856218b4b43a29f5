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
