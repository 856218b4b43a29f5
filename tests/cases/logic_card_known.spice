* test card with a hand-checked law
* VOUT = 0.6 V * 2 * (1 + 0.01 (code - 16)) - 10 mV = 1.19 V + 12 mV (code - 16) at VREF 0.6 V,
* so 1.200 V lies between code 16 (1.190 V) and code 17 (1.202 V). At VREF 0.645 V,
* VOUT = 1.28 V + 12.9 mV (code - 16), between code 9 (1.1897 V) and code 10 (1.2026 V).
.model ldo_fitted ldo g16=2 lsb=0.01 voff=-0.01
