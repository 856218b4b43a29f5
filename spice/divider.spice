* ldo_divider trimmed feedback divider
.subckt ldo_divider VOUT GND VFB T0 T0B T1 T1B T2 T2B T3 T3B T4 T4B

* every string resistor is 5 um long, so body and end resistance keep one ratio
* and the tap fractions hold over process and temperature
* bottom block to tap 31, 20 units of 1354.6 ohm
XRlow1 low1 GND GND rppd w=1.000u l=5u b=0
XRlow2 low2 low1 GND rppd w=1.000u l=5u b=0
XRlow3 low3 low2 GND rppd w=1.000u l=5u b=0
XRlow4 low4 low3 GND rppd w=1.000u l=5u b=0
XRlow5 low5 low4 GND rppd w=1.000u l=5u b=0
XRlow6 low6 low5 GND rppd w=1.000u l=5u b=0
XRlow7 low7 low6 GND rppd w=1.000u l=5u b=0
XRlow8 low8 low7 GND rppd w=1.000u l=5u b=0
XRlow9 low9 low8 GND rppd w=1.000u l=5u b=0
XRlow10 low10 low9 GND rppd w=1.000u l=5u b=0
XRlow11 low11 low10 GND rppd w=1.000u l=5u b=0
XRlow12 low12 low11 GND rppd w=1.000u l=5u b=0
XRlow13 low13 low12 GND rppd w=1.000u l=5u b=0
XRlow14 low14 low13 GND rppd w=1.000u l=5u b=0
XRlow15 low15 low14 GND rppd w=1.000u l=5u b=0
XRlow16 low16 low15 GND rppd w=1.000u l=5u b=0
XRlow17 low17 low16 GND rppd w=1.000u l=5u b=0
XRlow18 low18 low17 GND rppd w=1.000u l=5u b=0
XRlow19 low19 low18 GND rppd w=1.000u l=5u b=0
XRlow20 tap31 low19 GND rppd w=1.000u l=5u b=0

* tap segments, one LSB each
XRtap30 tap30 tap31 GND rppd w=7.920u l=5u b=0 $ 172.7 ohm
XRtap29 tap29 tap30 GND rppd w=7.820u l=5u b=0 $ 174.9 ohm
XRtap28 tap28 tap29 GND rppd w=7.720u l=5u b=0 $ 177.2 ohm
XRtap27 tap27 tap28 GND rppd w=7.620u l=5u b=0 $ 179.5 ohm
XRtap26 tap26 tap27 GND rppd w=7.525u l=5u b=0 $ 181.8 ohm
XRtap25 tap25 tap26 GND rppd w=7.425u l=5u b=0 $ 184.2 ohm
XRtap24 tap24 tap25 GND rppd w=7.325u l=5u b=0 $ 186.7 ohm
XRtap23 tap23 tap24 GND rppd w=7.230u l=5u b=0 $ 189.2 ohm
XRtap22 tap22 tap23 GND rppd w=7.135u l=5u b=0 $ 191.7 ohm
XRtap21 tap21 tap22 GND rppd w=7.040u l=5u b=0 $ 194.3 ohm
XRtap20 tap20 tap21 GND rppd w=6.945u l=5u b=0 $ 197.0 ohm
XRtap19 tap19 tap20 GND rppd w=6.850u l=5u b=0 $ 199.7 ohm
XRtap18 tap18 tap19 GND rppd w=6.755u l=5u b=0 $ 202.4 ohm
XRtap17 tap17 tap18 GND rppd w=6.665u l=5u b=0 $ 205.2 ohm
XRtap16 tap16 tap17 GND rppd w=6.570u l=5u b=0 $ 208.1 ohm
XRtap15 tap15 tap16 GND rppd w=6.480u l=5u b=0 $ 211.0 ohm
XRtap14 tap14 tap15 GND rppd w=6.390u l=5u b=0 $ 214.0 ohm
XRtap13 tap13 tap14 GND rppd w=6.300u l=5u b=0 $ 217.1 ohm
XRtap12 tap12 tap13 GND rppd w=6.210u l=5u b=0 $ 220.2 ohm
XRtap11 tap11 tap12 GND rppd w=6.120u l=5u b=0 $ 223.4 ohm
XRtap10 tap10 tap11 GND rppd w=6.035u l=5u b=0 $ 226.7 ohm
XRtap9 tap9 tap10 GND rppd w=5.945u l=5u b=0 $ 230.0 ohm
XRtap8 tap8 tap9 GND rppd w=5.860u l=5u b=0 $ 233.4 ohm
XRtap7 tap7 tap8 GND rppd w=5.770u l=5u b=0 $ 236.9 ohm
XRtap6 tap6 tap7 GND rppd w=5.685u l=5u b=0 $ 240.5 ohm
XRtap5 tap5 tap6 GND rppd w=5.600u l=5u b=0 $ 244.1 ohm
XRtap4 tap4 tap5 GND rppd w=5.515u l=5u b=0 $ 247.9 ohm
XRtap3 tap3 tap4 GND rppd w=5.430u l=5u b=0 $ 251.7 ohm
XRtap2 tap2 tap3 GND rppd w=5.350u l=5u b=0 $ 255.6 ohm
XRtap1 tap1 tap2 GND rppd w=5.265u l=5u b=0 $ 259.6 ohm
XRtap0 tap0 tap1 GND rppd w=5.185u l=5u b=0 $ 263.7 ohm

