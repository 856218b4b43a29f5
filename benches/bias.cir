bias start-up after enable
.include spice/ldo.spice
.include benches/fixture.spice
.include benches/enable.spice

Xldo vin vout 0 dvdd vref en t4 t3 t2 t1 t0 tm vtarget ck cmp_out ldo

* the EA's reference diode carries the bias current that the core delivers
.save v(xldo.xmacro.ready) @n.xldo.xmacro.xcore.xea.xmnd.nsg13_hv_nmos[ids]
.control
* The disabled operating point comes from a power-up: ngspice ramps every source
* from zero over 10 us and runs 10 us more with EN low, so no Newton solve starts
* from all-zero nodes (see the operating point notes).
optran 0 0 0 50n 20u 10u
tran 10n 12.5u
let bias_ua = 1e6*@n.xldo.xmacro.xcore.xea.xmnd.nsg13_hv_nmos[ids]
wrdata bias.txt v(xldo.xmacro.ready) bias_ua
.endc
.end
