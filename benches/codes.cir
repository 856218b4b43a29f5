VOUT at every trim code
.include spice/ldo.spice
.include benches/fixture.spice
.param iload=1m

* enable, then step the code from 0 to 31 every 4 us from 20 us
Ven en_source 0 pwl(0 0 1u 0 1.005u {dvdd})
Ren en_source en 1k
Vt0 t0_source 0 pulse(0 {dvdd} 24u 5n 5n 3.995u 8u)
Vt1 t1_source 0 pulse(0 {dvdd} 28u 5n 5n 7.995u 16u)
Vt2 t2_source 0 pulse(0 {dvdd} 36u 5n 5n 15.995u 32u)
Vt3 t3_source 0 pulse(0 {dvdd} 52u 5n 5n 31.995u 64u)
Vt4 t4_source 0 pwl(0 0 84u 0 84.005u {dvdd})
Rt0 t0_source t0 1k
Rt1 t1_source t1 1k
Rt2 t2_source t2 1k
Rt3 t3_source t3 1k
Rt4 t4_source t4 1k
Rtm tm 0 1k
Rck ck 0 1k

Xldo vin vout 0 dvdd vref en t4 t3 t2 t1 t0 tm vtarget ck cmp_out ldo
Bload vout 0 I={iload}*tanh(max(v(vout), 0)/0.1)

.save v(vout)
.control
tran 2n 148u
wrdata codes.txt v(vout)
.endc
.end
