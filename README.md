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

Every figure below comes from the CI run of commit 7a23708 (`.ci/run` from a clean clone, which runs
`signoff run signoff/ldo.toml` into build/signoff/ldo), on the circuit of that commit, at the corners tt
(VIN 3.3 V, 27 °C), slow_cold (ss, 1.8 V, −40 °C, wcs passives) and fast_hot (ff, 3.6 V, 85 °C, bcs
passives). Each line gives signoff's own text: the worst figure, its limit and where it falls. The mismatch
rows use their fixed seeds. psrr_1mhz, the stretch row, gave 10.76 to 12.35 dB. The benches that start disabled
take their operating point from a ramped power-up, which signoff notes as a transient fallback, and the
operating point notes in doc/ give each bench's method.

The Source column gives the netlist that each row simulates. A bench of the whole regulator gets ldo_core
drawn and extracted, with every other block as its schematic, and its source is the extracted core. The
comparator bench simulates the schematic of ldo_comparator alone, so the two comparator rows come from the
comparator schematic. model_undershoot compares the Verilog-A model with the transistors (extracted core) on
the same load step at each corner. The logic rows come from trim_sar's RTL in Icarus, and the flow rows from
trim_sar routed by the kit's stock OpenROAD flow.

| Row | Worst figure (CI run of 7a23708) | Source | State |
| --- | --- | --- | --- |
| function_typical | 1.207946 V (at least 1.17, at most 1.23) at tt | extracted core | met |
| function_corners | 1.211583 V (at least 1.17, at most 1.23) at fast_hot; 3 values from 1.2035 to 1.2116 | extracted core | met |
| vout_after_trim | 1.0018 % (at most 2.5) at tt; 3 values from 0.715 to 1.0018 | extracted core | met |
| vout_after_trim_mismatch | 1.2775 % (at most 2.5) at tt sample 9; 10 values from 0.5162 to 1.2775 | extracted core | met |
| trim_code_typical | 1 (at least 1) at tt; 3 values from 1 to 1 | extracted core | met |
| trim_code_offset_high | 1 (at least 1) at tt; 3 values from 1 to 1 | extracted core | met |
| trim_code_offset_low | 1 (at least 1) at tt; 3 values from 1 to 1 | extracted core | met |
| trim_range_low | -11.2359 % (at most -10) at fast_hot; 3 values from -11.247 to -11.236 | extracted core | met |
| trim_range_high | 10.4919 % (at least 10) at slow_cold; 3 values from 10.492 to 10.499 | extracted core | met |
| phase_margin | 53.9053 deg (at least 45) at slow_cold iload=0.001; 9 values from 53.905 to 78.889 | extracted core | met |
| quiescent_current | 95.994 uA (at most 120) at tt | extracted core | met |
| load_step_undershoot | 94.0038 mV (at most 120) at fast_hot; 3 values from 88.684 to 94.004 | extracted core | met |
| load_step_settling | 0.289745 us (at most 5) at slow_cold; 3 values from 0.23586 to 0.28974 | extracted core | met |
| psrr_10khz | 45.9742 dB (at least 40) at slow_cold; 3 values from 45.974 to 50.742 | extracted core | met |
| startup_time | 13.5425 us (at most 20) at slow_cold iload=0; 6 values from 8.8536 to 13.543 | extracted core | met |
| startup_peak | 1.217063 V (at most 1.32) at fast_hot iload=0; 6 values from 1.2023 to 1.2171 | extracted core | met |
| bias_startup | 1 (at least 1) at tt; 3 values from 1 to 1 | extracted core | met |
| offset_3sigma | 2.914544 % (at least -7.5, at most 7.5) at tt, 3sigma of 30 samples; 2 values from -1.7054 to 2.9145 | extracted core | met |
| comparator_offset | 1.194717 mV (at most 4) at tt, sigma of 30 samples | comparator schematic | met |
| model_undershoot | 1.82181 mV (at most 15) at fast_hot; 3 values from 0.31641 to 1.8218 | model against the extracted core | met |
| logic_bench | 0 (at most 0) at tt | RTL in Icarus, and trim_sar in d_cosim against the model | met |
| logic_reset | 0 (at most 0) at tt | RTL in Icarus | met |
| flow_setup_slack | 98.3528 ns (at least 0) at tt | routed trim_sar | met |
| flow_hold_slack | 0.1329 ns (at least 0) at tt | routed trim_sar | met |
| flow_route | 0 (at most 0) at tt | routed trim_sar | met |