* top block from tap 0, 18 units and one 1776.0 ohm piece to set the span
XRhigh0 high0 tap0 GND rppd w=0.760u l=5u b=0
XRhigh1 high1 high0 GND rppd w=1.000u l=5u b=0
XRhigh2 high2 high1 GND rppd w=1.000u l=5u b=0
XRhigh3 high3 high2 GND rppd w=1.000u l=5u b=0
XRhigh4 high4 high3 GND rppd w=1.000u l=5u b=0
XRhigh5 high5 high4 GND rppd w=1.000u l=5u b=0
XRhigh6 high6 high5 GND rppd w=1.000u l=5u b=0
XRhigh7 high7 high6 GND rppd w=1.000u l=5u b=0
XRhigh8 high8 high7 GND rppd w=1.000u l=5u b=0
XRhigh9 high9 high8 GND rppd w=1.000u l=5u b=0
XRhigh10 high10 high9 GND rppd w=1.000u l=5u b=0
XRhigh11 high11 high10 GND rppd w=1.000u l=5u b=0
XRhigh12 high12 high11 GND rppd w=1.000u l=5u b=0
XRhigh13 high13 high12 GND rppd w=1.000u l=5u b=0
XRhigh14 high14 high13 GND rppd w=1.000u l=5u b=0
XRhigh15 high15 high14 GND rppd w=1.000u l=5u b=0
XRhigh16 high16 high15 GND rppd w=1.000u l=5u b=0
XRhigh17 high17 high16 GND rppd w=1.000u l=5u b=0
XRhigh18 VOUT high17 GND rppd w=1.000u l=5u b=0

