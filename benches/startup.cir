start-up from enable
.include spice/ldo.spice
.include benches/fixture.spice
.include benches/enable.spice
.param iload=0

Xldo vin vout 0 dvdd vref en t4 t3 t2 t1 t0 tm vtarget ck cmp_out ldo
Bload vout 0 I={iload}*tanh(max(v(vout), 0)/0.1)

.save v(vout) v(vin) v(xldo.xmacro.ready) v(xldo.xmacro.vref_ss) v(xldo.xmacro.xpass.deto) v(xldo.xmacro.xpass.pullu)
.control
* The disabled operating point comes from a power-up: ngspice ramps every source
* from zero over 10 us and runs 10 us more with EN low, so no Newton solve starts
* from all-zero nodes (see the operating point notes).
optran 0 0 0 50n 20u 10u
* run 24 us from EN
* The post settles VOUT on the last 2 us, so the window holds the 20 us limit
* with 4 us to spare.
tran 10n 25u
meas tran peak_v max v(vout)
let ready_share = v(xldo.xmacro.ready)/v(vin)
meas tran t_release when ready_share=0.5 rise=1
meas tran vref_ss_at_release_v find v(xldo.xmacro.vref_ss) when ready_share=0.5 rise=1
wrdata startup.txt v(vout) v(xldo.xmacro.ready) v(xldo.xmacro.xpass.deto) v(xldo.xmacro.xpass.pullu)
.endc
.end
