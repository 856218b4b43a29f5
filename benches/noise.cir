output noise
.include spice/ldo.spice
.include benches/fixture.spice
.include benches/enable.spice

Ven_dc en_dc 0 {dvdd}
Xldo vin_noise vout 0 dvdd vref en_dc t4 t3 t2 t1 t0 tm vtarget ck cmp_out ldo
Iload vout 0 1m
Ren_idle en 0 1meg

* input source for the analysis, which needs an AC value
Vnoise_in vin_noise vin dc 0 ac 1

* start the operating point near the enabled state
.include benches/enabled_guess.spice

* Sparse solver, 100 Tohm from every node to ground
* ngspice refuses .noise under KLU, which the other enabled benches use. The shunt
* took slow_cold from 82 to 57 CPU-seconds with the same figures, and its current
* noise of 13 aA/rtHz a node is far below any device's.
.option sparse rshunt=1e14

.control
* each load from its own operating point
* The second sweep covers the integration band alone, so its onoise_total is
* ngspice's own integral, which the post compares with its figure.
op
wrdata noise_op_1ma.txt v(xldo.xmacro.ready) v(vout)
noise v(vout) vnoise_in dec 20 100 10meg
setplot noise1
wrdata noise_1ma.txt onoise_spectrum
destroy all
noise v(vout) vnoise_in dec 20 10k 1meg
setplot noise2
wrdata noise_band_1ma.txt onoise_total
destroy all

alter iload dc = 10m
op
wrdata noise_op_10ma.txt v(xldo.xmacro.ready) v(vout)
noise v(vout) vnoise_in dec 20 100 10meg
setplot noise1
wrdata noise_10ma.txt onoise_spectrum
destroy all
noise v(vout) vnoise_in dec 20 10k 1meg
setplot noise2
wrdata noise_band_10ma.txt onoise_total
.endc
.end
