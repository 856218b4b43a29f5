* trim bench: regulator, load and enable

.include fixture.spice

* enabled from the operating point
Ven en_source 0 {dvdd}
Ren en_source en 1k

Xldo vin vout 0 dvdd vref en t4 t3 t2 t1 t0 tm vtarget ck cmp_out ldo

* load of 0, 1 or 10 mA picked by the level of load_step (0, 1 or 2)
* A DC sweep of Vstep then visits exactly those three loads. The tanh keeps the sink
* from pulling VOUT below ground while the operating point is found.
Vstep load_step 0 1
Vload_meter vout load 0
Bload load 0 I=pwl(v(load_step), 0,0, 1,1m, 2,10m)*tanh(max(v(load), 0)/0.1)
