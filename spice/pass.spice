* ldo_pass pass device and transient driver

.subckt ldo_pass VIN GND VOUT DRAIN GATE READY IBP VFB VREF_SS

* pass device
* The channel is 0.45 um instead of 0.5 um, so the gate needs less charge to raise the light-load
* current on a load step. At 0.1 mA the device idles in weak inversion, where it answers a given pull
* of the gate less when hot. At 0.4 um the model's PSRR no longer followed the transistors within 1 dB.
XMpass DRAIN GATE VIN VIN sg13_hv_pmos w=1200u l=0.45u ng=120 $ 10 mA with the gate near 0.61 V at slow_cold, 1.8 V

* gate to drain capacitor
* The capacitor across the pass device is the path into the gate that has no pole. It takes
* the inner cascode Miller loop to 54 degrees or more at 1 and 10 mA at every corner, where
* 300 fF left 38 degrees at tt and 10 mA. It slows the gate on a load step, which the
* detectors' doubled current and the coupled sink win back.
XCm GATE DRAIN cap_cmim w=23u l=23u $ 800 fF

* gate pull-up until READY
XMready GATE READY VIN VIN sg13_hv_pmos w=2u l=0.5u ng=1 $ turns the pass off within 1 us of EN falling

* driver bias from IBP
* Each current source of the driver has the detectors' 2.5 kohm of rppd in its source, so
* the detectors' resting currents track their sinks at every corner.
XRref VIN SREF GND rppd w=1u l=9u b=0
XMref IBP IBP SREF VIN sg13_hv_pmos w=20u l=1u ng=1 $ 2 uA, weak inversion
XRnf VIN SNF GND rppd w=1u l=9u b=0
XMnfeed NBIAS IBP SNF VIN sg13_hv_pmos w=20u l=1u ng=1
XRnr SNR GND GND rppd w=1u l=9u b=0
XMnref NBIAS NBIAS SNR GND sg13_hv_nmos w=10u l=1u ng=1 $ 2 uA

* undershoot detector
XCu VOUT DETU cap_cmim w=36.5u l=36.5u $ 2 pF against 0.1 pF of detector gate
XRu IBP DETU GND rppd w=1u l=48u b=3 $ 51 kohm, 100 ns so the soft-start ramp stays inside the dead zone
XRsu VIN SRCU GND rppd w=2u l=9u b=0 $ 1.25 kohm, half of XRref for twice its current
XCsu VIN SRCU cap_cmim w=31u l=31u $ 1.4 pF, passes the first nanoseconds of an error undegenerated
XMdetu PULLD DETU SRCU VIN sg13_hv_pmos w=40u l=1u ng=2 $ twice XMref, 4 uA charges PULLD within a few ns
XRsk SSK GND GND rppd w=2u l=9u b=0

* undershoot sink
* The sink's gate follows VOUT through XCgk as the detector's does, so the sink lets go on an
* undershoot and its margin over the detector no longer widens the dead zone. That margin can
* then hold the pull-down off at rest in every sample. A fixed sink at 1.18 times the detector
* left about 9 % over the detector with a 4.5 % sigma, and a sample whose detector outran it
* put a VIN-dependent current on the gate.
XRgk NBIAS GSK GND rppd w=1u l=48u b=3 $ 51 kohm, as the detector's
XCgk VOUT GSK cap_cmim w=25u l=25u $ about 1 pF against 0.1 pF of sink gate
XMsinku PULLD GSK SSK GND sg13_hv_nmos w=26.4u l=1u ng=2 $ 1.32 times the detector, 19 % over it at -40 C; ng=2 halves the drain on PULLD

* pull-down clamp
* The clamp holds PULLD a little below the point where the output starts to conduct,
* instead of letting the sink pull it to ground, so the pull-down acts within a few
* nanoseconds of the dead zone. The follower is 16 times weaker than its replica to keep
* the resting pull-down below 30 nA, because every resting nanoampere into the gate
* offsets the error amplifier.
XRkf VIN SKF GND rppd w=1u l=72u b=0
XMkfeed VBK IBP SKF VIN sg13_hv_pmos w=5u l=1u ng=1 $ 0.5 uA
XMclr VBK VBK RK GND sg13_hv_nmos w=2u l=1u ng=1
XMdrep RK RK GND GND sg13_hv_nmos w=40u l=0.5u ng=1 $ 40 times XMdiodu
XMcl VIN VBK PULLD GND sg13_hv_nmos w=0.5u l=4u ng=1

* driver enable
* The detectors' bias settles about a microsecond after EN through the 2 pF coupling
* capacitors, and until then the undershoot detector reads VOUT as low. RDB holds PULLD at
* ground while READY is low and falls only once the driver's own bias runs.
XMrdp RDB READY VIN VIN sg13_hv_pmos w=1u l=0.5u ng=1
XMrdn RDB NBIAS GND GND sg13_hv_nmos w=1u l=1u ng=1 $ about 0.2 uA once NBIAS runs
XCrd RDB GND cap_cmim w=10u l=10u $ 0.15 pF, about 2 us at tt
XMoffd PULLD RDB GND GND sg13_hv_nmos w=1u l=0.6u ng=1

* pull-down output
* A 15x output took the regulation bench into a limit cycle at the EN edge, so keep 10x.
XMdiodu PULLD PULLD GND GND sg13_hv_nmos w=1u l=0.5u ng=1 $ small, so PULLD is fast
XMpulld GATE PULLD PDS GND sg13_hv_nmos w=10u l=0.5u ng=2 $ 10x, PULLD stays below 1.2 V, so L = 0.5 um

