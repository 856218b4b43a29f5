* ldo_bias constant-gm bias and ready flag

.subckt ldo_bias VIN GND EN_HV EN_HVB IBIAS_N IBP READY READYB

* beta multiplier
XM1 PB PB VIN VIN sg13_hv_pmos w=20u l=1.5u ng=2 $ same density as the ea input pair, so gm tracks 1/R
XM2 NB PB RS RS sg13_hv_pmos w=80u l=1.5u ng=8 $ K = 4, own well on RS to avoid body effect
XR1 VIN RS GND rppd w=1u l=280u b=0 $ 1 uA a branch at tt
XM3 NB NB GND GND sg13_hv_nmos w=4u l=8u ng=1 $ long L for line rejection
XM4 PB NB GND GND sg13_hv_nmos w=4u l=8u ng=1

* current outputs
XM5 IBIAS_N PB VIN VIN sg13_hv_pmos w=40u l=1.5u ng=4 $ 2 uA into the ea reference diode
XM6 IBP NB GND GND sg13_hv_nmos w=8u l=8u ng=2 $ 2 uA out of ldo_pass

* reference line boost until READY
* The EA's sink gates put tens of picofarads on IBIAS_N, which 2 uA would take about
* 15 us to charge at slow_cold. Eight times the bias current charges it until READY.
XM24 BST READY VIN VIN sg13_hv_pmos w=2u l=0.5u ng=1
XM23 IBIAS_N PB BST VIN sg13_hv_pmos w=80u l=1.5u ng=8 $ eight times XM1

* hold off while disabled
XM7 PB EN_HV VIN VIN sg13_hv_pmos w=1u l=0.5u ng=1
XM8 NB EN_HVB GND GND sg13_hv_nmos w=1u l=0.6u ng=1

* start-up kick
* SU is held at VIN while disabled and kept high by a weak pull-up until the bias
* mirror pulls it down, which ends the kick. The pull-up is a stack of four long
* devices, always on, so that no node of the stack floats while disabled.
XM9 SU EN_HV VIN VIN sg13_hv_pmos w=1u l=0.5u ng=1
XM10a SU GND P1 VIN sg13_hv_pmos w=0.5u l=25u ng=1 $ weak pull-up, below the 1 uA sink
XM10b P1 GND P2 VIN sg13_hv_pmos w=0.5u l=25u ng=1
XM10c P2 GND P3 VIN sg13_hv_pmos w=0.5u l=25u ng=1
XM10d P3 GND VIN VIN sg13_hv_pmos w=0.5u l=25u ng=1
XM11 SU NB GND GND sg13_hv_nmos w=4u l=8u ng=1 $ 1 uA when the bias runs
XM12 PB SU KICK GND sg13_hv_nmos w=1u l=5u ng=1 $ start-up kick into the diode
XM13 KICK EN_HV GND GND sg13_hv_nmos w=1u l=0.6u ng=1

* ready sense
* A copy of the EA reference current discharges SR against a PMOS copy of half its
* current, so READY rises only once the bias runs and the kick, which inflates the PMOS
* side, has ended. SR is held at VIN while disabled, so an EN edge only pushes it higher.
XM18 SR PB VIN VIN sg13_hv_pmos w=10u l=1.5u ng=1 $ 0.5 uA, half of XM1
XM19 SR IBIAS_N GND GND sg13_hv_nmos w=10u l=10u ng=1 $ 1 uA, half of the EA reference diode
XM20 SR EN_HV VIN VIN sg13_hv_pmos w=1u l=0.5u ng=1

* ready buffers
XM14 SRB SR VIN VIN sg13_hv_pmos w=1u l=0.5u ng=1
XM15 SRB SR GND GND sg13_hv_nmos w=0.5u l=0.6u ng=1
XM16 READYB SRB VIN VIN sg13_hv_pmos w=1u l=0.5u ng=1
XM17 READYB SRB GND GND sg13_hv_nmos w=0.5u l=0.6u ng=1
XM21 READY READYB VIN VIN sg13_hv_pmos w=1u l=0.5u ng=1
XM22 READY READYB GND GND sg13_hv_nmos w=0.5u l=0.6u ng=1

* wire loads
XCw1 SU GND cparasitic c=10f $ sense node wiring
XCw6 SR GND cparasitic c=10f
XCw2 PB GND cparasitic c=30f $ gate line to the output mirrors
XCw3 NB GND cparasitic c=20f
XCw4 READY GND cparasitic c=20f $ runs to ldo_pass and ldo_softstart
XCw5 READYB GND cparasitic c=20f

.ends
