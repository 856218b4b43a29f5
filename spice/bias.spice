* ldo_bias constant-gm bias and ready flag

.subckt ldo_bias VIN GND EN_HV EN_HVB IBIAS_N IBP READY READYB

* beta multiplier
XM1 PB PB VIN VIN sg13_hv_pmos w=20u l=1.5u ng=2 $ same density as the ea input pair, so gm tracks 1/R
XM2 NB PB RS RS sg13_hv_pmos w=80u l=1.5u ng=8 $ K = 4, own well on RS to avoid body effect
* R1, 1 uA a branch at tt, in 28 straight segments as drawn. Each segment adds two contact
* heads of 35 ohm um, so 9.74 um segments keep the 72.4 kohm of one 280 um resistor.
XR1_1 VIN R1_1 GND rppd w=1u l=9.74u b=0
XR1_2 R1_1 R1_2 GND rppd w=1u l=9.74u b=0
XR1_3 R1_2 R1_3 GND rppd w=1u l=9.74u b=0
XR1_4 R1_3 R1_4 GND rppd w=1u l=9.74u b=0
XR1_5 R1_4 R1_5 GND rppd w=1u l=9.74u b=0
XR1_6 R1_5 R1_6 GND rppd w=1u l=9.74u b=0
XR1_7 R1_6 R1_7 GND rppd w=1u l=9.74u b=0
XR1_8 R1_7 R1_8 GND rppd w=1u l=9.74u b=0
XR1_9 R1_8 R1_9 GND rppd w=1u l=9.74u b=0
XR1_10 R1_9 R1_10 GND rppd w=1u l=9.74u b=0
XR1_11 R1_10 R1_11 GND rppd w=1u l=9.74u b=0
XR1_12 R1_11 R1_12 GND rppd w=1u l=9.74u b=0
XR1_13 R1_12 R1_13 GND rppd w=1u l=9.74u b=0
XR1_14 R1_13 R1_14 GND rppd w=1u l=9.74u b=0
XR1_15 R1_14 R1_15 GND rppd w=1u l=9.74u b=0
XR1_16 R1_15 R1_16 GND rppd w=1u l=9.74u b=0
XR1_17 R1_16 R1_17 GND rppd w=1u l=9.74u b=0
XR1_18 R1_17 R1_18 GND rppd w=1u l=9.74u b=0
XR1_19 R1_18 R1_19 GND rppd w=1u l=9.74u b=0
XR1_20 R1_19 R1_20 GND rppd w=1u l=9.74u b=0
XR1_21 R1_20 R1_21 GND rppd w=1u l=9.74u b=0
XR1_22 R1_21 R1_22 GND rppd w=1u l=9.74u b=0
XR1_23 R1_22 R1_23 GND rppd w=1u l=9.74u b=0
XR1_24 R1_23 R1_24 GND rppd w=1u l=9.74u b=0
XR1_25 R1_24 R1_25 GND rppd w=1u l=9.74u b=0
XR1_26 R1_25 R1_26 GND rppd w=1u l=9.74u b=0
XR1_27 R1_26 R1_27 GND rppd w=1u l=9.74u b=0
XR1_28 R1_27 RS GND rppd w=1u l=9.74u b=0
XM3 NB NB GND GND sg13_hv_nmos w=4u l=8u ng=1 $ long L for line rejection
XM4 PB NB GND GND sg13_hv_nmos w=4u l=8u ng=1

* current outputs
* XM5's gate follows PB through XRline, so the start-up kick, which holds PB 1.4 V low for about
* 100 ns, reaches the reference line's 28 pF only in part. XRline carries no DC current. A larger
* one delays READY at slow_cold towards the 2 us that the bias may take.
XRline PB LINE_GATE GND rhigh w=0.5u l=45u b=0 $ 150 kohm, about 50 ns with XM5's gate
XM5 IBIAS_N LINE_GATE VIN VIN sg13_hv_pmos w=40u l=1.5u ng=4 $ 2 uA into the ea reference diode
XM6 IBP NB GND GND sg13_hv_nmos w=8u l=8u ng=2 $ 2 uA out of ldo_pass

