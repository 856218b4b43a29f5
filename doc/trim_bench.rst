Trim bench
==========

The trim bench runs the production trim on the whole regulator and then checks VOUT with the returned code
held. You run it at one corner with::

    make logic
    signoff sim signoff/ldo.toml trim --corner tt --samples 0

The command is ``python3 -m ldo_measure.trim``. It needs build/trim_sar, the vvp file that ``make logic``
builds from rtl/, and stops with an error when that file is missing or older than its sources.

Trim run
--------

The trim is done at 27 C, VIN 3.3 V and 1 mA whatever the corner, with the corner's process, resistor,
capacitor and HBT models and its DVDD. The transient starts from a DC operating point with the regulator
enabled. trim_sar runs in ngspice through d_cosim (Icarus). Bridges at half DVDD feed its inputs, and
bridges with 5 ns edges drive TRIM[4:0], TRIM_MODE and CMP_CLK through 1 kohm each.

======================  =====================================================
Time                    Event
======================  =====================================================
0.2 us                  rst_n released, code shows the fuse pins (16)
1 us                    first rising edge of the 100 kHz clock takes start
6, 16, 26, 36, 46 us    comparator decisions (CMP_CLK high)
51 us                   last bit taken, done asserted, TRIM_MODE low
51.5 us                 end of run
======================  =====================================================

The run is repeated with VREF at 0.600 V, 0.645 V and 0.555 V (nominal, high and low). In a mismatch sample
only the nominal case is run.

Held code
---------

A second deck holds the code on the TRIM pins with TRIM_MODE and CMP_CLK low. It takes VOUT at the returned
code and its two neighbours at the trim conditions, one operating point each, and widens the range until
1.200 V lies inside it. The code is correct when it is one of the two codes whose VOUT straddles 1.200 V.
Then one nested DC sweep per temperature (-40, 27 and 85 C) steps VIN from 3.6 V to 1.8 V in 0.3 V steps and
the load over 0, 1 and 10 mA, and the worst VOUT error over every point is reported.

Every operating point must show READY high, and the bench stops with an error on any ngspice error, on an
operating point that needed ngspice's transient fallback, and on a trim run whose VOUT before the last code
step differs by more than 1 mV from the held operating point at that code.

Figures
-------

=========================  ==============================================================
Figure                     Meaning
=========================  ==============================================================
code_correct               1 when the nominal case returned a straddling code
code_correct_high, _low    the same with VREF high or low
vout_error_pct             worst abs(VOUT - 1.2 V) / 1.2 V in %, over all cases
code, code_high, code_low  returned codes
straddle_below, _above     the straddling pair of each case (with _high or _low)
error_nominal_pct etc.     worst error of each case
=========================  ==============================================================

Results
-------

Each row comes from the schematic, from one run of ``signoff sim signoff/ldo.toml trim --corner CORNER
--samples 0`` at commit "Refuse the transient fallback and start each sweep at 3.6 V". CPU time is the
command's own, against the 3 minutes that a bench run may take.

===========  ==========  ===============  =============  ==================  ========
Corner       Codes       Straddling       All correct    vout_error_pct      CPU time
===========  ==========  ===============  =============  ==================  ========
tt           16, 6, 28   15-16, 5-6,      yes            0.771 (low VREF)    146 s
                         27-28
slow_cold    16, 6, 28   15-16, 6-7,      yes            0.723 (low VREF)    148 s
                         27-28
fast_hot     16, 6, 28   15-16, 5-6,      yes            0.831 (low VREF)    122 s
                         27-28
===========  ==========  ===============  =============  ==================  ========

Codes and pairs are listed as nominal, high and low. The specification allows 2.5 %. Two tt mismatch
samples were run by hand with the kit's mismatch libraries (seeds 1 and 2, nominal case only). They returned
codes 17 and 16, both correct, with vout_error_pct of 0.554 and 0.497 and about 40 s of CPU time each. The
10-sample row through signoff was not run.
