* The cells of bench trim
* ldo_core, extracted by the project
* ldo_core
.subckt ldo_core VIN GND EN_HV EN_HVB VREF_SS VFB GATE VOUT READY READYB IBP
xea.xmla VIN xea_db xea_xa VIN sg13_hv_pmos w=0.000165 l=2u ng=12 pre_layout=0
xea.xmlb VIN xea_db xea_xb VIN sg13_hv_pmos w=5.5e-05 l=2u ng=4 pre_layout=0
X5 net_1 net_2 GND rppd l=9.74u w=1u
C0 xea_xa GND 1.2e-15
C1 GATE VOUT 0.4e-15
.ends ldo_core

* ldo_pass
.subckt ldo_pass VIN GND VOUT DRAIN GATE READY IBP
XMp DRAIN GATE VIN VIN sg13_hv_pmos w=1000u l=0.45u ng=100
.ends ldo_pass
