comparator offset
.include spice/ldo.spice

* supplies
Vvin vin 0 {vdd}
Rvin vin 0 1Meg $ the comparator has no VIN pin
Vdvdd DVDD 0 {dvdd}

* inputs through source impedance
Vvout vout_source 0 1.2
Rvout vout_source VOUT 1k

* 50 pF of on-chip load on VOUT
* Without it a decision near the threshold can stop the transient with
* "timestep too small" at VOUT (slow_cold, mismatch sample 1).
Xcl1 VOUT 0 cap_cmim w=57.7u l=57.7u
Xcl2 VOUT 0 cap_cmim w=57.7u l=57.7u
Xcl3 VOUT 0 cap_cmim w=57.7u l=57.7u
Xcl4 VOUT 0 cap_cmim w=57.7u l=57.7u
Xcl5 VOUT 0 cap_cmim w=57.7u l=57.7u
Xcl6 VOUT 0 cap_cmim w=57.7u l=57.7u
Xcl7 VOUT 0 cap_cmim w=57.7u l=57.7u
Xcl8 VOUT 0 cap_cmim w=57.7u l=57.7u
Xcl9 VOUT 0 cap_cmim w=57.7u l=57.7u
Xcl10 VOUT 0 cap_cmim w=57.7u l=57.7u
Vmode mode_source 0 {dvdd}
Rmode mode_source TRIM_MODE 1k
Vclk clk_source 0 pulse(0 {dvdd} 0.2u 3n 3n 0.4u 1u)
Rclk clk_source CMP_CLK 1k

* target as base, search offset and a preset step
* The first decision, 60 mV below the search value, leaves CMP_OUT low,
* so the second decision is the first that may set it.
Vstep target_step 0 pwl(0 -60m 0.8u -60m 0.81u 0)
Vdelta target_delta target_step 0
Vbase target_source target_delta {1.2*0.9965}
Rtarget target_source VTARGET 1k

Xcmp DVDD 0 VOUT VTARGET CMP_CLK TRIM_MODE CMP_OUT ldo_comparator
.save v(DVDD) v(VOUT) v(VTARGET) v(CMP_OUT) v(CMP_CLK)

.control
* search centre, the attenuated VOUT at the pin
op
let vout_pin = v(VOUT)
let dvdd_pin = v(DVDD)
setplot const
let center = 0.9965*op1.vout_pin - 1.2*0.9965
let threshold = 0.5*op1.dvdd_pin
destroy op1
let lo = center - 20m
let hi = center + 20m
let mid = lo
let passes = 0

* bracket, then bisect down to 0.04 mV
* Every check must pass in every run: a vector that a failed run leaves
* undefined makes its test false, and the pass is not counted.
let step = 0
while step < 12
  if step = 1
    let mid = hi
  end
  if step > 1
    let mid = 0.5*(lo + hi)
  end
  alter vdelta dc = mid
  tran 1n 1.8u 0 10n

  * CMP_OUT low after the preset decision, then read with the clock low
  let full = vecmax(time) gt 1.79u
  let preset_low = vecmax(v(CMP_OUT)*(time ge 1.0u)*(time le 1.15u)) lt threshold
  let held_high = vecmin(v(CMP_OUT) + 10*(time lt 1.7u)) gt threshold
  let held_low = vecmax(v(CMP_OUT)*(time ge 1.7u)) lt threshold
  let expected = 1
  if step = 0
    let expected = held_low
  end
  if step = 1
    let expected = held_high
  end
  if full*preset_low*(held_high + held_low)*expected = 1
    let passes = passes + 1
  end

  if step > 1
    if held_high = 1
      let hi = mid
    else
      let lo = mid
    end
  end
  destroy $curplot
  let step = step + 1
end

if passes = 12
  let offset_mv = 1000*(0.5*(lo + hi) - center)
  echo "offset_mv = $&offset_mv"
else
  echo "comparator bench failed, $&passes of 12 runs passed their checks"
  quit 1
end
.endc
.end
