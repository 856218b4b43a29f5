untrimmed VOUT error and its change with load
.include spice/ldo.spice
.include benches/fixture.spice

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

* solve with KLU and 1e14 ohm from every node to ground
* The guess alone left 18 of 30 slow_cold samples without an operating point,
* and these options leave 9. The shunt leaks at most 3.6 pA a node.
.option klu rshunt=1e14

Iout vout 0 1m

.control
* one operating point at each load, same mismatch sample
* The result vectors start at zero, so a failed operating point leaves
* READY at 0 V and the post rejects the run.
setplot new
set results = "$curplot"
let load = vector(2)
let load[0] = 1m
let load[1] = 10m
let load_vout = 0*load
let load_ready = 0*load
let load_vin = 0*load
let index = 0
while index < 2
  alter iout dc = load[index]
  op

  let point_vout = v(vout)
  let point_ready = v(xldo.xmacro.ready)
  let point_vin = v(vin)
  set point = "$curplot"
  setplot $results
  let load_vout[index] = {$point}.point_vout
  let load_ready[index] = {$point}.point_ready
  let load_vin[index] = {$point}.point_vin
  destroy $point
  let index = index + 1
end

setplot $results
setscale load
wrdata offset.txt load_vout load_ready load_vin
.endc
.end
