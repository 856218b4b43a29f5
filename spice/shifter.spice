* ldo_shifter DVDD to VIN level shifter
.subckt ldo_shifter DVDD VIN GND IN OUT OUTB

* input inverter on DVDD
XMip INB IN DVDD DVDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMin INB IN GND GND sg13_lv_nmos w=0.3u l=0.13u ng=1

* pull-downs driven from DVDD logic
* 4 um against the 1.08 V gate drive flips the latch at ss, -40 C, VIN 3.6 V
XMdt OUTB IN GND GND sg13_hv_nmos w=4u l=0.45u ng=2
XMdc OUT INB GND GND sg13_hv_nmos w=4u l=0.45u ng=2

* cross-coupled loads
* long and narrow, so the pull-downs win the fight with Vsg at full VIN
XMpt OUT OUTB VIN VIN sg13_hv_pmos w=0.5u l=1u ng=1
XMpc OUTB OUT VIN VIN sg13_hv_pmos w=0.5u l=1u ng=1

* power-up default
* With DVDD absent both pull-downs are off and the PMOS pair alone would settle at random.
* Skewed NMOS keepers make the pair a latch that wakes with OUT low, and draw nothing at rest.
XMkt OUT OUTB GND GND sg13_hv_nmos w=1u l=0.6u ng=1 $ strong keeper holds OUT low
XMkc OUTB OUT GND GND sg13_hv_nmos w=0.3u l=2u ng=1 $ weak keeper, about 1/20 of the other

* output hold
* Inside ldo_core the EN_HV wire runs beside READY, SRB and PB, about 50 fF in all, which
* swing by VIN as the bias starts; against the weak pull-up alone they lifted EN_HV 0.43 V
* above VIN, and 0.45 pF of gate still left 0.15 V on the extracted core. About 0.9 pF of gate
* to ground, inverted while OUT is high, brings that to 0.09 V. It also leans OUT low at
* power-up, the default it needs.
XMhold GND OUT GND GND sg13_hv_nmos w=20u l=10u ng=2 $ about 0.9 pF of thick-oxide gate

* wire loads
XCwo OUT GND cparasitic c=5f $ latch to output pin
XCwob OUTB GND cparasitic c=5f
XCwi INB GND cparasitic c=2f
.ends ldo_shifter
