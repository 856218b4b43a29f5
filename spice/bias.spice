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

* hold off while disabled
XM7 PB EN_HV VIN VIN sg13_hv_pmos w=1u l=0.5u ng=1
XM8 NB EN_HVB GND GND sg13_hv_nmos w=1u l=0.6u ng=1

* start-up and ready sense
* SU is held at VIN while disabled, so READY stays low through the enable edge.
* Once enabled, a weak pull-up of 0.1 uA or less keeps SU high until the bias
* mirror pulls it down, which ends the start-up kick and raises READY.
XM9 SU EN_HV VIN VIN sg13_hv_pmos w=1u l=0.5u ng=1

XM10 SU EN_HVB VIN VIN sg13_hv_pmos w=0.5u l=500u ng=1 $ weak pull-up, well below the 0.5 uA sink
XM11 SU NB GND GND sg13_hv_nmos w=2u l=8u ng=1 $ 0.5 uA when the bias runs
XM12 PB SU KICK GND sg13_hv_nmos w=1u l=2u ng=1 $ start-up kick into the diode
XM13 KICK EN_HV GND GND sg13_hv_nmos w=1u l=0.6u ng=1
XCw1 SU GND cparasitic c=10f $ sense node wiring

* ready buffers
XM14 READY SU VIN VIN sg13_hv_pmos w=1u l=0.5u ng=1
XM15 READY SU GND GND sg13_hv_nmos w=0.5u l=0.6u ng=1
XM16 READYB READY VIN VIN sg13_hv_pmos w=1u l=0.5u ng=1
XM17 READYB READY GND GND sg13_hv_nmos w=0.5u l=0.6u ng=1

* wire loads
XCw2 PB GND cparasitic c=30f $ gate line to the output mirrors
XCw3 NB GND cparasitic c=20f
XCw4 READY GND cparasitic c=20f $ runs to ldo_pass and ldo_softstart
XCw5 READYB GND cparasitic c=20f

.ends
