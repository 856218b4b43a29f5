folded-cascode branch currents and sink headroom
.include spice/ldo.spice
.include benches/fixture.spice
.param iload=0

* enabled at DC, nominal code 16
Ven en_source 0 {dvdd}
Ren en_source en 1k
Vt4 t4_source 0 {dvdd}
Rt4 t4_source t4 1k
Rt3 t3 0 1k
Rt2 t2 0 1k
Rt1 t1 0 1k
Rt0 t0 0 1k
Rtm tm 0 1k
Rck ck 0 1k

Xldo vin vout 0 dvdd vref en t4 t3 t2 t1 t0 tm vtarget ck cmp_out ldo

* start the operating point near the enabled state
* Without this guess a few slow_cold mismatch samples fail gmin and source
* stepping and fall back to a transient operating point of minutes.
.include benches/enabled_guess.spice

* KLU and a 100 Tohm shunt at every node
* Without them the slow_cold operating point at 10 mA failed every method. The shunt leaks at
* most 36 fA a node.
.option klu rshunt=1e14
Iout vout 0 {iload}

.control
op

* stop unless the bias started
let ready_share = v(xldo.xmacro.ready)/v(vin)
if ready_share < 0.5
  echo "cascode bench failed, READY is low at the operating point"
  quit 1
end

* read the EA devices by instance name
* The PSP devices sit one level inside the kit's subcircuits, as
* n.<path>.nsg13_hv_nmos, and vdss is their drain saturation voltage.
let branch_a = @n.xldo.xmacro.xcore.xea.xmca.nsg13_hv_nmos[ids]
let branch_b = @n.xldo.xmacro.xcore.xea.xmcb.nsg13_hv_nmos[ids]
let tail = abs(@n.xldo.xmacro.xcore.xea.xmt.nsg13_hv_pmos[ids])
let sink_a = @n.xldo.xmacro.xcore.xea.xmsa.nsg13_hv_nmos[vds] - @n.xldo.xmacro.xcore.xea.xmsa.nsg13_hv_nmos[vdss]
let sink_b = @n.xldo.xmacro.xcore.xea.xmsb.nsg13_hv_nmos[vds] - @n.xldo.xmacro.xcore.xea.xmsb.nsg13_hv_nmos[vdss]

* report in uA and V
let cascode_a_ua = 1e6*branch_a
let cascode_b_ua = 1e6*branch_b
let tail_ua = 1e6*tail
let cascode_margin_ua = 1e6*(min(branch_a, branch_b) - tail)
let sink_a_headroom_v = sink_a
let sink_b_headroom_v = sink_b
let sink_headroom_v = min(sink_a, sink_b)
let vout_v = v(vout)
echo "cascode_a_ua = $&cascode_a_ua"
echo "cascode_b_ua = $&cascode_b_ua"
echo "tail_ua = $&tail_ua"
echo "cascode_margin_ua = $&cascode_margin_ua"
echo "sink_a_headroom_v = $&sink_a_headroom_v"
echo "sink_b_headroom_v = $&sink_b_headroom_v"
echo "sink_headroom_v = $&sink_headroom_v"
echo "vout_v = $&vout_v"
.endc
.end
