* test card for another model name
.model ldo_typical ldo g16=2.0 lsb=0.007 rout=0.2
