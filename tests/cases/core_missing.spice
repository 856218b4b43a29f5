* The cells of bench trim
* ldo_pass
.subckt ldo_pass VIN GND VOUT DRAIN GATE READY IBP
XMp DRAIN GATE VIN VIN sg13_hv_pmos w=1000u l=0.45u ng=100
.ends ldo_pass
