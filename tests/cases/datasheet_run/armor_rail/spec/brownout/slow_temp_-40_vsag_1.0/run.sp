* run at ss, 2.75 V, -40 C, res high, cap high
.param vdd=2.75
.param vsag=1.0
.param esr=10m vsag=1.0
.param vsag=1.0
