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

Every figure below comes from the schematic, before ldo_core was drawn, from one whole run of
`signoff run -j 7 --out build/signoff/full2 signoff/ldo.toml` on the circuit of this commit, at the corners
tt (VIN 3.3 V, 27 °C), slow_cold (ss, 1.8 V, −40 °C, wcs passives) and fast_hot (ff, 3.6 V, 85 °C, bcs
passives). The figure is the worst corner's, and the mismatch rows use their fixed seeds at tt.

| Row | Limit | Worst figure | Where | Bench | State |
| --- | --- | --- | --- | --- | --- |
| function_typical | 1.17 to 1.23 V | 1.2095 V | tt | regulation | met |
| function_corners | 1.17 to 1.23 V | 1.2051 to 1.2137 V | fast_hot | regulation | met |
| vout_after_trim | ≤ 2.5 % | 1.08 % | fast_hot | trim | met |
| vout_after_trim_mismatch | ≤ 2.5 % | 1.39 % | tt, 10 samples | trim | met |
| trim_code_typical, _offset_high, _offset_low | 1 | 1, 1, 1 | every corner | trim | met |
| trim_range_low | ≤ −10 % | −11.18 % | slow_cold | codes | met |
| trim_range_high | ≥ 10 % | +10.50 % | fast_hot | codes | met |
| phase_margin | ≥ 45° | 25.0° at 10 mA (71.2° at 0 mA, 36.6° at 1 mA) | tt | loop | missed |
| quiescent_current | ≤ 120 µA | 84.0 µA | tt | quiescent | met |
| load_step_undershoot | ≤ 120 mV | 153 mV | fast_hot | loadstep | missed |
| load_step_settling | ≤ 5 µs | 0.54 µs | slow_cold | loadstep | met |
| psrr_10khz | ≥ 40 dB | 48.2 dB | fast_hot | psrr | met |
| psrr_1mhz (stretch) | ≥ 30 dB | 14.5 dB | slow_cold | psrr | missed, gates nothing |
| startup_time | ≤ 20 µs | 15.0 µs | slow_cold, 10 mA | startup | met |
| startup_peak | ≤ 1.32 V | 1.221 V | fast_hot, 0 mA | startup | met |
| bias_startup | 1 | 1 | every corner | bias | met |
| offset_3sigma | ± 7.5 % | −0.98 to +2.79 % | tt, 30 samples | offset | met |
| comparator_offset | σ ≤ 4 mV | 1.75 mV | tt, 30 samples | comparator | met |
| model_undershoot, logic_bench, logic_reset, flow rows | | no figure | | | not built |

The project's own rows:

| Row | Limit | Worst figure | Where | Bench | State |
| --- | --- | --- | --- | --- | --- |
| load_step_peak | ≤ 1.32 V | 1.366 V | fast_hot | loadstep | missed |
| phase_margin_light_load (0.1 mA) | ≥ 45° | 55.7° | slow_cold | loop | met |
| offset_load_shift (1 to 10 mA, 3σ) | ± 0.25 % | −0.158 to −0.120 % | tt, 30 samples | offset | met |
| cascode_branch_current (10 mA) | ≥ 0 µA over the tail | 5.9 µA | slow_cold | cascode | met |
| cascode_sink_headroom | ≥ 0.1 V | 0.033 V | slow_cold, 0 mA | cascode | missed |
| stress_terminal_voltage (VIN 3.6 V) | ≤ 3.6 V | 3.929 V | tt | stress | missed |
| stress_rail_excursion (VIN 3.6 V) | ≤ 0.3 V | 0.340 V | tt | stress | missed |

The two stress rows came after that run. Their figures come from
`signoff sim signoff/ldo.toml stress --corner tt,slow_cold,fast_hot -j 2` on the newer circuits of commit
428d00e, and slow_cold gives no value because its disabled operating point fails at VIN 3.6 V. The note
Device stress at the top of VIN in doc/ gives the device and the cause behind each figure.

The crossings that the specification's ranges allow beyond the three corners (slow and cold at VIN 3.6 V,
fast and hot at VIN 1.8 V, typical transistors with wcs and with bcs passives, and a VIN ramp with DVDD at
0 V) were run once outside CI on the circuits of commit 428d00e, and the note Crossing runs in doc/ records
each. Three cases fail there: the disabled operating point at ss, −40 °C and VIN 3.6 V does not converge,
the comparator's offset σ at ss, −40 °C and DVDD 1.08 V exceeds 4 mV, and with DVDD absent the EN level
shifter wakes high, so the regulator turns on.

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

The whole run above took 6 min of wall time and 40 CPU-minutes on 8 cores. A clean clone of the same circuit
ran .ci/run in 5 min 16 s of wall time on 8 cores with an empty HOME, ending in SIGNOFF OPEN with the same
figures.
