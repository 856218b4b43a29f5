# berth-trim-ldo

berth-trim-ldo is a capacitor-less LDO hard macro in IHP SG13G2. It turns a 1.8 to 3.6 V battery rail into a
trimmed 1.20 V for the frequency synthesizer of an FSK transceiver, at 0 to 10 mA into 50 pF of on-chip load. A
transient driver beside the pass device answers fast load steps outside the small-signal loop, and a 5-bit
divider trim set by an on-chip successive-approximation controller removes the untrimmed offset in production.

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

Every figure below comes from the schematic, at the tt corner (tt, VIN 3.3 V, 27 °C), each from one run of
`signoff sim signoff/ldo.toml BENCH --corner tt`. The slow and fast corners and the mismatch runs are not run yet.

| Row | Limit | Figure | Run |
| --- | --- | --- | --- |
| function_typical | 1.17 to 1.23 V | 1.2003 V | regulation |
| quiescent_current | ≤ 120 uA | 52.6 uA | quiescent |
| psrr_10khz | ≥ 40 dB | 65.1 dB | psrr |
| psrr_1mhz (stretch) | ≥ 30 dB | 29.6 dB, missed | psrr |
| startup_time | ≤ 20 us | 10.5 us at 0 mA, 10.3 us at 10 mA | startup |
| startup_peak | ≤ 1.32 V | 1.203 V at 0 mA, 1.199 V at 10 mA | startup |
| bias_startup | 1 | 1, READY 18 ns after EN | bias |
| trim_range_low | ≤ −10 % | −11.22 % | codes |
| trim_range_high | ≥ 10 % | +10.50 % | codes |
| phase_margin | ≥ 45° | 64.9° at 0 mA, 32.0° at 1 mA, 28.4° at 10 mA, missed | loop |
| load_step_undershoot, load_step_settling | ≤ 120 mV, ≤ 5 us | no figure: VOUT oscillates between 1.2 and 3 V after the step | loadstep |

The trim, offset, comparator, model, logic and flow rows have no figure yet. signoff/pending lists each row
that is not met, with its reason.

## Use

You need ngspice 45, Icarus Verilog, Python 3.11 and the `signoff` sign-off tool, with the IHP SG13G2 kit under
`$PDK_ROOT`. Only a last line of SIGNOFF PASS from `signoff run` is signed off.

    make        # builds the trim logic and runs the whole regulator at tt
    .ci/run     # installs the Python packages and runs make test: the Python tests, signoff run, the pending list

A clean clone ran .ci/run in 19 min 54 s of wall time on 8 cores (77 CPU-minutes), ending in SIGNOFF OPEN.
