* ldo_comparator trim comparator
.subckt ldo_comparator DVDD GND VOUT VTARGET CMP_CLK TRIM_MODE CMP_OUT

* attenuator, ratio 285/286 = 0.99650
* Top and bottom legs are built from one 15.7 kohm unit, 15 in parallel above the tap and
* 19 in series below it, so end resistance and temperature drift keep the ratio exact.
XRtop1 VOUT SENSE GND rppd w=1u l=60u b=0
XRtop2 VOUT SENSE GND rppd w=1u l=60u b=0
XRtop3 VOUT SENSE GND rppd w=1u l=60u b=0
XRtop4 VOUT SENSE GND rppd w=1u l=60u b=0
XRtop5 VOUT SENSE GND rppd w=1u l=60u b=0
XRtop6 VOUT SENSE GND rppd w=1u l=60u b=0
XRtop7 VOUT SENSE GND rppd w=1u l=60u b=0
XRtop8 VOUT SENSE GND rppd w=1u l=60u b=0
XRtop9 VOUT SENSE GND rppd w=1u l=60u b=0
XRtop10 VOUT SENSE GND rppd w=1u l=60u b=0
XRtop11 VOUT SENSE GND rppd w=1u l=60u b=0
XRtop12 VOUT SENSE GND rppd w=1u l=60u b=0
XRtop13 VOUT SENSE GND rppd w=1u l=60u b=0
XRtop14 VOUT SENSE GND rppd w=1u l=60u b=0
XRtop15 VOUT SENSE GND rppd w=1u l=60u b=0
XRbottom1 LEG BOTTOM1 GND rppd w=1u l=60u b=0
XRbottom2 BOTTOM1 BOTTOM2 GND rppd w=1u l=60u b=0
XRbottom3 BOTTOM2 BOTTOM3 GND rppd w=1u l=60u b=0
XRbottom4 BOTTOM3 BOTTOM4 GND rppd w=1u l=60u b=0
XRbottom5 BOTTOM4 BOTTOM5 GND rppd w=1u l=60u b=0
XRbottom6 BOTTOM5 BOTTOM6 GND rppd w=1u l=60u b=0
XRbottom7 BOTTOM6 BOTTOM7 GND rppd w=1u l=60u b=0
XRbottom8 BOTTOM7 BOTTOM8 GND rppd w=1u l=60u b=0
XRbottom9 BOTTOM8 BOTTOM9 GND rppd w=1u l=60u b=0
XRbottom10 BOTTOM9 BOTTOM10 GND rppd w=1u l=60u b=0
XRbottom11 BOTTOM10 BOTTOM11 GND rppd w=1u l=60u b=0
XRbottom12 BOTTOM11 BOTTOM12 GND rppd w=1u l=60u b=0
XRbottom13 BOTTOM12 BOTTOM13 GND rppd w=1u l=60u b=0
XRbottom14 BOTTOM13 BOTTOM14 GND rppd w=1u l=60u b=0
XRbottom15 BOTTOM14 BOTTOM15 GND rppd w=1u l=60u b=0
XRbottom16 BOTTOM15 BOTTOM16 GND rppd w=1u l=60u b=0
XRbottom17 BOTTOM16 BOTTOM17 GND rppd w=1u l=60u b=0
XRbottom18 BOTTOM17 BOTTOM18 GND rppd w=1u l=60u b=0
XRbottom19 BOTTOM18 GND GND rppd w=1u l=60u b=0

* attenuator switch
* The switch sits at the top of the bottom leg, whose foot is grounded, so with the
* attenuator off the leg rests at ground and SENSE at VOUT, each through its own
* resistors and with no current. A switch at the foot left the leg floating at VOUT.
* It must pass about 1.2 V, so it is a PMOS with its n-well on SENSE. Off, its gate is
* at DVDD, at most 0.12 V below its source (slow_cold), deep in subthreshold.
XMmode_p MODE_B TRIM_MODE DVDD DVDD sg13_lv_pmos w=0.5u l=0.13u ng=1 $ minimum logic
XMmode_n MODE_B TRIM_MODE GND GND sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum logic
XMleg LEG MODE_B SENSE SENSE sg13_lv_pmos w=4u l=0.13u ng=2 $ under 1 kohm on at slow_cold, 0.3 % of the 298 kohm leg

