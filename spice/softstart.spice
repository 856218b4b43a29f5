* ldo_softstart reference filter
.subckt ldo_softstart GND VREF VREF_SS READY READYB

* release switch
* L = 0.6 um because READY swings to VIN 3.6 V against a 0.6 V channel
XMin VREF READY RIN GND sg13_hv_nmos w=2u l=0.6u ng=1 $ 2 kohm on at slow_cold, 1.8 V, small beside R

* filter, tau 2.5 us
XR RIN VREF_SS GND rppd w=1u l=95u b=19 $ 500 kohm in 20 legs
XC VREF_SS GND cap_cmim w=58u l=58u $ 5 pF

* hold at ground until READY
XMclamp VREF_SS READYB GND GND sg13_hv_nmos w=2u l=0.6u ng=1 $ empties 5 pF in well under 1 us

* wire loads
XCw0 VREF GND cparasitic c=10f $ pin route
XCw1 RIN GND cparasitic c=5f
XCw2 VREF_SS GND cparasitic c=15f $ route to the error amplifier input
.ends ldo_softstart
