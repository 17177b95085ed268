* run at ff, 3.6 V, -40 C, res low, cap low
.param vdd=3.6
.param rshort=0.05
.param esr=10m rshort=50m
.param rshort=0.05