* input filters
* Matched 20 kohm and 2 pF on both inputs absorb the charge that the preamplifier's
* gates take as its drains move, so the decision does not depend on the impedance
* of VOUT or of the tester behind VTARGET. The 40 ns time constant settles well inside 5 us.
XRfilter_sense SENSE SENSE_GATE GND rppd w=1u l=77u b=0 $ 20 kohm, well above any source impedance
XRfilter_target VTARGET TARGET_GATE GND rppd w=1u l=77u b=0 $ matches the other side
XCfilter_sense SENSE_GATE GND cap_cmim w=36.5u l=36.5u $ 2 pF, about eight times the preamplifier's gate capacitance
XCfilter_target TARGET_GATE GND cap_cmim w=36.5u l=36.5u $ matches the other side

* preamplifier, biased only in trim mode
* The inputs sit near 1.2 V, above DVDD at slow_cold, so a latch pair driven directly
* falls into triode before the latch devices conduct, and their mismatch decides.
* This resistively loaded pair stays saturated, shifts the common mode down by about
* 0.13 V, and its gain of about 3 divides the offset of everything behind it.
XMpre_enable PRE_TOP MODE_B DVDD DVDD sg13_lv_pmos w=2u l=0.13u ng=1 $ off with the attenuator, so the stage draws nothing then
XRload_sense PRE_TOP PRE_SENSE GND rppd w=1u l=76u b=2 $ about 60 kohm
XRload_target PRE_TOP PRE_TARGET GND rppd w=1u l=76u b=2 $ matches the other side
XMamp_sense PRE_SENSE SENSE_GATE PRE_TAIL GND sg13_lv_nmos w=16u l=2u ng=8 $ 32 um2, near weak inversion for gain at 2 uA
XMamp_target PRE_TARGET TARGET_GATE PRE_TAIL GND sg13_lv_nmos w=16u l=2u ng=8 $ matches the other half
XRtail PRE_TAIL GND GND rppd w=1u l=85u b=7 $ about 180 kohm, so the load drop tracks the source voltage over corners

* clock buffers
* The precharge devices must be off before the tail starts: any current they still carry
* while the pair integrates adds their mismatch. Two more stages delay the tail.
XMc1p CLOCK_B CMP_CLK DVDD DVDD sg13_lv_pmos w=1u l=0.13u ng=1 $ sharpens a slow clock edge
XMc1n CLOCK_B CMP_CLK GND GND sg13_lv_nmos w=0.5u l=0.13u ng=1 $ sharpens a slow clock edge
XMc2p CLOCK_PRE CLOCK_B DVDD DVDD sg13_lv_pmos w=2u l=0.13u ng=1 $ drives four precharge gates
XMc2n CLOCK_PRE CLOCK_B GND GND sg13_lv_nmos w=1u l=0.13u ng=1 $ drives four precharge gates
XMc3p CLOCK_DELAY CLOCK_PRE DVDD DVDD sg13_lv_pmos w=0.5u l=0.13u ng=1 $ delay stage
XMc3n CLOCK_DELAY CLOCK_PRE GND GND sg13_lv_nmos w=0.3u l=0.13u ng=1 $ delay stage
XMc4p CLOCK_TAIL CLOCK_DELAY DVDD DVDD sg13_lv_pmos w=1u l=0.13u ng=1 $ drives the tail gate
XMc4n CLOCK_TAIL CLOCK_DELAY GND GND sg13_lv_nmos w=0.5u l=0.13u ng=1 $ drives the tail gate

* clocked tail
* A strong tail drives the pair to a large overdrive, where the latch mismatch reaches the input
* almost undivided. This one decides in about 20 ns at slow_cold.
XMtail TAIL CLOCK_TAIL GND GND sg13_lv_nmos w=0.3u l=8u ng=1 $ weak, so the pair integrates near threshold with gain to spare for the latch

* input pair
* The preamplifier inverts, so each half takes the opposite side's output.
XMin_sense DRAIN_SENSE PRE_TARGET TAIL GND sg13_lv_nmos w=16u l=1u ng=8 $ 16 um2, its mismatch divided by the preamplifier gain
XMin_target DRAIN_TARGET PRE_SENSE TAIL GND sg13_lv_nmos w=16u l=1u ng=8 $ matches the other half

* regenerative latch
XMn_sense OUT_SENSE OUT_TARGET DRAIN_SENSE GND sg13_lv_nmos w=4u l=1u ng=1 $ 4 um2, its mismatch divided by the pair gain
XMn_target OUT_TARGET OUT_SENSE DRAIN_TARGET GND sg13_lv_nmos w=4u l=1u ng=1 $ matches the other half
XMp_sense OUT_SENSE OUT_TARGET DVDD DVDD sg13_lv_pmos w=2u l=0.5u ng=1 $ long for matching, restores the losing side
XMp_target OUT_TARGET OUT_SENSE DVDD DVDD sg13_lv_pmos w=2u l=0.5u ng=1 $ matches the other half

