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

Every figure below comes from one whole run, `signoff run -j 8 --out build/signoff/full8 signoff/ldo.toml`,
on the circuit of this commit with ldo_core drawn and extracted (every other block is its schematic), at the
corners tt (VIN 3.3 V, 27 °C), slow_cold (ss, 1.8 V, −40 °C, wcs passives) and fast_hot (ff, 3.6 V, 85 °C,
bcs passives). Each line gives signoff's own text: the worst figure, its limit and where it falls. The
mismatch rows use their fixed seeds at tt. psrr_1mhz, the stretch row, gave 12.0 to 13.9 dB. The benches
that start disabled take their operating point from a ramped power-up, which signoff notes as a transient
fallback, and the operating point notes in doc/ give each bench's method. model_undershoot compares the
Verilog-A model with the transistors (extracted core) on the same load step at each corner. The logic rows
come from trim_sar's RTL in Icarus, and the flow rows from trim_sar routed by the kit's stock OpenROAD flow.

| Row | Worst figure (run full8) | Source | State |
| --- | --- | --- | --- |
| function_typical | 1.208153 V (at least 1.17, at most 1.23) at tt | extracted core | met |
| function_corners | 1.21175 V (at least 1.17, at most 1.23) at fast_hot; 3 values from 1.2037 to 1.2118 | extracted core | met |
| vout_after_trim | 0.9237 % (at most 2.5) at slow_cold; 3 values from 0.712 to 0.9237 | extracted core | met |
| vout_after_trim_mismatch | 1.155 % (at most 2.5) at tt sample 10; 10 values from 0.5348 to 1.155 | extracted core | met |
| trim_code_typical | 1 (at least 1) at tt; 3 values from 1 to 1 | extracted core | met |
| trim_code_offset_high | 1 (at least 1) at tt; 3 values from 1 to 1 | extracted core | met |
| trim_code_offset_low | 1 (at least 1) at tt; 3 values from 1 to 1 | extracted core | met |
| trim_range_low | -11.2113 % (at most -10) at fast_hot; 3 values from -11.215 to -11.211 | extracted core | met |
| trim_range_high | 10.4944 % (at least 10) at slow_cold; 3 values from 10.494 to 10.497 | extracted core | met |
| phase_margin | 38.289 deg (at least 45) at tt iload=0.01; 9 values from 38.289 to 74.645, 5 outside | extracted core | missed |
| quiescent_current | 89.0874 uA (at most 120) at tt | extracted core | met |
| load_step_undershoot | 120.427 mV (at most 120) at fast_hot; 3 values from 111.16 to 120.43, 1 outside | extracted core | missed |
| load_step_settling | 0.346964 us (at most 5) at slow_cold; 3 values from 0.21999 to 0.34696 | extracted core | met |
| psrr_10khz | 48.1908 dB (at least 40) at slow_cold; 3 values from 48.191 to 53.11 | extracted core | met |
| startup_time | 12.6936 us (at most 20) at slow_cold iload=0.01; 6 values from 8.7336 to 12.694 | extracted core | met |
| startup_peak | 1.216897 V (at most 1.32) at fast_hot iload=0; 6 values from 1.2025 to 1.2169 | extracted core | met |
| bias_startup | 1 (at least 1) at tt; 3 values from 1 to 1 | extracted core | met |
| offset_3sigma | 3.142134 % (at least -7.5, at most 7.5) at tt, 3sigma of 30 samples; 2 values from -1.6441 to 3.1421 | extracted core | met |
| comparator_offset | 1.751852 mV (at most 4) at tt, sigma of 30 samples | extracted core | met |
| model_undershoot | 44.4788 mV (at most 15) at slow_cold; 3 values from 35.784 to 44.479, 3 outside | model and extracted core | missed |
| logic_bench | 0 (at most 0) at tt | RTL in Icarus | met |
| logic_reset | 0 (at most 0) at tt | RTL in Icarus | met |
| flow_setup_slack | 98.9537 ns (at least 0) at tt | routed trim_sar | met |
| flow_hold_slack | 0.097 ns (at least 0) at tt | routed trim_sar | met |
| flow_route | 0 (at most 0) at tt | routed trim_sar | met |

