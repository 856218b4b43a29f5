* ldo_ea folded-cascode error amplifier

.subckt ldo_ea VIN GND INP INN OUT CASC GATE IBIAS_N

* reference diodes
XMnd IBIAS_N IBIAS_N GND GND sg13_hv_nmos w=21u l=10u ng=2 $ 2 uA from ldo_bias, sink density
XMpf PD IBIAS_N GND GND sg13_hv_nmos w=5.2u l=10u ng=1 $ 0.5 uA
XMpd PD PD VIN VIN sg13_hv_pmos w=21u l=2u ng=2

* tail
XMt CS PD VIN VIN sg13_hv_pmos w=128u l=2u ng=12 $ 3 uA, wide for Vsd >= 0.2 V at slow_cold and 10 mA

* input pair, n-well on the common source
XMinp CASC INP CS CS sg13_hv_pmos w=30u l=1.5u ng=4 $ WL = 45 um2, moderate inversion keeps Cc small
XMinn FB INN CS CS sg13_hv_pmos w=30u l=1.5u ng=4

* folding sinks
* The output side sinks about three times the mirror side, so its cascode carries 36 uA
* and the cascode-node pole under Cc stays above 20 MHz.
XMsa CASC IBIAS_N GND GND sg13_hv_nmos w=390u l=10u ng=39 $ 37 uA, low gm/I and large area for offset
XMsb FB IBIAS_N GND GND sg13_hv_nmos w=140u l=10u ng=14 $ 13.3 uA, above the 10 mA tail

* cascode gate biases
XMnb1 NCB PD VIN VIN sg13_hv_pmos w=21u l=2u ng=2 $ 0.5 uA
XMnb2 NCB NCB GND GND sg13_hv_nmos w=1u l=20u ng=1 $ sinks 0.15 V above Vdsat at slow_cold
XMpb1 PCB IBIAS_N GND GND sg13_hv_nmos w=5.2u l=10u ng=1 $ 0.5 uA
XMpb2 PCB PCB VIN VIN sg13_hv_pmos w=1u l=2u ng=1 $ leaves about 0.2 V across the loads

* NMOS cascodes, Cc enters at CASC
XMca OUT NCB CASC GND sg13_hv_nmos w=320u l=1u ng=32 $ 36 uA, gm near 1 mS against Cc
XMcb DB NCB FB GND sg13_hv_nmos w=80u l=1u ng=8

* PMOS cascoded mirror load, 3:1 towards the output
XMpa OUT PCB XA VIN sg13_hv_pmos w=240u l=1u ng=24
XMpbc DB PCB XB VIN sg13_hv_pmos w=80u l=1u ng=8
XMla XA DB VIN VIN sg13_hv_pmos w=165u l=2u ng=12 $ three times XMlb
XMlb XB DB VIN VIN sg13_hv_pmos w=55u l=2u ng=4 $ 12 uA

.ends