* pull-down inhibit
* The undershoot detector reads any falling VOUT as an undershoot, so it would hold the pass
* on while a high VOUT decays. A comparator of VFB against VREF_SS opens the pull-down's
* source once VFB lies about 23 mV high (46 mV at VOUT), and leaves PULLD on its clamp. The
* threshold comes from its 2:1 mirror and lies beyond the amplifier's own 3 sigma offset of
* about 15 mV on VFB, so the pull-down stays armed at rest and through the soft-start ramp,
* where VFB follows VREF_SS from below. A 6 mV threshold left it disarmed at rest in 4 of 10
* mismatch samples.
XMsw PDS SW GND GND sg13_hv_nmos w=40u l=0.6u ng=4 $ about 0.15 kohm, under 30 mV at the pull-down's peak
XRit VIN SIT GND rppd w=1u l=18u b=0 $ 5 kohm, half the current of XMref
XMit TI IBP SIT VIN sg13_hv_pmos w=10u l=1u ng=1 $ 1 uA tail
XMia NA VFB TI TI sg13_hv_pmos w=40u l=2u ng=4 $ 80 um2 a side
XMib NI VREF_SS TI TI sg13_hv_pmos w=40u l=2u ng=4
XMma NA NA GND GND sg13_hv_nmos w=10u l=10u ng=1
XMmb NI NA GND GND sg13_hv_nmos w=20u l=10u ng=2 $ twice XMma, the threshold
XMnoff NI RDB GND GND sg13_hv_nmos w=1u l=0.6u ng=1 $ armed while disabled and until the driver's bias runs

* switch drive
* NI swings only up to the tail node, about 1.4 V, so a current source pulls SW to VIN
* and NI pulls it down. The source draws its 4 uA only while the inhibit holds.
XRsws VIN SSW GND rppd w=4u l=9u b=0
XMsws SW IBP SSW VIN sg13_hv_pmos w=80u l=1u ng=4 $ 4 uA, SW reaches the switch's threshold within 20 ns
XMswn SW NI GND GND sg13_hv_nmos w=8u l=0.6u ng=1 $ above the 4 uA source with NI at 1 V
XMswr SW READY VIN VIN sg13_hv_pmos w=1u l=0.5u ng=1 $ holds SW at VIN while disabled

* overshoot detector
XCo VOUT DETO cap_cmim w=36.5u l=36.5u $ 2 pF
XRo NBIAS DETO GND rppd w=1u l=48u b=3 $ 51 kohm
XRso SRCO GND GND rppd w=2u l=9u b=0 $ 1.25 kohm
XCso SRCO GND cap_cmim w=31u l=31u $ 1.4 pF
XMdeto PULLU DETO SRCO GND sg13_hv_nmos w=20u l=1u ng=2 $ twice XMnref, so the release edge peaks near 1.30 V
XRsc VIN SSC GND rppd w=2u l=9u b=0
XMsrco PULLU IBP SSC VIN sg13_hv_pmos w=88u l=1u ng=2 $ 2.2 times the detector, holds PULLU near VIN through the soft-start ramp

* pull-up output
XMdiodo PULLU PULLU VIN VIN sg13_hv_pmos w=4u l=0.5u ng=1
XMpullu GATE PULLU VIN VIN sg13_hv_pmos w=80u l=0.5u ng=8 $ 20x

* pull-up off until READY
* While disabled, PULLU has no path but the unbiased diode, and the regulation bench stopped
* with "timestep too small" at the EN edge. The switch holds it at VIN until READY.
XMoffu PULLU READY VIN VIN sg13_hv_pmos w=1u l=0.5u ng=1

* pull-up inhibit
* While VOUT lies well below its target, as through the soft-start ramp and on an undershoot,
* a pull-up is never wanted, yet the ramp's slope through XCo fired it at slow_cold. The
* inhibit's comparator side XMia carries more than three quarters of the tail once VFB lies
* about 40 mV below VREF_SS, and XMinu then holds PULLU at VIN.
XRui VIN SUI GND rppd w=1u l=24u b=0 $ 6.7 kohm, three eighths of XMref's current
XMuref PUI IBP SUI VIN sg13_hv_pmos w=7.5u l=1u ng=1 $ 0.75 uA
XMua PUI NA GND GND sg13_hv_nmos w=10u l=10u ng=1 $ copies XMia's share of the tail
XMinu PULLU PUI VIN VIN sg13_hv_pmos w=2u l=0.5u ng=1
XCwui PUI GND cparasitic c=3f

* wire loads
XCwgate GATE GND cparasitic c=60f $ gate bus along the pass array
XCwdrain DRAIN GND cparasitic c=80f $ drain bus along the pass array
XCwpd PULLD GND cparasitic c=3f
XCwpu PULLU VIN cparasitic c=3f
XCwdu DETU GND cparasitic c=5f
XCwdo DETO GND cparasitic c=5f
XCwgk GSK GND cparasitic c=3f
XCwsu SRCU GND cparasitic c=3f
XCwso SRCO GND cparasitic c=3f
XCwibp IBP GND cparasitic c=10f
XCwnb NBIAS GND cparasitic c=5f
XCwbk VBK GND cparasitic c=3f
XCwni NI GND cparasitic c=3f
XCwfb VFB GND cparasitic c=10f $ tap route to the inhibit
XCwsw SW GND cparasitic c=5f

.ends ldo_pass
