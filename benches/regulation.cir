regulation at the nominal code
.include spice/ldo.spice
.include benches/fixture.spice
.include benches/enable.spice
.param iload=1m

Xldo vin vout 0 dvdd vref en t4 t3 t2 t1 t0 tm vtarget ck cmp_out ldo
Bload vout 0 I={iload}*tanh(max(v(vout), 0)/0.1)

.save v(vout)
.control
tran 2n 30u
meas tran vout_v avg v(vout) from=28u to=30u
.endc
.end
