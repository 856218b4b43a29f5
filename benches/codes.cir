VOUT at every trim code
.include spice/ldo.spice
.include benches/fixture.spice
.param iload=1m

* enabled, code held on the pins
Ven en_source 0 {dvdd}
Ren en_source en 1k
Vt4 t4_source 0 0
Vt3 t3_source 0 0
Vt2 t2_source 0 0
Vt1 t1_source 0 0
Vt0 t0_source 0 0
Rt4 t4_source t4 1k
Rt3 t3_source t3 1k
Rt2 t2_source t2 1k
Rt1 t1_source t1 1k
Rt0 t0_source t0 1k
Rtm tm 0 1k
Rck ck 0 1k

Xldo vin vout 0 dvdd vref en t4 t3 t2 t1 t0 tm vtarget ck cmp_out ldo

* start the operating point near the enabled state
* Without this guess a few slow_cold mismatch samples fail gmin and source
* stepping and fall back to a transient operating point of minutes.
.nodeset v(vout)=1.2 v(xldo.xmacro.ready)={vdd} v(xldo.xmacro.readyb)=0
.nodeset v(xldo.xmacro.vref_ss)=0.6 v(xldo.xmacro.vfb)=0.6
Iout vout 0 {iload}

.control
* collect one operating point per code
* The result vectors start at zero, so a code whose operating point fails
* leaves READY at 0 V and the post rejects the run.
setplot new
set results = "$curplot"
let code = vector(32)
let code_vout = 0*code
let code_ready = 0*code
let code_seen = 0*code
let code_vin = 0*code
let logic_high = @vdvdd[dc]
let index = 0
while index < 32
  * set the pins
  let bit4 = floor(index/16)
  let bit3 = floor(index/8) - 2*floor(index/16)
  let bit2 = floor(index/4) - 2*floor(index/8)
  let bit1 = floor(index/2) - 2*floor(index/4)
  let bit0 = index - 2*floor(index/2)
  alter vt4 dc = bit4*logic_high
  alter vt3 dc = bit3*logic_high
  alter vt2 dc = bit2*logic_high
  alter vt1 dc = bit1*logic_high
  alter vt0 dc = bit0*logic_high
  op

  * read VOUT, READY and the code behind the shifters
  let half = 0.5*v(vin)
  let point_vout = v(vout)
  let point_ready = v(xldo.xmacro.ready)
  let point_seen = 16*(v(xldo.xmacro.t4) gt half) + 8*(v(xldo.xmacro.t3) gt half) + 4*(v(xldo.xmacro.t2) gt half) + 2*(v(xldo.xmacro.t1) gt half) + (v(xldo.xmacro.t0) gt half)
  let point_vin = v(vin)
  set point = "$curplot"
  setplot $results
  let code_vout[index] = {$point}.point_vout
  let code_ready[index] = {$point}.point_ready
  let code_seen[index] = {$point}.point_seen
  let code_vin[index] = {$point}.point_vin
  destroy $point
  let index = index + 1
end

setplot $results
setscale code
wrdata codes.txt code_vout code_ready code_seen code_vin
.endc
.end
