# berth-trim-ldo

berth-trim-ldo is a capacitor-less LDO hard macro in IHP SG13G2. It turns a 1.8 to 3.6 V battery rail into a
trimmed 1.20 V for the frequency synthesizer of an FSK transceiver, at 0 to 10 mA into 50 pF of on-chip load. A
transient driver beside the pass device answers fast load steps together with the cascode Miller path of the
error amplifier, and a 5-bit divider trim set by an on-chip successive-approximation controller removes the
untrimmed offset in production.

```
 VIN ──┬──────────────┬────────────────────────────┬───────────────────┐
       │           ldo_bias ── IB, READY ──► EA, driver, soft-start    │
 VREF ── ldo_softstart ── VREF_SS ──►┐                       ldo_pass: pass PMOS
                                     ldo_ea (folded cascode) ── GATE ──► + transient driver
                  VFB ──────────────►┘   ▲ cascode node                │
                   ▲                     └──── Cc (cap_cmim) ◄─────────┤
                   │                                                   ├──► VOUT
 TRIM[4:0] ─ ldo_shifter x5 ─► ldo_divider: rppd string, 32 taps ◄─────┘
 EN ─ ldo_shifter ─► EN_HV
 VTARGET ─► ldo_comparator ◄─ VOUT·(1 − LSB/2), CMP_CLK ◄─ trim_sar
```

## Results

Every figure below comes from one whole run, `signoff run -j 8 --out build/signoff/full6 signoff/ldo.toml`,
on the circuit of this commit with ldo_core drawn and extracted (every other block is its schematic), at the
corners tt (VIN 3.3 V, 27 °C), slow_cold (ss, 1.8 V, −40 °C, wcs passives) and fast_hot (ff, 3.6 V, 85 °C,
bcs passives). Each line gives signoff's own text: the worst figure, its limit and where it falls. The
mismatch rows use their fixed seeds at tt. psrr_1mhz, the stretch row, gave 12.0 to 13.9 dB.
The benches that start disabled take their operating point from a ramped power-up, which signoff notes as
a transient fallback; the operating point notes in doc/ give each bench's method.

| Row | Worst figure (extracted core, run full6) | State |
| --- | --- | --- |
| function_typical | 1.208153 V (at least 1.17, at most 1.23) at tt | met |
| function_corners | 1.21175 V (at least 1.17, at most 1.23) at fast_hot; 3 values from 1.2037 to 1.2118 | met |
| vout_after_trim | 0.9237 % (at most 2.5) at slow_cold; 3 values from 0.712 to 0.9237 | met |
| vout_after_trim_mismatch | 1.155 % (at most 2.5) at tt sample 10; 10 values from 0.5348 to 1.155 | met |
| trim_code_typical | 1 (at least 1) at tt; 3 values from 1 to 1 | met |
| trim_code_offset_high | 1 (at least 1) at tt; 3 values from 1 to 1 | met |
| trim_code_offset_low | 1 (at least 1) at tt; 3 values from 1 to 1 | met |
| trim_range_low | -11.2113 % (at most -10) at fast_hot; 3 values from -11.215 to -11.211 | met |
| trim_range_high | 10.4944 % (at least 10) at slow_cold; 3 values from 10.494 to 10.497 | met |
| phase_margin | 38.289 deg (at least 45) at tt iload=0.01; 9 values from 38.289 to 74.645, 5 outside | missed |
| quiescent_current | 89.0874 uA (at most 120) at tt | met |
| load_step_undershoot | 120.427 mV (at most 120) at fast_hot; 3 values from 111.16 to 120.43, 1 outside | missed |
| load_step_settling | 0.346964 us (at most 5) at slow_cold; 3 values from 0.21999 to 0.34696 | met |
| psrr_10khz | 48.1908 dB (at least 40) at slow_cold; 3 values from 48.191 to 53.11 | met |
| startup_time | 12.6936 us (at most 20) at slow_cold iload=0.01; 6 values from 8.7336 to 12.694 | met |
| startup_peak | 1.216897 V (at most 1.32) at fast_hot iload=0; 6 values from 1.2025 to 1.2169 | met |
| bias_startup | 1 (at least 1) at tt; 3 values from 1 to 1 | met |
| offset_3sigma | 3.142134 % (at least -7.5, at most 7.5) at tt, 3sigma of 30 samples; 2 values from -1.6441 to 3.1421 | met |
| comparator_offset | 1.751852 mV (at most 4) at tt, sigma of 30 samples | met |
| model_undershoot | there is no [[bench]] named model yet | not built |
| logic_bench | there is no [[bench]] named logic yet | not built |
| logic_reset | there is no [[bench]] named logic yet | not built |
| flow_setup_slack | there is no [[bench]] named flow yet | not built |
| flow_hold_slack | there is no [[bench]] named flow yet | not built |
| flow_route | there is no [[bench]] named flow yet | not built |

