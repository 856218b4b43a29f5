* ldo_core error amplifier, bias and compensation
.include ea.spice
.include bias.spice

.subckt ldo_core VIN GND EN_HV EN_HVB VREF_SS VFB GATE VOUT READY READYB IBP

XEA VIN GND VREF_SS VFB GATE CASC GATE IBIAS_N ldo_ea
XBIAS VIN GND EN_HV EN_HVB IBIAS_N IBP READY READYB ldo_bias

* cascode Miller compensation
XCc CASC VOUT cap_cmim w=66u l=66u $ about 6.5 pF, three to four times the pass gate, bottom plate on VOUT

* wire loads
XCw1 IBIAS_N GND cparasitic c=20f $ bias route between the two blocks
XCw2 VOUT GND cparasitic c=30f

.ends
