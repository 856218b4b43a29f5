Re-enable after a short disable
.include spice/ldo.spice
.include benches/fixture.spice
.include benches/enable.spice
.param iload=0 off_us=0.5

* enabled at 1 us and settled by 22 us, when EN falls for off_us and rises again
Ven_re en_re_source 0 pwl(0 0 1u 0 1.005u {dvdd} 22u {dvdd} 22.005u 0 {22.005u + off_us*1u} 0
+ {22.01u + off_us*1u} {dvdd})
Ren_re en_re_source en_re 1k
Xldo vin vout 0 dvdd vref en_re t4 t3 t2 t1 t0 tm vtarget ck cmp_out ldo
Ren_idle en 0 1meg
Bload vout 0 I={iload}*tanh(max(v(vout), 0)/0.1)

.save v(vout) v(xldo.xmacro.ready) v(en_re)
.control
* The disabled operating point comes from a power-up: ngspice ramps every source
* from zero over 10 us and runs 10 us more with EN low, so no Newton solve starts
* from all-zero nodes (see the operating point notes).
optran 0 0 0 50n 20u 10u
* run at least 21 us from EN's return, the start-up bench's window
tran 10n 46u
wrdata reenable.txt v(vout) v(xldo.xmacro.ready) v(en_re)
.endc
.end
