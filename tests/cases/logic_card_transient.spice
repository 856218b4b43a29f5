* test card that carries fitted transient parameters besides the DC law, on two lines
.model ldo_fitted ldo g16=2.0 lsb=0.007 cgate=3.4e-12
+ gm_ea=5.3e-05 ccc=4.3e-12
