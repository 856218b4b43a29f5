Load step of 0.1 to 10 mA and back
.include spice/ldo.spice
.include benches/fixture.spice
.include benches/enable.spice

* enabled at DC, so the run starts from the regulating operating point
Ven_dc en_dc 0 {dvdd}
Xldo vin vout 0 dvdd vref en_dc t4 t3 t2 t1 t0 tm vtarget ck cmp_out ldo
Ren_idle en 0 1meg

* 0.1 mA, up at 0.5 us and down at 6.5 us, 100 ns edges
* Each edge gets 6 us, one more than the settling limit, so a run that has not settled shows it.
Vstep step 0 pwl(0 0.1m 0.5u 0.1m 0.6u 10m 6.5u 10m 6.6u 0.1m)
Rstep step 0 1
Bload vout 0 I=v(step)*tanh(max(v(vout), 0)/0.1)

.save v(vout) v(step) v(xldo.xmacro.ready)
.control
* stop a runaway early, so a limit cycle does not run for minutes
stop when v(vout) > 1.6
tran 2n 12.5u
wrdata loadstep.txt v(vout) v(xldo.xmacro.ready) v(step)
.endc
.end
