* schematic of the finger case
.subckt inner A B G GND
XMa A G GND GND sg13_hv_nmos w=25u l=1u ng=3
XMb B G GND GND sg13_hv_nmos w=5u l=2u ng=1
.ends
.subckt cell A B G VDD GND
XIN A B G GND inner
XR A B GND rppd w=1u l=10u b=0
.ends
