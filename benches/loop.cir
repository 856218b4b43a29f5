loop gain by Tian's method at the pass drain
.include spice/ldo.spice
.include benches/fixture.spice
.include benches/enable.spice
.param iload=1m

* enabled at DC for the operating point
Ven_dc en_dc 0 {dvdd}
Xldo vin vout drain 0 dvdd vref en_dc t4 t3 t2 t1 t0 tm vtarget ck cmp_out ldo_open
Iload vout 0 {iload}
Ren_idle en 0 1meg

* probe between the pass drain and VOUT
Vprobe drain vout dc 0 ac 1
Iinject 0 drain dc 0 ac 0

.control
op
wrdata loop_op.txt v(xldo.ready)
ac dec 20 100 1g
alter @vprobe[acmag] = 0
alter @iinject[acmag] = 1
ac dec 20 100 1g
wrdata loop_v.txt ac1.v(drain) ac1.vprobe#branch ac2.v(drain) ac2.vprobe#branch
.endc
.end
