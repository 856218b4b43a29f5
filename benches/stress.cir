Device stress through the disabled state, start-up and the load step
.include spice/ldo.spice
.include benches/fixture.spice

* stage 0 starts disabled and enables at 1 us, stage 1 starts enabled for the load step
.param stage=0

* enable, nominal code 16, comparator idle
Ven en_source 0 pwl(0 {stage*dvdd} 1u {stage*dvdd} 1.005u {dvdd})
Ren en_source en 1k
Vt4 t4_source 0 {dvdd}
Rt4 t4_source t4 1k
Rt3 t3 0 1k
Rt2 t2 0 1k
Rt1 t1 0 1k
Rt0 t0 0 1k
Rtm tm 0 1k
Rck ck 0 1k

Xldo vin vout 0 dvdd vref en t4 t3 t2 t1 t0 tm vtarget ck cmp_out ldo

* 0.1 mA through start-up, then 0.1 to 10 mA at 0.5 us and back at 4.5 us, 100 ns edges
Vstep step 0 pwl(0 0.1m 0.5u 0.1m 0.6u {0.1m + stage*9.9m} 4.5u {0.1m + stage*9.9m} 4.6u 0.1m)
Rstep step 0 1
Bload vout 0 I=v(step)*tanh(max(v(vout), 0)/0.1)

* Keep every net voltage and leave out the models' internal nodes, which hold five times as many
* vectors. The post finds the devices in the expanded listing and needs each of their nets.
.save nointernals

.control
* The disabled operating point comes from a power-up: ngspice ramps every source
* from zero over 10 us and runs 10 us more with EN low, so no Newton solve starts
* from all-zero nodes (see the operating point notes).
optran 0 0 0 50n 20u 10u
set filetype=binary

* write the flat netlist for the device list
* listing cuts the kit's long .model lines, with a warning for each. The device lines are short and stay whole.
listing expand > stress_listing.txt

* disabled for 1 us, then 25 us of start-up at the steps of the start-up bench
tran 10n 26u
write stress_startup.raw

* both load edges from the enabled operating point, 4 us each, at the load step bench's steps
* the enabled operating point by ngspice's usual order of methods
optran 1 1 1 100n 10u 0
alterparam stage=1
reset
tran 2n 8.5u
write stress_step.raw
.endc
.end
