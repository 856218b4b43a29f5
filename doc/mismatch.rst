Mismatch sweeps
===============

CI runs the offset and comparator benches over 30 fixed-seed mismatch samples. ``make mismatch`` runs the
same benches over 100 samples at tt and 30 at slow_cold and fast_hot, outside CI, and prints for each figure
its mean, its sigma (the sample standard deviation, as signoff uses), the 3 sigma band about the mean and
every sample that gave no value. It runs these commands, at most two simulations at once by default
(``SWEEP_JOBS``):

.. code-block:: sh

   signoff sim signoff/ldo.toml offset comparator --corner tt --samples 100 -j 2 --out build/mismatch/tt
   signoff sim signoff/ldo.toml offset comparator --corner slow_cold,fast_hot --samples 30 -j 2 --out build/mismatch/corners
   python3 -m ldo_measure.sweeps mismatch build/mismatch/tt build/mismatch/corners --csv build/mismatch/samples.csv

The samples are signoff's fixed seeds, so samples 1 to 30 are the ones CI runs, and the corners use the same
seeds. The target exits non-zero when a sample gives no value, once every run is done.

Results
-------

The figures below come from the two ``signoff sim`` commands above with ``-j 1``, on the circuit of commit
c0378ec (ldo_core extracted from its layout, every other block as its schematic), summed up by the last
command at commit 91b0e57. The tt run took 25 min 36 s and the corner run 16 min 31 s of wall time on one
core, and no sample ran longer than 62 s.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Samples with a value
     - Mean
     - Sigma
     - 3 sigma band
     - Limit
   * - untrimmed VOUT error (offset.vout_error_pct)
     - tt
     - 100 of 100
     - 0.570 %
     - 0.673 %
     - −1.448 to 2.587 %
     - ±7.5 %
   * - untrimmed VOUT error
     - slow_cold
     - 28 of 30
     - 0.287 %
     - 0.604 %
     - −1.526 to 2.099 %
     - ±7.5 %
   * - untrimmed VOUT error
     - fast_hot
     - 30 of 30
     - 0.892 %
     - 0.663 %
     - −1.099 to 2.882 %
     - ±7.5 %
   * - load shift, 1 to 10 mA (offset.load_shift_pct)
     - tt
     - 100 of 100
     - −0.0942 %
     - 0.0054 %
     - −0.1104 to −0.0780 %
     - ±0.25 %
   * - load shift
     - slow_cold
     - 28 of 30
     - −0.0568 %
     - 0.0056 %
     - −0.0736 to −0.0400 %
     - ±0.25 %
   * - load shift
     - fast_hot
     - 30 of 30
     - −0.2330 %
     - 0.0086 %
     - **−0.2586** to −0.2073 %
     - ±0.25 %
   * - comparator offset (comparator.offset_mv)
     - tt
     - 96 of 100
     - 0.106 mV
     - 1.082 mV
     - −3.139 to 3.352 mV
     - σ at most 4 mV
   * - comparator offset
     - slow_cold
     - 30 of 30
     - 0.158 mV
     - 1.159 mV
     - −3.319 to 3.634 mV
     - σ at most 4 mV
   * - comparator offset
     - fast_hot
     - 30 of 30
     - 0.094 mV
     - 1.194 mV
     - −3.488 to 3.675 mV
     - σ at most 4 mV

Samples 1 to 30 at tt give the figures of the CI run of 87c4a86: 1.1947 mV for the comparator, and 3 sigma
bands of −1.289 to 2.492 % for the VOUT error and −0.1115 to −0.0771 % for the load shift.

The untrimmed VOUT error and the comparator offset hold their limits by a wide margin over 100 samples. The
load shift at fast_hot does not. Its 3 sigma band reaches −0.2586 %, beyond the −0.25 % of the project's row
offset_load_shift_corners, and its worst sample gives −0.251 %. In CI that row has no figure because of the
two slow_cold samples below, so this miss is hidden there.

Samples without a value
-----------------------

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner, sample
     - What ngspice reported
   * - offset
     - slow_cold 11 and 12
     - "Transient op failed, timestep too small", so no operating point (the same two samples as in CI)
   * - comparator
     - tt 41
     - "Timestep too small" at 1.219 us, trouble with node vtarget
   * - comparator
     - tt 43
     - "Timestep too small" at 1.218 us, trouble with node vout
   * - comparator
     - tt 52
     - "Timestep too small" at 0.219 us, trouble with node cmp_clk
   * - comparator
     - tt 61
     - "Timestep too small" at 1.218 us, trouble with node trim_mode

Each failed comparator sample stops in one of its twelve bisection transients, and the bench then reports 11
of 12 runs passing its checks. Three of the four stop about 18 ns after the clock edge at 1.2 us, and the
fourth 19 ns after the edge at 0.2 us. CI's 30 samples do not reach them. The cause was not traced, and the bench was not changed.
