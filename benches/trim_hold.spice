* trim bench: code held on the pins, trim mode off, comparator clock idle

* code pins from the level of node code, so that a DC sweep can step the code
* The small offset keeps a swept level such as 16.999999 on its own code.
Vcode code 0 16
Bt4 t4_source 0 V={dvdd}*(floor(v(code)/16 + 1e-3) - 2*floor(v(code)/32 + 1e-3))
Bt3 t3_source 0 V={dvdd}*(floor(v(code)/8 + 1e-3) - 2*floor(v(code)/16 + 1e-3))
Bt2 t2_source 0 V={dvdd}*(floor(v(code)/4 + 1e-3) - 2*floor(v(code)/8 + 1e-3))
Bt1 t1_source 0 V={dvdd}*(floor(v(code)/2 + 1e-3) - 2*floor(v(code)/4 + 1e-3))
Bt0 t0_source 0 V={dvdd}*(floor(v(code) + 1e-3) - 2*floor(v(code)/2 + 1e-3))
Rt4 t4_source t4 1k
Rt3 t3_source t3 1k
Rt2 t2_source t2 1k
Rt1 t1_source t1 1k
Rt0 t0_source t0 1k
Rtm tm 0 1k
Rck ck 0 1k