* tap mux, T0 next to the string and T4 at VFB
* switches widen toward VFB, where a line gates fewer of them
* path 12.5 kohm at slow_cold, 1.8 V and a 0.6 V tap (16 kohm with VFB 7.5 % high)
* L = 0.6 um because the gates reach VIN 3.6 V against taps near 0.6 V
XMs0_0 sel1_0 T0B tap0 GND sg13_hv_nmos w=3u l=0.6u ng=1
XMs0_1 sel1_0 T0 tap1 GND sg13_hv_nmos w=3u l=0.6u ng=1
XMs0_2 sel1_1 T0B tap2 GND sg13_hv_nmos w=3u l=0.6u ng=1
XMs0_3 sel1_1 T0 tap3 GND sg13_hv_nmos w=3u l=0.6u ng=1
XMs0_4 sel1_2 T0B tap4 GND sg13_hv_nmos w=3u l=0.6u ng=1
XMs0_5 sel1_2 T0 tap5 GND sg13_hv_nmos w=3u l=0.6u ng=1
XMs0_6 sel1_3 T0B tap6 GND sg13_hv_nmos w=3u l=0.6u ng=1
XMs0_7 sel1_3 T0 tap7 GND sg13_hv_nmos w=3u l=0.6u ng=1
XMs0_8 sel1_4 T0B tap8 GND sg13_hv_nmos w=3u l=0.6u ng=1
XMs0_9 sel1_4 T0 tap9 GND sg13_hv_nmos w=3u l=0.6u ng=1
XMs0_10 sel1_5 T0B tap10 GND sg13_hv_nmos w=3u l=0.6u ng=1
XMs0_11 sel1_5 T0 tap11 GND sg13_hv_nmos w=3u l=0.6u ng=1
XMs0_12 sel1_6 T0B tap12 GND sg13_hv_nmos w=3u l=0.6u ng=1
XMs0_13 sel1_6 T0 tap13 GND sg13_hv_nmos w=3u l=0.6u ng=1
XMs0_14 sel1_7 T0B tap14 GND sg13_hv_nmos w=3u l=0.6u ng=1
XMs0_15 sel1_7 T0 tap15 GND sg13_hv_nmos w=3u l=0.6u ng=1
XMs0_16 sel1_8 T0B tap16 GND sg13_hv_nmos w=3u l=0.6u ng=1
XMs0_17 sel1_8 T0 tap17 GND sg13_hv_nmos w=3u l=0.6u ng=1
XMs0_18 sel1_9 T0B tap18 GND sg13_hv_nmos w=3u l=0.6u ng=1
XMs0_19 sel1_9 T0 tap19 GND sg13_hv_nmos w=3u l=0.6u ng=1
XMs0_20 sel1_10 T0B tap20 GND sg13_hv_nmos w=3u l=0.6u ng=1
XMs0_21 sel1_10 T0 tap21 GND sg13_hv_nmos w=3u l=0.6u ng=1
XMs0_22 sel1_11 T0B tap22 GND sg13_hv_nmos w=3u l=0.6u ng=1
XMs0_23 sel1_11 T0 tap23 GND sg13_hv_nmos w=3u l=0.6u ng=1
XMs0_24 sel1_12 T0B tap24 GND sg13_hv_nmos w=3u l=0.6u ng=1
XMs0_25 sel1_12 T0 tap25 GND sg13_hv_nmos w=3u l=0.6u ng=1
XMs0_26 sel1_13 T0B tap26 GND sg13_hv_nmos w=3u l=0.6u ng=1
XMs0_27 sel1_13 T0 tap27 GND sg13_hv_nmos w=3u l=0.6u ng=1
XMs0_28 sel1_14 T0B tap28 GND sg13_hv_nmos w=3u l=0.6u ng=1
XMs0_29 sel1_14 T0 tap29 GND sg13_hv_nmos w=3u l=0.6u ng=1
XMs0_30 sel1_15 T0B tap30 GND sg13_hv_nmos w=3u l=0.6u ng=1
XMs0_31 sel1_15 T0 tap31 GND sg13_hv_nmos w=3u l=0.6u ng=1
XMs1_0 sel2_0 T1B sel1_0 GND sg13_hv_nmos w=4u l=0.6u ng=1
XMs1_1 sel2_0 T1 sel1_1 GND sg13_hv_nmos w=4u l=0.6u ng=1
XMs1_2 sel2_1 T1B sel1_2 GND sg13_hv_nmos w=4u l=0.6u ng=1
XMs1_3 sel2_1 T1 sel1_3 GND sg13_hv_nmos w=4u l=0.6u ng=1
XMs1_4 sel2_2 T1B sel1_4 GND sg13_hv_nmos w=4u l=0.6u ng=1
XMs1_5 sel2_2 T1 sel1_5 GND sg13_hv_nmos w=4u l=0.6u ng=1
XMs1_6 sel2_3 T1B sel1_6 GND sg13_hv_nmos w=4u l=0.6u ng=1
XMs1_7 sel2_3 T1 sel1_7 GND sg13_hv_nmos w=4u l=0.6u ng=1
XMs1_8 sel2_4 T1B sel1_8 GND sg13_hv_nmos w=4u l=0.6u ng=1
XMs1_9 sel2_4 T1 sel1_9 GND sg13_hv_nmos w=4u l=0.6u ng=1
XMs1_10 sel2_5 T1B sel1_10 GND sg13_hv_nmos w=4u l=0.6u ng=1
XMs1_11 sel2_5 T1 sel1_11 GND sg13_hv_nmos w=4u l=0.6u ng=1
XMs1_12 sel2_6 T1B sel1_12 GND sg13_hv_nmos w=4u l=0.6u ng=1
XMs1_13 sel2_6 T1 sel1_13 GND sg13_hv_nmos w=4u l=0.6u ng=1
XMs1_14 sel2_7 T1B sel1_14 GND sg13_hv_nmos w=4u l=0.6u ng=1
XMs1_15 sel2_7 T1 sel1_15 GND sg13_hv_nmos w=4u l=0.6u ng=1
XMs2_0 sel3_0 T2B sel2_0 GND sg13_hv_nmos w=4u l=0.6u ng=1
XMs2_1 sel3_0 T2 sel2_1 GND sg13_hv_nmos w=4u l=0.6u ng=1
XMs2_2 sel3_1 T2B sel2_2 GND sg13_hv_nmos w=4u l=0.6u ng=1
XMs2_3 sel3_1 T2 sel2_3 GND sg13_hv_nmos w=4u l=0.6u ng=1
XMs2_4 sel3_2 T2B sel2_4 GND sg13_hv_nmos w=4u l=0.6u ng=1
XMs2_5 sel3_2 T2 sel2_5 GND sg13_hv_nmos w=4u l=0.6u ng=1
XMs2_6 sel3_3 T2B sel2_6 GND sg13_hv_nmos w=4u l=0.6u ng=1
XMs2_7 sel3_3 T2 sel2_7 GND sg13_hv_nmos w=4u l=0.6u ng=1
XMs3_0 sel4_0 T3B sel3_0 GND sg13_hv_nmos w=5u l=0.6u ng=1
XMs3_1 sel4_0 T3 sel3_1 GND sg13_hv_nmos w=5u l=0.6u ng=1
XMs3_2 sel4_1 T3B sel3_2 GND sg13_hv_nmos w=5u l=0.6u ng=1
XMs3_3 sel4_1 T3 sel3_3 GND sg13_hv_nmos w=5u l=0.6u ng=1
XMs4_0 VFB T4B sel4_0 GND sg13_hv_nmos w=5u l=0.6u ng=1
XMs4_1 VFB T4 sel4_1 GND sg13_hv_nmos w=5u l=0.6u ng=1

* wire loads
XCwfb VFB GND cparasitic c=10f $ route to the error amplifier
XCwt0 T0 GND cparasitic c=20f $ gate line along 16 switches
XCwtb0 T0B GND cparasitic c=20f
XCwt1 T1 GND cparasitic c=12f $ gate line along 8 switches
XCwtb1 T1B GND cparasitic c=12f
XCwt2 T2 GND cparasitic c=8f $ gate line along 4 switches
XCwtb2 T2B GND cparasitic c=8f
XCwt3 T3 GND cparasitic c=6f $ gate line along 2 switches
XCwtb3 T3B GND cparasitic c=6f
XCwt4 T4 GND cparasitic c=5f $ gate line along 1 switch
XCwtb4 T4B GND cparasitic c=5f
.ends ldo_divider
