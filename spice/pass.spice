* ldo_pass pass device and transient driver

.subckt ldo_pass VIN GND VOUT DRAIN GATE READY IBP

* pass device
XMpass DRAIN GATE VIN VIN sg13_hv_pmos w=1200u l=0.5u ng=120 $ 10 mA with the gate near 0.57 V at slow_cold, 1.8 V

* gate pull-up until READY
XMready GATE READY VIN VIN sg13_hv_pmos w=2u l=0.5u ng=1 $ turns the pass off within 1 us of EN falling

* driver bias from IBP
XMref IBP IBP VIN VIN sg13_hv_pmos w=10u l=2u ng=1 $ 2 uA, weak inversion for a sharp detector
XMnfeed NBIAS IBP VIN VIN sg13_hv_pmos w=10u l=2u ng=1
XMnref NBIAS NBIAS GND GND sg13_hv_nmos w=5u l=2u ng=1 $ 2 uA, overshoot detector reference

* undershoot detector
* The detector copies the reference through the coupling network and feeds a sink of
* twice its resting current, so PULLD stays at ground until VOUT falls by about
* n*Vt*ln(2), 23 mV at tt. This dead zone keeps the driver out of the small-signal loop.
XCu VOUT DETU cap_cmim w=36.5u l=36.5u $ 2 pF against 0.2 pF of detector gate
XRu IBP DETU GND rppd w=1u l=48u b=3 $ 51 kohm, 100 ns so the soft-start ramp stays inside the dead zone
XMdetu PULLD DETU VIN VIN sg13_hv_pmos w=10u l=2u ng=1 $ copy of XMref
XMsinku1 PULLD NBIAS GND GND sg13_hv_nmos w=5u l=2u ng=1 $ two copies of XMnref, 4 uA
XMsinku2 PULLD NBIAS GND GND sg13_hv_nmos w=5u l=2u ng=1

* pull-down output
* The diode clamps PULLD near one threshold, so the output is a 20x mirror of the
* detector excess and its gate never sees more than about 1 V.
XMdiodu PULLD PULLD GND GND sg13_hv_nmos w=1u l=0.6u ng=1
XMpulld GATE PULLD GND GND sg13_hv_nmos w=20u l=0.6u ng=2 $ 20x, L = 0.6 um against VIN on the drain

* overshoot detector
XCo VOUT DETO cap_cmim w=36.5u l=36.5u $ 2 pF
XRo NBIAS DETO GND rppd w=1u l=48u b=3 $ 51 kohm
XMdeto PULLU DETO GND GND sg13_hv_nmos w=5u l=2u ng=1 $ copy of XMnref
XMsrco1 PULLU IBP VIN VIN sg13_hv_pmos w=10u l=2u ng=1 $ two copies of XMref, 4 uA
XMsrco2 PULLU IBP VIN VIN sg13_hv_pmos w=10u l=2u ng=1

* pull-up output
XMdiodo PULLU PULLU VIN VIN sg13_hv_pmos w=1u l=0.5u ng=1
XMpullu GATE PULLU VIN VIN sg13_hv_pmos w=20u l=0.5u ng=2 $ 20x of the detector excess

* wire loads
XCwgate GATE GND cparasitic c=60f $ gate bus along the pass array
XCwdrain DRAIN GND cparasitic c=80f $ drain bus along the pass array
XCwpd PULLD GND cparasitic c=3f
XCwpu PULLU VIN cparasitic c=3f
XCwdu DETU GND cparasitic c=5f
XCwdo DETO GND cparasitic c=5f
XCwibp IBP GND cparasitic c=10f
XCwnb NBIAS GND cparasitic c=5f

.ends ldo_pass
