core start-up after enable, with the pass device, divider and soft-start it drives
.include spice/shifter.spice
.include spice/ldo_core.spice
.include spice/pass.spice
.include spice/divider.spice
.include spice/softstart.spice
.include benches/fixture.spice
.include benches/enable.spice

* enable and code 16 through the level shifters
Xsh_en dvdd vin 0 en en_hv en_hvb ldo_shifter
Xsh_t4 dvdd vin 0 t4 t4_hv t4b_hv ldo_shifter
Xsh_t3 dvdd vin 0 t3 t3_hv t3b_hv ldo_shifter
Xsh_t2 dvdd vin 0 t2 t2_hv t2b_hv ldo_shifter
Xsh_t1 dvdd vin 0 t1 t1_hv t1b_hv ldo_shifter
Xsh_t0 dvdd vin 0 t0 t0_hv t0b_hv ldo_shifter

* core and the blocks around it, pass drain on VOUT
Xcore vin 0 en_hv en_hvb vref_ss vfb gate vout ready readyb ibp ldo_core
Xpass vin 0 vout vout gate ready ibp vfb vref_ss ldo_pass
Xdiv vout 0 vfb t0_hv t0b_hv t1_hv t1b_hv t2_hv t2b_hv t3_hv t3b_hv t4_hv t4b_hv ldo_divider
Xss 0 vref vref_ss ready readyb ldo_softstart

.save v(vin) v(ready) v(gate) v(xcore.xbias.rs)
.control
* EN rises at 1 us, VOUT is up by about 15 us
tran 10n 22u

* bias current as the drop across the beta multiplier's resistor
let drop = v(vin) - v(xcore.xbias.rs)
let ready_share = v(ready)/v(vin)
meas tran drop_end find drop at=21.9u
meas tran drop_late find drop at=20.9u
meas tran t_ready when ready_share=0.5 rise=1
meas tran drop_at_ready find drop when ready_share=0.5 rise=1
meas tran gate_end find v(gate) at=21.9u
meas tran gate_late find v(gate) at=19.9u

* count READY's rising edges
let edges = 0
let k = 1
let high_before = ready_share[0] gt 0.5
while k lt length(ready_share)
  let high_now = ready_share[k] gt 0.5
  if high_now and not high_before
    let edges = edges + 1
  end
  let high_before = high_now
  let k = k + 1
end

* started: the resistor carries at least 0.4 uA (30 mV) and is settled, READY rose once
* with the bias at half its settled current or more, and GATE moved under 10 mV in 2 us
let bias_on = (drop_end gt 0.03) * (abs(drop_end - drop_late) lt 0.01*drop_end)
let ready_once = (edges eq 1) * (drop_at_ready ge 0.5*drop_end)
let gate_settled = abs(gate_end - gate_late) lt 0.01
let started = bias_on * ready_once * gate_settled
let ready_delay = (t_ready - 1e-6)*1e6
let share = drop_at_ready/drop_end
echo "ready_edges = $&edges"
echo "ready_delay_us = $&ready_delay"
echo "bias_share_at_ready = $&share"
echo "bias_drop_v = $&drop_end"
echo "gate_v = $&gate_end"
echo "started = $&started"
.endc
.end
