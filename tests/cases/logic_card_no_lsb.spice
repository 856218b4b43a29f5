* test card without lsb
.model ldo_fitted ldo g16=2.0 rout=0.2
