* berth-trim-ldo macro
.include shifter.spice
.include ldo_core.spice
.include pass.spice
.include divider.spice
.include softstart.spice
.include comparator.spice

* macro with the pass drain and the feedback tap brought out, for loop breaking
.subckt ldo_open VIN VOUT DRAIN TAP VFB GND DVDD VREF EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TRIM_MODE VTARGET CMP_CLK CMP_OUT

* level shifters
Xsh_en DVDD VIN GND EN EN_HV EN_HVB ldo_shifter
Xsh_t4 DVDD VIN GND TRIM4 T4 T4B ldo_shifter
Xsh_t3 DVDD VIN GND TRIM3 T3 T3B ldo_shifter
Xsh_t2 DVDD VIN GND TRIM2 T2 T2B ldo_shifter
Xsh_t1 DVDD VIN GND TRIM1 T1 T1B ldo_shifter
Xsh_t0 DVDD VIN GND TRIM0 T0 T0B ldo_shifter

* regulator
Xcore VIN GND EN_HV EN_HVB VREF_SS VFB GATE VOUT READY READYB IBP ldo_core
Xpass VIN GND VOUT DRAIN GATE READY IBP VFB VREF_SS ldo_pass
Xdiv VOUT GND TAP T0 T0B T1 T1B T2 T2B T3 T3B T4 T4B ldo_divider
Xss GND VREF VREF_SS READY READYB ldo_softstart

* trim comparator
Xcmp DVDD GND VOUT VTARGET CMP_CLK TRIM_MODE CMP_OUT ldo_comparator

* top-level routing
XCw_vout VOUT GND cparasitic c=60f $ VOUT spine across the macro
XCw_gate GATE GND cparasitic c=25f $ EA output to the pass array
XCw_vfb VFB GND cparasitic c=10f $ mux output to the EA input
XCw_ss VREF_SS GND cparasitic c=10f
XCw_trim T4 GND cparasitic c=5f
.ends ldo_open

.subckt ldo VIN VOUT GND DVDD VREF EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TRIM_MODE VTARGET CMP_CLK CMP_OUT
Xmacro VIN VOUT VOUT FB FB GND DVDD VREF EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TRIM_MODE VTARGET CMP_CLK CMP_OUT ldo_open
.ends ldo
