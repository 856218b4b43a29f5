* bench supplies and output load

* supplies and reference through their source impedances
Vin vin_source 0 {vdd}
Rin vin_source vin 0.1
Vdvdd dvdd_source 0 {dvdd}
Rdvdd dvdd_source dvdd 1
Vref vref_source 0 0.6
Rref vref_source vref 1k
Vtarget vtarget_source 0 1.2
Rtarget vtarget_source vtarget 1k

* 50 pF of on-chip load
Xcl1 vout 0 cap_cmim w=57.7u l=57.7u
Xcl2 vout 0 cap_cmim w=57.7u l=57.7u
Xcl3 vout 0 cap_cmim w=57.7u l=57.7u
Xcl4 vout 0 cap_cmim w=57.7u l=57.7u
Xcl5 vout 0 cap_cmim w=57.7u l=57.7u
Xcl6 vout 0 cap_cmim w=57.7u l=57.7u
Xcl7 vout 0 cap_cmim w=57.7u l=57.7u
Xcl8 vout 0 cap_cmim w=57.7u l=57.7u
Xcl9 vout 0 cap_cmim w=57.7u l=57.7u
Xcl10 vout 0 cap_cmim w=57.7u l=57.7u
