one rppd resistor against 4kTR
.include models.spice

* noise at the open end of the resistor under test
Vdrive drive 0 dc 0 ac 1
Xnoisy drive open 0 rppd w=0.5u l=10u

* a copy of it with 1 V across, for its resistance
Vmeter meter 0 dc 1
Xmeter meter 0 0 rppd w=0.5u l=10u

.control
foreach temperature -40 27 85
  option temp=$temperature
  op
  let resistance = 1/abs(vmeter#branch)
  echo "resistance $temperature $&resistance"
  noise v(open) vdrive dec 10 1k 1meg
  setplot noise1
  let density = mean(onoise_spectrum)
  let spread = (vecmax(onoise_spectrum) - vecmin(onoise_spectrum))/density
  echo "density $temperature $&density $&spread"
  destroy all
end
.endc
.end