The project's own rows, from the same run:

| Row | Worst figure (CI run of 7a23708) | Source | State |
| --- | --- | --- | --- |
| offset_load_shift | -0.1087599 % (at least -0.25, at most 0.25) at tt, 3sigma of 30 samples; 2 values from -0.10876 to -0.081094 | extracted core | met |
| offset_load_shift_corners | no value: 1 of 60 samples (slow_cold 8) found no operating point | extracted core | no value |
| cascode_branch_current | 5.98138 uA (at least 0) at slow_cold iload=0.01; 3 values from 5.9814 to 12.141 | extracted core | met |
| cascode_sink_headroom | 0.149563 V (at least 0.1) at slow_cold iload=0; 6 values from 0.14956 to 0.2515 | extracted core | met |
| load_step_peak | 1.29922 V (at most 1.32) at slow_cold; 3 values from 1.2756 to 1.2992 | extracted core | met |
| load_step_undershoot_fine | 114.084 mV (at most 120) at slow_cold temp=85 | extracted core | met |
| load_step_undershoot_mismatch | 96.5055 mV (at most 120) at fast_hot sample 1; 10 values from 87.444 to 96.505 | extracted core | met |
| recovery_time | 1.17713 us (at most 5) at slow_cold; 3 values from 1.087 to 1.1771 | extracted core | met |
| phase_margin_light_load | 68.867 deg (at least 45) at slow_cold iload=0.0001; 3 values from 68.867 to 78.068 | extracted core | met |
| psrr_10khz_light_load | 35.0706 dB (at least 40) at fast_hot iload=0; 6 values from 35.071 to 47.745, 1 outside | extracted core | missed |
| model_psrr | 0.819637 dB (at most 1) at fast_hot; 3 values from 0.15448 to 0.81964 | model against the extracted core | met |
| comparator_offset_corners | 1.193778 mV (at most 4) at fast_hot, sigma of 30 samples; 2 values from 1.1587 to 1.1938 | comparator schematic | met |
| startup_dip | 93.1817 mV (at most 10) at tt iload=0; 6 values from 8.923 to 93.182, 4 outside | extracted core | missed |
| startup_peak_fast_cold | 1.209734 V (at most 1.32) at fast_hot iload=0 temp=-40; 2 values from 1.2055 to 1.2097 | extracted core | met |
| reenable_peak | 1.21706 V (at most 1.32) at fast_hot off_us=0.1; 9 values from 1.202 to 1.2171 | extracted core | met |
| reenable_peak_fast_cold | 1.20973 V (at most 1.32) at fast_hot off_us=0.1 temp=-40; 3 values from 1.2097 to 1.2097 | extracted core | met |
| stress_terminal_voltage | 3.63471 V (at most 3.6) at fast_hot vdd=3.6; 3 values from 3.6275 to 3.6347, 3 outside | extracted core | missed |
| stress_rail_excursion | 0.0335017 V (at most 0.3) at fast_hot vdd=3.6; 3 values from 0.027504 to 0.033502 | extracted core | met |

