VIN ramp with DVDD absent
.include spice/ldo.spice

* VIN from 0 to {vdd} in 10 us after 1 us, DVDD and every logic pin at 0 V
Vin vin_source 0 pwl(0 0 1u 0 11u {vdd})
Rin vin_source vin 0.1
Vdvdd dvdd_source 0 0
Rdvdd dvdd_source dvdd 1
Vref vref_source 0 0.6
Rref vref_source vref 1k
Vtarget vtarget_source 0 1.2
Rtarget vtarget_source vtarget 1k
Ren en 0 1k
Rt4 t4 0 1k
Rt3 t3 0 1k
Rt2 t2 0 1k
Rt1 t1 0 1k
Rt0 t0 0 1k
Rtm tm 0 1k
Rck ck 0 1k

* 50 pF of on-chip load
Xcl1 vout 0 cap_cmim w=57.7u l=57.7u
Xcl2 vout 0 cap_cmim w=57.7u l=57.7u
Xcl3 vout 0 cap_cmim w=57.7u l=57.7u
Xcl4 vout 0 cap_cmim w=57.7u l=57.7u
Xcl5 vout 0 cap_cmim w=57.7u l=57.7u
Xcl6 vout 0 cap_cmim w=57.7u l=57.7u
Xcl7 vout 0 cap_cmim w=57.7u l=57.7u
Xcl8 vout 0 cap_cmim w=57.7u l=57.7u
Xcl9 vout 0 cap_cmim w=57.7u l=57.7u
Xcl10 vout 0 cap_cmim w=57.7u l=57.7u

Xldo vin vout 0 dvdd vref en t4 t3 t2 t1 t0 tm vtarget ck cmp_out ldo

* the six level shifters alone on an equal ramp, for their own current
Vin_shifters shifters_source 0 pwl(0 0 1u 0 11u {vdd})
Rin_shifters shifters_source vin_shifters 0.1
Xalone1 dvdd vin_shifters 0 en alone_out1 alone_outb1 ldo_shifter
Xalone2 dvdd vin_shifters 0 t4 alone_out2 alone_outb2 ldo_shifter
Xalone3 dvdd vin_shifters 0 t3 alone_out3 alone_outb3 ldo_shifter
Xalone4 dvdd vin_shifters 0 t2 alone_out4 alone_outb4 ldo_shifter
Xalone5 dvdd vin_shifters 0 t1 alone_out5 alone_outb5 ldo_shifter
Xalone6 dvdd vin_shifters 0 t0 alone_out6 alone_outb6 ldo_shifter

.save v(vin) v(vout) v(xldo.xmacro.en_hv) v(xldo.xmacro.ready) v(xldo.xmacro.gate) i(vin) i(vin_shifters)
.save v(xldo.xmacro.t4) v(xldo.xmacro.t3) v(xldo.xmacro.t2) v(xldo.xmacro.t1) v(xldo.xmacro.t0)
.control
* ramp, then 10 us at full VIN for the resting current
tran 10n 21u
let supply_ua = -1e6*i(vin)
let shifters_ua = -1e6*i(vin_shifters)
let gate_lag = v(vin) - v(xldo.xmacro.gate)
meas tran en_hv_max_v max v(xldo.xmacro.en_hv)
meas tran ready_max_v max v(xldo.xmacro.ready)
meas tran vout_max_v max v(vout)
meas tran gate_lag_v max gate_lag
meas tran supply_peak_ua max supply_ua
meas tran shifters_peak_ua max shifters_ua
meas tran supply_rest_ua avg supply_ua from=19u to=21u
meas tran shifters_rest_ua avg shifters_ua from=19u to=21u

* highest trim line
let trim_max_v = vecmax(v(xldo.xmacro.t4))
foreach bit t3 t2 t1 t0
  let level = vecmax(v(xldo.xmacro.$bit))
  if level > trim_max_v
    let trim_max_v = level
  end
end
echo "trim_max_v = $&trim_max_v"
.endc
.end
