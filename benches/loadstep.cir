load step of 0.1 to 10 mA
.include spice/ldo.spice
.include benches/fixture.spice
.include benches/enable.spice

Xldo vin vout 0 dvdd vref en t4 t3 t2 t1 t0 tm vtarget ck cmp_out ldo

* 0.1 mA, up at 30 us, down at 40 us, 100 ns edges
Vstep step 0 pwl(0 0.1m 30u 0.1m 30.1u 10m 40u 10m 40.1u 0.1m)
Rstep step 0 1
Bload vout 0 I=v(step)*tanh(max(v(vout), 0)/0.1)

.save v(vout)
.control
tran 1n 50u
wrdata loadstep.txt v(vout)
.endc
.end
