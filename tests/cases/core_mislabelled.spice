* The cells of bench trim
* ldo_core, extracted by the project
.subckt ldo_core VIN GND EN_HV EN_HVB VREF_SS VFB GATE VOUT READY READYB IBP
XEA VIN GND VREF_SS VFB GATE CASC GATE IBIAS_N ldo_ea
XBIAS VIN GND EN_HV EN_HVB IBIAS_N IBP READY READYB ldo_bias
XCc CASC VOUT cap_cmim w=66u l=66u
.ends ldo_core