* precharge while the clock is low
XMpre_out_sense OUT_SENSE CLOCK_PRE DVDD DVDD sg13_lv_pmos w=1u l=0.5u ng=1 $ long for matching, still resets well inside half a period
XMpre_out_target OUT_TARGET CLOCK_PRE DVDD DVDD sg13_lv_pmos w=1u l=0.5u ng=1 $ matches the other half
XMpre_drain_sense DRAIN_SENSE CLOCK_PRE DVDD DVDD sg13_lv_pmos w=1u l=0.5u ng=1 $ clears the pair drain, no memory between decisions
XMpre_drain_target DRAIN_TARGET CLOCK_PRE DVDD DVDD sg13_lv_pmos w=1u l=0.5u ng=1 $ matches the other half

* output inverters
* Equal, state-free loads on the latch outputs; a set-reset gate hung there
* directly loads one side more than the other, depending on the held state.
XMis_p SET OUT_TARGET DVDD DVDD sg13_lv_pmos w=0.5u l=0.13u ng=1 $ minimum logic
XMis_n SET OUT_TARGET GND GND sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum logic
XMir_p RESET OUT_SENSE DVDD DVDD sg13_lv_pmos w=0.5u l=0.13u ng=1 $ minimum logic, matches the other side
XMir_n RESET OUT_SENSE GND GND sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum logic, matches the other side

* set-reset latch, holds between decisions
* OUT_TARGET falls when VTARGET is above the attenuated VOUT, which sets HOLD
XMhn_r HOLD RESET GND GND sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum logic
XMhn_f HOLD HOLD_B GND GND sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum logic
XMhp_r HOLD RESET HOLD_STACK DVDD sg13_lv_pmos w=1u l=0.13u ng=1 $ two in series against the 0.3 um pull-down
XMhp_f HOLD_STACK HOLD_B DVDD DVDD sg13_lv_pmos w=1u l=0.13u ng=1 $ two in series against the 0.3 um pull-down
XMbn_s HOLD_B SET GND GND sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum logic
XMbn_f HOLD_B HOLD GND GND sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum logic
XMbp_s HOLD_B SET HOLD_B_STACK DVDD sg13_lv_pmos w=1u l=0.13u ng=1 $ two in series against the 0.3 um pull-down
XMbp_f HOLD_B_STACK HOLD DVDD DVDD sg13_lv_pmos w=1u l=0.13u ng=1 $ two in series against the 0.3 um pull-down

* output buffer
XMop CMP_OUT HOLD_B DVDD DVDD sg13_lv_pmos w=1u l=0.13u ng=1 $ drives the route to the trim logic
XMon CMP_OUT HOLD_B GND GND sg13_lv_nmos w=0.5u l=0.13u ng=1 $ drives the route to the trim logic

* wire loads
XCwsense SENSE GND cparasitic c=5f $ tap to the filter
XCwtarget VTARGET GND cparasitic c=5f $ pin route to the filter
XCwsg SENSE_GATE GND cparasitic c=3f
XCwtg TARGET_GATE GND cparasitic c=3f
XCwleg LEG GND cparasitic c=2f
XCwmodeb MODE_B GND cparasitic c=2f
XCwtail TAIL GND cparasitic c=3f
XCwpretop PRE_TOP GND cparasitic c=3f
XCwpres PRE_SENSE GND cparasitic c=5f $ route to the latch pair
XCwpret PRE_TARGET GND cparasitic c=5f $ route to the latch pair
XCwpretail PRE_TAIL GND cparasitic c=3f
XCwds DRAIN_SENSE GND cparasitic c=3f
XCwdt DRAIN_TARGET GND cparasitic c=3f
XCwos OUT_SENSE GND cparasitic c=3f
XCwot OUT_TARGET GND cparasitic c=3f
XCwset SET GND cparasitic c=2f
XCwreset RESET GND cparasitic c=2f
XCwhold HOLD GND cparasitic c=2f
XCwholdb HOLD_B GND cparasitic c=2f
XCwclk CMP_CLK GND cparasitic c=5f $ pin route to the clock buffer
XCwclkb CLOCK_B GND cparasitic c=2f
XCwpre CLOCK_PRE GND cparasitic c=8f $ line to four precharge gates
XCwdelay CLOCK_DELAY GND cparasitic c=2f
XCwclkt CLOCK_TAIL GND cparasitic c=3f
XCwmode TRIM_MODE GND cparasitic c=5f $ pin route to the switch
XCwout CMP_OUT GND cparasitic c=10f $ route to the trim logic
.ends ldo_comparator
