* enable edge at 1 us and the nominal code 16

Ven en_source 0 pwl(0 0 1u 0 1.005u {dvdd})
Ren en_source en 1k
Vt4 t4_source 0 {dvdd}
Rt4 t4_source t4 1k
Rt3 t3 0 1k
Rt2 t2 0 1k
Rt1 t1 0 1k
Rt0 t0 0 1k
Rtm tm 0 1k
Rck ck 0 1k
