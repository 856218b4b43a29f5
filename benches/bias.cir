bias start-up after enable
.include spice/ldo.spice
.include benches/fixture.spice
.include benches/enable.spice

Xldo vin vout 0 dvdd vref en t4 t3 t2 t1 t0 tm vtarget ck cmp_out ldo

* bias current as the drop across the beta multiplier's R1 over its typical 72.0 kohm
* The drawn core is simulated extracted, where no device keeps its schematic name for a
* current probe and the net RS of XBIAS is xbias_rs, so this deck needs the extracted core.
.save v(xldo.xmacro.ready) v(vin) v(xldo.xmacro.xcore.xbias_rs)
.control
tran 10n 12.5u
let bias_ua = 1e6*(v(vin) - v(xldo.xmacro.xcore.xbias_rs))/72.0e3
wrdata bias.txt v(xldo.xmacro.ready) bias_ua
.endc
.end
