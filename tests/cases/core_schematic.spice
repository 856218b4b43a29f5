* The cells of bench trim
* ldo_core
.subckt ldo_ea VIN GND INP INN OUT CASC GATE IBIAS_N
XMla XA DB VIN VIN sg13_hv_pmos w=165u l=2u ng=15
.ends ldo_ea

.subckt ldo_bias VIN GND EN_HV EN_HVB IBIAS_N IBP READY READYB
XM1 PB PB VIN VIN sg13_hv_pmos w=20u l=1.5u ng=2
.ends ldo_bias

.subckt ldo_core VIN GND EN_HV EN_HVB VREF_SS VFB GATE VOUT READY READYB IBP
XEA VIN GND VREF_SS VFB GATE CASC GATE IBIAS_N ldo_ea
XBIAS VIN GND EN_HV EN_HVB IBIAS_N IBP READY READYB ldo_bias
XCc CASC VOUT cap_cmim w=66u l=66u
.ends ldo_core
