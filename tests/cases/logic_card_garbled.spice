* test card with a value that is not a number
.model ldo_fitted ldo g16=2.0 lsb=seven rout=0.2
