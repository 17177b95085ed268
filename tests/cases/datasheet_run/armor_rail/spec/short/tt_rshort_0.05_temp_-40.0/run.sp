* run at tt, 3.3 V, -40 C
.param vdd=3.3
.param rshort=0.05
.param esr=10m rshort=50m
.param rshort=0.05