The project's own rows, from the same run:

| Row | Worst figure (extracted core, run full6) | State |
| --- | --- | --- |
| offset_load_shift | -0.1270445 % (at least -0.25, at most 0.25) at tt, 3sigma of 30 samples; 2 values from -0.12704 to -0.075862 | met |
| cascode_branch_current | 5.98141 uA (at least 0) at slow_cold iload=0.01; 3 values from 5.9814 to 12.143 | met |
| cascode_sink_headroom | 0.149562 V (at least 0.1) at slow_cold iload=0; 6 values from 0.14956 to 0.2515 | met |
| load_step_peak | 1.31655 V (at most 1.32) at fast_hot; 3 values from 1.2959 to 1.3166 | met |
| phase_margin_light_load | 61.3816 deg (at least 45) at slow_cold iload=0.0001; 3 values from 61.382 to 71.443 | met |
| stress_terminal_voltage | 3.80992 V (at most 3.6) at tt vdd=3.6; 3 values from 3.8029 to 3.8099, 3 outside | missed |
| stress_rail_excursion | 0.209954 V (at most 0.3) at tt vdd=3.6; 3 values from 0.20293 to 0.20995 | met |

The drawn core passes its own sign-off, `signoff run signoff/core.toml` (DRC, LVS, extraction and the
core_bias_startup row at every corner), with an area of 24,353 µm². The layout notes give its floorplan.

The crossings that the specification's ranges allow beyond the three corners were run once outside CI, on
an earlier circuit (commit 428d00e) except the VIN ramp with DVDD at 0 V, which was repeated on the present
bias. The note Crossing runs in doc/ records each.

signoff/pending lists every row that is not met, with its figure and reason, and the parts that are not built
yet. The notes in doc/ record each design failure and each attempt at a missed row, and doc/design_review.rst
keeps the findings of the design reviews with the bench that covers each.

## Use

You need ngspice 45, Icarus Verilog, Python 3.11 with numpy and scipy, and the `signoff` sign-off tool, with
the IHP SG13G2 kit under `$PDK_ROOT`. signoff is a tool the project needs and does not contain. Only a last line
of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed stands in
signoff/pending.

    make        # builds the trim logic and the drawn core, and runs the main benches of the whole regulator at tt
    .ci/run     # installs the packages and runs make test: the Python tests, signoff run, the pending list

ldo_core is drawn in Magic (`make layout`, `make extracted`), and every bench simulates its extracted
netlist. The layout notes give its floorplan, its sign-off in signoff/core.toml and the whole regulator's
figures at tt with the extracted core. You need Magic and KLayout for these.

`make` exits non-zero while a row it runs is missed. One bench at one corner runs with
`signoff sim signoff/ldo.toml BENCH --corner tt`.

The whole run above took 7 min 8 s of wall time and 44 CPU-minutes on 8 cores. A clean clone of commit
23f6f2a ran .ci/run in 5 min 26 s of wall time and 34 CPU-minutes on 8 cores with an empty HOME.
signoff/core.toml ended in SIGNOFF PASS and signoff/ldo.toml in SIGNOFF OPEN, with every figure equal to
run full6.
