* ldo_pass pass device and transient driver

.subckt ldo_pass VIN GND VOUT GATE READY IBP

* pass device
XMpass VOUT GATE VIN VIN sg13_hv_pmos w=1200u l=0.5u ng=120 $ 10 mA at a 0.58 V gate at slow_cold, 1.8 V

* gate pull-up until READY
XMready GATE READY VIN VIN sg13_hv_pmos w=2u l=0.5u ng=1

* bias from IBP
XMbias IBP IBP VIN VIN sg13_hv_pmos w=24u l=0.5u ng=4 $ 2 uA, sparse, undershoot detector reference
XMnfeed NCASC IBP VIN VIN sg13_hv_pmos w=24u l=0.5u ng=4
XMncasc NCASC NCASC NBIAS GND sg13_hv_nmos w=4u l=0.6u ng=1 $ cascode bias, one Vgs above NBIAS
XMpfeed PCASC NBIAS GND GND sg13_hv_nmos w=10u l=1u ng=2
XMpmid PMID PMID VIN VIN sg13_hv_pmos w=2u l=0.5u ng=1
XMpcasc PCASC PCASC PMID VIN sg13_hv_pmos w=2u l=0.5u ng=1 $ two Vsg below VIN
XMnbias NBIAS NBIAS GND GND sg13_hv_nmos w=20u l=1u ng=4 $ 2 uA, sparse, overshoot detector reference

* undershoot detector
XCu VOUT DETU cap_cmim w=37u l=37u $ 2 pF against about 0.1 pF of detector gate
XRu IBP DETU GND rppd w=1u l=24u b=3 $ 25 kohm, 50 ns recovery
XMdetu CASU DETU VIN VIN sg13_hv_pmos w=78u l=0.5u ng=8 $ rests at 0.75 of the sink 
XMcdetu PULLD NBIAS CASU VIN sg13_hv_pmos w=8u l=0.45u ng=1 $ hides the detector drain from PULLD
XMsinku PULLD NBIAS GND GND sg13_hv_nmos w=80u l=1u ng=8 $ 8 uA
XMrestu VIN NCASC PULLD GND sg13_hv_nmos w=0.5u l=5u ng=1 $ holds PULLD just below the output threshold at rest

* pull-down output
XMdiodu PULLD PULLD GND GND sg13_hv_nmos w=0.5u l=0.45u ng=1
XMpulld PULLX PULLD GND GND sg13_hv_nmos w=10u l=0.45u ng=2 $ 20x the detector excess, small gate for a fast wake
XMcascu GATE IBP PULLX GND sg13_hv_nmos w=40u l=0.6u ng=4 $ keeps gate-drain stress off the pull-down while GATE sits at VIN

* overshoot detector
XCo VOUT DETO cap_cmim w=37u l=37u
XRo NBIAS DETO GND rppd w=1u l=24u b=3
XMdeto CASO DETO GND GND sg13_hv_nmos w=48u l=1u ng=8
XMcdeto PULLU NCASC CASO GND sg13_hv_nmos w=10u l=0.6u ng=1 $ holds the detector drain at NBIAS, as in its reference
XMsrco PULLU IBP VIN VIN sg13_hv_pmos w=96u l=0.5u ng=8 $ 8 uA
XMresto GND PCASC PULLU VIN sg13_hv_pmos w=0.5u l=1.5u ng=1

* pull-up output
XMdiodo PULLU PULLU VIN VIN sg13_hv_pmos w=0.4u l=0.45u ng=1
XMpullu GATE PULLU VIN VIN sg13_hv_pmos w=12u l=0.45u ng=2 $ 30x the detector excess

* gate floor
XMfloor PULLU IBP GATE GND sg13_hv_nmos w=4u l=0.6u ng=1 $ wakes the pull-up once Vsg of the pass passes about 1.5 V

* wire loads
XCwgate GATE GND cparasitic c=60f $ gate bus along the pass array
XCwpd PULLD GND cparasitic c=3f
XCwpu PULLU GND cparasitic c=3f
XCwdu DETU GND cparasitic c=5f
XCwdo DETO GND cparasitic c=5f
XCwibp IBP GND cparasitic c=10f
XCwnb NBIAS GND cparasitic c=5f

.ends ldo_pass