* hold off while disabled
* XM27 is a gate capacitance from EN_HVB to VIN, so that the EN shifter wakes with
* EN_HV low when VIN rises while DVDD is absent.
XM27 VIN EN_HVB VIN VIN sg13_hv_pmos w=20u l=12.5u ng=2
XM7 PB EN_HV VIN VIN sg13_hv_pmos w=1u l=0.5u ng=1
XM8 NB EN_HVB GND GND sg13_hv_nmos w=1u l=0.6u ng=1
* XM28 empties the reference line while disabled, so a re-enable charges it from ground as a
* first enable does, and the kick does not add to a charge left on it.
XM28 IBIAS_N EN_HVB GND GND sg13_hv_nmos w=2u l=0.6u ng=1 $ 28 pF down within 0.1 us

* start-up kick
* SU is held at VIN while disabled and kept high by a weak pull-up until the bias
* mirror pulls it down, which ends the kick. The pull-up's gate is on GND, so no EN
* edge couples into SU.
XM9 SU EN_HV VIN VIN sg13_hv_pmos w=1u l=0.5u ng=1
XM10 SU GND VIN VIN sg13_hv_pmos w=0.5u l=25u ng=1 $ weak pull-up, 0.3 to 4 uA over the corners
XM11 SU NB GND GND sg13_hv_nmos w=32u l=8u ng=4 $ 8 uA when the bias runs, above the pull-up at fast_hot
XCsu SU GND cap_cmim w=8u l=8u $ about 0.1 pF, holds SU against the edges of NB and KICK
XM13 PB EN_HV KICK GND sg13_hv_nmos w=1u l=0.6u ng=1
XM12 KICK SU GND GND sg13_hv_nmos w=1u l=3u ng=1 $ below XM13, so KICK sits at ground while disabled
* The kick pulls PB down 1.4 V just after EN_HVB has released NB, and nothing holds NB
* then, so PB's wire and XM4 took NB 94 mV below ground on the drawn core. KICK rises as PB
* falls, and XCkn returns that charge. XCps lets PB's fall lower SU while XM9 is turning
* off, which leaves SU room for the rise of NB that follows.
XCkn KICK NB cap_cmim w=8u l=8u $ about 0.1 pF
XCps SU PB cap_cmim w=4u l=4u $ about 25 fF

* ready sense
* A copy of the EA reference current discharges SR against a PMOS copy of half its
* current, so READY rises only once the bias runs and the kick, which inflates the PMOS
* side, has ended. SR is held at VIN while disabled, so an EN edge only pushes it higher.
XM18 SR PB VIN VIN sg13_hv_pmos w=10u l=1.5u ng=1 $ 0.5 uA, half of XM1
XM19 SR IBIAS_N GND GND sg13_hv_nmos w=10u l=10u ng=1 $ 0.95 uA, so READY trips with the line at half of nominal
XM20 SR EN_HV VIN VIN sg13_hv_pmos w=1u l=0.5u ng=1

* ready buffers
XM14 SRB SR SL VIN sg13_hv_pmos w=1u l=0.5u ng=1
XM15 SRB SR GND GND sg13_hv_nmos w=0.5u l=0.6u ng=1
XM16 READYB SRB VIN VIN sg13_hv_pmos w=1u l=0.5u ng=1
XM17 READYB SRB GND GND sg13_hv_nmos w=0.5u l=0.6u ng=1
XM21 READY READYB RL VIN sg13_hv_pmos w=1u l=0.5u ng=1
XM22 READY READYB GND GND sg13_hv_nmos w=0.5u l=0.6u ng=1
* The rising edges of SRB and READY couple into EN_HV and into the driver's nodes that READY
* releases, which only weak PMOS hold at VIN, so both pull-ups are slowed by a current limiter
* whose gate sits on ground. A long switch instead coupled READYB's edge into READY.
XM25 RL GND VIN VIN sg13_hv_pmos w=0.5u l=10u ng=1 $ READY rise
XM26 SL GND VIN VIN sg13_hv_pmos w=0.5u l=10u ng=1 $ SRB rise
* While VIN ramps with DVDD absent, the buffers stay undecided below about 0.8 V and READY
* floated to 0.4 V, which released the driver's pull-down. EN_HVB follows VIN there, so XM24
* holds READY low whenever the macro is disabled.
XM24 READY EN_HVB GND GND sg13_hv_nmos w=1u l=0.6u ng=1

.ends
