* run at ss, 2.75 V, -40 C, res high, cap high
.param vdd=2.75
.param rshort=0.05
.param esr=10m rshort=50m
.param rshort=0.05
