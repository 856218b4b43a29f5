recovery from a high VOUT at no load
.include spice/ldo.spice
.include benches/fixture.spice
.include benches/enable.spice

* enabled at DC, nominal code 16
Ven_dc en_dc 0 {dvdd}
Xldo vin vout 0 dvdd vref en_dc t4 t3 t2 t1 t0 tm vtarget ck cmp_out ldo
Ren_idle en 0 1meg

* VOUT held at 1.5 V through a bench switch, opened at 1 us with a 10 ns edge
Vhold hold 0 1.5
Vopen open 0 pwl(0 1 1u 1 1.01u 0)
Shold hold vout open 0 bench_switch
.model bench_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12

* start the operating point near the held state
.nodeset v(vout)=1.5 v(xldo.xmacro.ready)={vdd} v(xldo.xmacro.readyb)=0
.nodeset v(xldo.xmacro.en_hv)={vdd} v(xldo.xmacro.en_hvb)=0
.nodeset v(xldo.xmacro.vref_ss)=0.6 v(xldo.fb)=0.75 v(xldo.xmacro.gate)={vdd} v(xldo.xmacro.xpass.sw)=0 v(xldo.xmacro.xpass.ni)=1.4

.save v(vout) v(open) v(xldo.xmacro.ready)
.control
op
wrdata recovery_op.txt v(xldo.xmacro.ready)

* steps follow the 50 pF discharge through the divider, about 0.4 V/us
tran 5n 9u
wrdata recovery.txt v(vout) v(open)
.endc
.end
