VOUT at every trim code
.include spice/ldo.spice
.include benches/fixture.spice
.param iload=1m

* enabled, nominal code at the operating point
* Then code 0 is held from 1 us to 5 us and every code from 1 to 31 for 2 us
* after it. Code 0 comes 16 codes below the start, a 10 % step that the
* amplifier slews through Cc for 2 us at slow_cold, so it gets 4 us; every
* later step is one code. One transient walks the codes, because separate
* operating points let ngspice's transient fallback land at slow_cold in a
* second state with VOUT near VIN.
Ven en_source 0 {dvdd}
Ren en_source en 1k
Vt4 t4_source 0 pwl(0 {dvdd} 1u {dvdd} 1.005u 0 35u 0 35.005u {dvdd})
Vt3 t3_source 0 pulse(0 {dvdd} 19u 5n 5n 15.995u 32u)
Vt2 t2_source 0 pulse(0 {dvdd} 11u 5n 5n 7.995u 16u)
Vt1 t1_source 0 pulse(0 {dvdd} 7u 5n 5n 3.995u 8u)
Vt0 t0_source 0 pulse(0 {dvdd} 5u 5n 5n 1.995u 4u)
Rt4 t4_source t4 1k
Rt3 t3_source t3 1k
Rt2 t2_source t2 1k
Rt1 t1_source t1 1k
Rt0 t0_source t0 1k
Rtm tm 0 1k
Rck ck 0 1k

Xldo vin vout 0 dvdd vref en t4 t3 t2 t1 t0 tm vtarget ck cmp_out ldo

* start the operating point near the enabled state
.include benches/enabled_guess.spice
Iout vout 0 {iload}

* KLU and 100 Tohm from every node to ground
* At slow_cold the operating point met a singular matrix in the divider's rppd string, and
* with the pull-down inhibit it failed every method without KLU. The shunt leaks 36 fA at
* 3.6 V and leaves VOUT at code 16 as the walk later finds it.
.option klu rshunt=1e14

.save v(vout) v(vin) v(xldo.xmacro.ready) v(xldo.xmacro.t4) v(xldo.xmacro.t3) v(xldo.xmacro.t2) v(xldo.xmacro.t1) v(xldo.xmacro.t0)
.control
* walk the codes with steps that follow the 1 us code settling
tran 10n 67u 0 20n
wrdata codes.txt v(vout) v(xldo.xmacro.ready) v(vin) v(xldo.xmacro.t4) v(xldo.xmacro.t3) v(xldo.xmacro.t2) v(xldo.xmacro.t1) v(xldo.xmacro.t0)
.endc
.end