The project's own rows, from the same run:

| Row | Worst figure (run full8) | Source | State |
| --- | --- | --- | --- |
| offset_load_shift | -0.1270445 % (at least -0.25, at most 0.25) at tt, 3sigma of 30 samples; 2 values from -0.12704 to -0.075862 | extracted core | met |
| cascode_branch_current | 5.98141 uA (at least 0) at slow_cold iload=0.01; 3 values from 5.9814 to 12.143 | extracted core | met |
| cascode_sink_headroom | 0.149562 V (at least 0.1) at slow_cold iload=0; 6 values from 0.14956 to 0.2515 | extracted core | met |
| load_step_peak | 1.31655 V (at most 1.32) at fast_hot; 3 values from 1.2959 to 1.3166 | extracted core | met |
| phase_margin_light_load | 61.3816 deg (at least 45) at slow_cold iload=0.0001; 3 values from 61.382 to 71.443 | extracted core | met |
| stress_terminal_voltage | 3.80992 V (at most 3.6) at tt vdd=3.6; 3 values from 3.8029 to 3.8099, 3 outside | extracted core | missed |
| stress_rail_excursion | 0.209954 V (at most 0.3) at tt vdd=3.6; 3 values from 0.20293 to 0.20995 | extracted core | met |

The drawn core passes its own sign-off, `signoff run signoff/core.toml` (DRC, LVS, extraction and the
core_bias_startup row at every corner), with an area of 24,353 µm². The layout notes give its floorplan.

The crossings that the specification's ranges allow beyond the three corners were run once outside CI, on
the present circuit (commit 498e4be). The note Crossing runs in doc/ records each.

The Verilog-A model (model/ldo.va, with the supply-pushing module model/pushing.va) takes its parameters
from block simulations that the model bench makes at its own corner, and the model notes in doc/ give its
equations and fitted values. On the 0.1 to 10 mA step it ran 28 to 50 times faster than the transistors
(4.45 to 8.06 CPU-seconds against 0.16 to 0.17, from `signoff sim signoff/ldo.toml model --corner X`), and
it undershoots 36 to 44 mV more than they do, so model_undershoot is missed after three attempts. The
datasheet (doc/datasheet.rst) lists every figure with its source, the core's area and the trim procedure.

signoff/pending lists every row that is not met, with its figure and reason, and the parts that are not built
yet. The notes in doc/ record each design failure and each attempt at a missed row, and doc/design_review.rst
keeps the findings of the design reviews with the bench that covers each.

## Use

You need ngspice 45, Icarus Verilog, OpenVAF, Magic, KLayout, Yosys, OpenROAD with OpenROAD-flow-scripts
(`$FLOW_HOME`), Python 3.11 with numpy and scipy, and the `signoff` sign-off tool, with the IHP SG13G2 kit
under `$PDK_ROOT`. signoff is a tool the project needs and does not contain. Only a last line of SIGNOFF PASS
from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.

    make        # builds the trim logic, the model and the drawn core, and runs the main benches of the whole regulator at tt
    .ci/run     # installs the packages and runs make test: the Python tests, signoff run, the pending list

ldo_core is drawn in Magic (`make layout`, `make extracted`), and every bench simulates its extracted
netlist. The layout notes give its floorplan, its sign-off in signoff/core.toml and the whole regulator's
figures at tt with the extracted core. You need Magic and KLayout for these.

`make model` compiles the Verilog-A model, and `make plots RUN=build/signoff/full8` draws the datasheet's
curves from a whole run (it needs matplotlib). trim_sar's flow runs by itself with `python3 -m flow.run_flow`,
which writes into build/flow.

`make` exits non-zero while a row it runs is missed. One bench at one corner runs with
`signoff sim signoff/ldo.toml BENCH --corner tt`.

The whole run above took 7 min 32 s of wall time and 42 CPU-minutes on 8 cores. A clean clone of commit
6fc7666 ran .ci/run in 8 min 17 s of wall time and 45 CPU-minutes on 8 cores with an empty HOME, while
another job shared the machine. signoff/core.toml ended in SIGNOFF PASS and signoff/ldo.toml in SIGNOFF OPEN,
with every figure equal to run full8, and all four planted faults were caught.
