* ldo_pass pass device and transient driver

.subckt ldo_pass VIN GND VOUT DRAIN GATE READY IBP

* pass device
XMpass DRAIN GATE VIN VIN sg13_hv_pmos w=1200u l=0.5u ng=120 $ 10 mA with the gate near 0.57 V at slow_cold, 1.8 V

* gate pull-up until READY
XMready GATE READY VIN VIN sg13_hv_pmos w=2u l=0.5u ng=1 $ turns the pass off within 1 us of EN falling

* driver bias from IBP
XMref IBP IBP VIN VIN sg13_hv_pmos w=40u l=2u ng=4 $ 2 uA, weak inversion
XMnfeed NBIAS IBP VIN VIN sg13_hv_pmos w=40u l=2u ng=4
XMnref NBIAS NBIAS GND GND sg13_hv_nmos w=20u l=2u ng=2 $ 2 uA

* undershoot detector
* The detector is four times XMref with 10 kohm of rppd in its source, so above a few
* microamperes its current follows the VOUT error about linearly instead of exponentially.
* It rests near 1.4 uA against a 2.4 uA sink, so PULLD stays at ground until the detector
* gate has fallen by about 60 mV at tt. That dead zone is wider than the 20 mV aimed for,
* because a narrower one left the pull-down on after the release edge.
XCu VOUT DETU cap_cmim w=36.5u l=36.5u $ 2 pF against 0.2 pF of detector gate
XRu IBP DETU GND rppd w=1u l=48u b=3 $ 51 kohm, 100 ns so the soft-start ramp stays inside the dead zone
XRsu VIN SRCU GND rppd w=1u l=36u b=0 $ 10 kohm, sets the slope above the dead zone
XMdetu PULLD DETU SRCU VIN sg13_hv_pmos w=40u l=2u ng=4 $ copy of XMref
XMsinku PULLD NBIAS GND GND sg13_hv_nmos w=24u l=2u ng=2 $ 2.4 uA, 1.5 times the detector at rest

* pull-down output
XMdiodu PULLD PULLD GND GND sg13_hv_nmos w=4u l=0.5u ng=1 $ output ratio 10
XMpulld GATE PULLD GND GND sg13_hv_nmos w=40u l=0.5u ng=10 $ PULLD stays below 1.2 V, so L = 0.5 um

* overshoot detector
XCo VOUT DETO cap_cmim w=36.5u l=36.5u $ 2 pF
XRo NBIAS DETO GND rppd w=1u l=48u b=3 $ 51 kohm
XRso SRCO GND GND rppd w=1u l=36u b=0 $ 10 kohm
XMdeto PULLU DETO SRCO GND sg13_hv_nmos w=20u l=2u ng=2 $ copy of XMnref, rests near 1.6 uA
XMsrco PULLU IBP VIN VIN sg13_hv_pmos w=48u l=2u ng=4 $ 2.4 uA, 1.5 times the detector at rest

* pull-up output
XMdiodo PULLU PULLU VIN VIN sg13_hv_pmos w=8u l=0.5u ng=1
XMpullu GATE PULLU VIN VIN sg13_hv_pmos w=80u l=0.5u ng=10 $ 10x

* pull-up off until READY
* While disabled, PULLU has no path but the unbiased diode, and the regulation bench stopped
* with "timestep too small" at the EN edge. The switch holds it at VIN until READY.
XMoffu PULLU READY VIN VIN sg13_hv_pmos w=1u l=0.5u ng=1

* wire loads
XCwgate GATE GND cparasitic c=60f $ gate bus along the pass array
XCwdrain DRAIN GND cparasitic c=80f $ drain bus along the pass array
XCwpd PULLD GND cparasitic c=3f
XCwpu PULLU VIN cparasitic c=3f
XCwdu DETU GND cparasitic c=5f
XCwdo DETO GND cparasitic c=5f
XCwsu SRCU GND cparasitic c=3f
XCwso SRCO GND cparasitic c=3f
XCwibp IBP GND cparasitic c=10f
XCwnb NBIAS GND cparasitic c=5f

.ends ldo_pass
