quiescent current with no load
.include spice/ldo.spice
.include benches/fixture.spice
.include benches/enable.spice

Xldo vin vout 0 dvdd vref en t4 t3 t2 t1 t0 tm vtarget ck cmp_out ldo

.save i(vin) i(vdvdd)
.control
* The disabled operating point comes from a power-up: ngspice ramps every source
* from zero over 10 us and runs 10 us more with EN low (see the operating point notes).
optran 0 0 0 50n 20u 10u
* settle with 4 ns steps, which pass the EN edge
tran 4n 30u
meas tran iin avg i(vin) from=26u to=30u
meas tran idvdd avg i(vdvdd) from=26u to=30u
let iq = -1e6*(iin + idvdd)
echo "iq_ua = $&iq"
.endc
.end
