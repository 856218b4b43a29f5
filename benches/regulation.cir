regulation at the nominal code
.include spice/ldo.spice
.include benches/fixture.spice
.include benches/enable.spice
.param iload=1m

Xldo vin vout 0 dvdd vref en t4 t3 t2 t1 t0 tm vtarget ck cmp_out ldo

* start the operating point in the disabled state
* At slow_cold the operating point fails gmin and source stepping, and the
* transient fallback only converges from this guess.
.nodeset v(vout)=0 v(xldo.xmacro.ready)=0 v(xldo.xmacro.readyb)={vdd} v(xldo.xmacro.vref_ss)=0
Bload vout 0 I={iload}*tanh(max(v(vout), 0)/0.1)

.save v(vout)
.control
* The disabled operating point comes from a power-up: ngspice ramps every source
* from zero over 10 us and runs 10 us more with EN low (see the operating point notes).
optran 0 0 0 50n 20u 10u
* settle with 4 ns steps
* A larger cap on the internal step stops at the EN edge with "timestep too
* small" at tt, so the step stays at 4 ns.
tran 4n 30u
meas tran vout_v avg v(vout) from=28u to=30u
.endc
.end
