* run at ff, 3.6 V, 125 C, res low, cap low
.param vdd=3.6
.param vsag=1.0
.param esr=10m vsag=1.0
.param vsag=1.0
