* test card that carries a transient parameter besides the DC law
.model ldo_fitted ldo g16=2.0 lsb=0.007 rout=0.2 fu=1e6