The drawn core passes its own sign-off in the same CI run, `signoff run signoff/core.toml` (DRC, LVS,
extraction and the core_bias_startup row at every corner), with an area of 24,339 µm². The layout notes give
its floorplan and compare the whole regulator at tt on the extracted core and on the schematic of ldo_core,
from runs on commit c0378ec, before XRline and XM28 were drawn and while the pass device had a 0.5 µm channel.
signoff/ldo.toml ended in SIGNOFF OPEN: every row that failed stands in signoff/pending, and all four planted
faults of the regulator and the core's one were caught. The model's fault, the detector's fast branch left out of the model, moved model_undershoot to
27.1 to 35.4 mV.

Five crossings beyond the three corners, listed in the crossing note, and the mismatch sweeps over 100
samples at tt and 30 at the outer corners, were run outside CI with `make crossings` and `make mismatch` on
the circuit of commit c0378ec, before XRline and XM28 and while the pass device had a 0.5 µm channel. Two
further crossings run in CI as project rows: with fast transistors at −40 °C and VIN 3.6 V the peak after a
re-enable reached 1.938 V until XRline and XM28 kept the start-up kick off the reference line
(reenable_peak_fast_cold, now 1.2097 V against 1.32 V), and with slow transistors at 85 °C and VIN 1.8 V the
load-step undershoot failed until the pass channel became 0.45 µm (load_step_undershoot_fine, now 114.1 mV
against 120 mV). The crossing and mismatch notes in doc/ record
the runs outside CI, failures too. The output noise comes from the noise bench, which CI runs for the
datasheet's noise curve (noise notes).

The Verilog-A model (model/ldo.va, with the supply-pushing module model/pushing.va) holds the pass gate as
its own node and takes its parameters from block simulations that the model bench makes at its own corner.
The model notes in doc/ give its equations and fitted values. In the CI run it follows the transistors' load
step within 1.9 mV and their PSRR within 0.82 dB at every corner, and runs the load step 45 to 72 times
faster. The datasheet (doc/datasheet.rst) lists every figure with its source, the core's
area and the trim procedure.

signoff/pending lists every row that is not met, with its figure and reason, and the parts that are not built
yet. The notes in doc/ record each design failure and each attempt at a missed row, and doc/design_review.rst
keeps the findings of the design reviews with the bench that covers each.

## Use

You need ngspice 45, Icarus Verilog, OpenVAF, Magic, KLayout, Yosys, OpenROAD with OpenROAD-flow-scripts
(`$FLOW_HOME`), Python 3.11 with numpy, scipy, pytest and matplotlib (.ci/run installs them pinned), and the
`signoff` sign-off tool, with the IHP SG13G2 kit
under `$PDK_ROOT`. signoff is a tool the project needs and does not contain. Only a last line of SIGNOFF PASS
from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.

    make        # builds the trim logic, the model and the drawn core, and runs the main benches of the whole regulator at tt
    .ci/run     # installs the packages, runs make test (the Python tests, signoff run, the pending list) and draws the curves into build/plots

ldo_core is drawn in Magic (`make layout`, `make extracted`), and every bench simulates its extracted
netlist. The layout notes give its floorplan, its sign-off in signoff/core.toml and the whole regulator's
figures at tt with the extracted core. You need Magic and KLayout for these.

`make model` compiles the Verilog-A model, and `make plots RUN=build/signoff/ldo` draws the datasheet's
curves from a whole run, and the noise curve from a run of the noise bench of its own, into doc/ (PLOTS=DIR
draws them elsewhere). `make cards` refits the model at each corner and writes the cards of the logic bench
into model/cards/. `make crossings` and `make mismatch` run the longer sweeps outside CI that the crossing and
mismatch notes record. trim_sar's flow runs by itself with `python3 -m flow.run_flow`, which writes into
build/flow.

`make` exits non-zero while a row it runs is missed. One bench at one corner runs with
`signoff sim signoff/ldo.toml BENCH --corner tt`.

The CI run above took 29 min 24 s of wall time on 8 cores, from a clean clone with an empty HOME, while a
single-threaded simulation ran beside it for about 14 of those minutes.
