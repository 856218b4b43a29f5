bias start-up after enable
.include spice/ldo.spice
.include benches/fixture.spice
.include benches/enable.spice

Xldo vin vout 0 dvdd vref en t4 t3 t2 t1 t0 tm vtarget ck cmp_out ldo

.save v(vin) v(xldo.xmacro.ready) v(xldo.xmacro.xcore.xbias.pb) v(xldo.xmacro.xcore.xbias.nb)
.control
tran 10n 12.5u
let ready_share = v(xldo.xmacro.ready)/v(vin)
meas tran ready_us when ready_share=0.5 rise=1
meas tran vgs_n find v(xldo.xmacro.xcore.xbias.nb) at=11u
meas tran vgs_n_late find v(xldo.xmacro.xcore.xbias.nb) at=12u
meas tran ready_end find v(xldo.xmacro.ready) at=12u
meas tran vin_end find v(vin) at=12u
* started: READY high within 5 us of EN, the bias mirror on and settled
let delay = (ready_us - 1e-6)*1e6
let started = (delay lt 5) * (ready_end gt 0.5*vin_end) * (vgs_n gt 0.3) * (abs(vgs_n_late - vgs_n) lt 1e-3)
echo "ready_delay_us = $&delay"
echo "started = $&started"
.endc
.end
