supply rejection
.include spice/ldo.spice
.include benches/fixture.spice
.include benches/enable.spice
.param iload=10m

Ven_dc en_dc 0 {dvdd}
Xldo vin_ripple vout 0 dvdd vref en_dc t4 t3 t2 t1 t0 tm vtarget ck cmp_out ldo
Iload vout 0 {iload}
Ren_idle en 0 1meg

* start the operating point near the enabled state
* With the guess alone the slow_cold point at 10 mA failed every method, and KLU
* alone failed at 1 mA. KLU with 1e14 ohm from every node to ground solves all
* nine points directly, and the post rejects a transient fallback.
.option klu rshunt=1e14
.include benches/enabled_guess.spice

* ripple on VIN
Vripple vin_ripple vin dc 0 ac 1

.control
op
wrdata psrr_op.txt v(xldo.xmacro.ready)
ac dec 20 100 100meg
wrdata psrr_ac.txt v(vout)
.endc
.end
