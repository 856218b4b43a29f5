Rising load edge of 0.1 to 10 mA in fine steps
.include spice/ldo.spice
.include benches/enable.spice

* supplies and reference through their source impedances, as in the fixture
Vin vin_source 0 {vdd}
Rin vin_source vin 0.1
Vdvdd dvdd_source 0 {dvdd}
Rdvdd dvdd_source dvdd 1
Vref vref_source 0 0.6
Rref vref_source vref 1k
Vtarget vtarget_source 0 1.2
Rtarget vtarget_source vtarget 1k

* 50 pF of load, ideal
* The fixture's cap_cmim bank follows the passives corner (55 pF at wcs), which hides part of the dip.
Cload vout 0 50p

* enabled at DC, so the run starts from the regulating operating point
Ven_dc en_dc 0 {dvdd}
Xldo vin vout 0 dvdd vref en_dc t4 t3 t2 t1 t0 tm vtarget ck cmp_out ldo
Ren_idle en 0 1meg

* 0.1 mA, up at 0.2 us with a 100 ns edge, then held
Vstep step 0 pwl(0 0.1m 0.2u 0.1m 0.3u 10m)
Rstep step 0 1
Bload vout 0 I=v(step)*tanh(max(v(vout), 0)/0.1)

.save v(vout) v(step) v(xldo.xmacro.ready)
.control
* cap the step at 0.25 ns, because the dip comes about 14 ns into the edge and grows as the step shrinks
tran 0.25n 1.2u
wrdata loadstep_fine.txt v(vout) v(xldo.xmacro.ready) v(step)
.endc
.end
