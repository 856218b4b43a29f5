* test card with two model lines
.model ldo_fitted ldo g16=2.0 lsb=0.007 rout=0.2
.model ldo_fitted ldo g16=2.1 lsb=0.007 rout=0.2
