* operating point guess of the whole regulator, enabled and regulating at code 16
* A .nodeset only seeds the first iterations, so the converged point is unchanged. EN_HV and
* EN_HVB are guessed too, since a failed first solve left the EN shifter's latch disabled with
* EN high (the note on operating points at slow_cold).
.nodeset v(vout)=1.2 v(xldo.xmacro.ready)={vdd} v(xldo.xmacro.readyb)=0
.nodeset v(xldo.xmacro.en_hv)={vdd} v(xldo.xmacro.en_hvb)=0
.nodeset v(xldo.xmacro.vref_ss)=0.6 v(xldo.fb)=0.6
.nodeset v(xldo.xmacro.xpass.sw)={vdd} v(xldo.xmacro.xpass.ni)=0
