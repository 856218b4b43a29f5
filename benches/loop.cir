Loop gain by Tian's method at the feedback input and at the pass drain
.include spice/ldo.spice
.include benches/fixture.spice
.include benches/enable.spice
.param iload=1m

* enabled at DC for the operating point
Ven_dc en_dc 0 {dvdd}
Xldo vin vout drain tap vfb 0 dvdd vref en_dc t4 t3 t2 t1 t0 tm vtarget ck cmp_out ldo_open
Iload vout 0 dc {iload} ac 0
Ren_idle en 0 1meg

* start the operating point near the enabled state
.nodeset v(vout)=1.2 v(xldo.ready)={vdd} v(xldo.readyb)=0
.nodeset v(xldo.en_hv)={vdd} v(xldo.en_hvb)=0
.nodeset v(xldo.vref_ss)=0.6 v(vfb)=0.6
.nodeset v(xldo.xpass.sw)={vdd} v(xldo.xpass.ni)=0

* KLU and a 100 Tohm shunt at every node
* Without them the slow_cold operating points at 0.1 and 1 mA failed every method, as the
* offset and supply rejection benches did. The shunt leaks at most 36 fA a node.
.option klu rshunt=1e14

* probe between the divider tap and the error amplifier's input
Vprobe_fb tap vfb dc 0 ac 0
Iinject_fb 0 tap dc 0 ac 0

* probe between the pass drain and VOUT
Vprobe_drain drain vout dc 0 ac 0
Iinject_drain 0 drain dc 0 ac 0

.control
op
wrdata loop_op.txt v(xldo.ready)

* break at the feedback input, voltage then current
alter @vprobe_fb[acmag] = 1
ac dec 20 0.1 1g
alter @vprobe_fb[acmag] = 0
alter @iinject_fb[acmag] = 1
ac dec 20 0.1 1g
alter @iinject_fb[acmag] = 0

* break at the pass drain, voltage then current
alter @vprobe_drain[acmag] = 1
ac dec 20 0.1 1g
alter @vprobe_drain[acmag] = 0
alter @iinject_drain[acmag] = 1
ac dec 20 0.1 1g
alter @iinject_drain[acmag] = 0

* closed-loop output impedance
alter @iload[acmag] = 1
ac dec 20 0.1 1g

wrdata loop_fb.txt ac1.v(tap) ac1.vprobe_fb#branch ac2.v(tap) ac2.vprobe_fb#branch
wrdata loop_drain.txt ac3.v(drain) ac3.vprobe_drain#branch ac4.v(drain) ac4.vprobe_drain#branch
wrdata loop_zout.txt ac5.v(vout)
.endc
.end
