* three fingers, one drawn source-first, a shorted dummy, a capacitor and a resistor
.subckt cell A B G VDD GND
X0 A G GND GND sg13_hv_nmos ad=1.9p pd=10.38u as=1.7p ps=10.68u w=10u l=1u pre_layout=0
X1 GND G A GND sg13_hv_nmos ad=1.7p pd=10.68u as=1.9p ps=10.38u w=10u l=1u pre_layout=0
X2 A G GND GND sg13_hv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=1u pre_layout=0
X3 B G GND GND sg13_hv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=2u pre_layout=0
X4 VDD VDD VDD VDD sg13_hv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=1u pre_layout=0
X5 A B GND rppd l=10u w=1u
Cw0 A GND 1.5e-15
.ends
