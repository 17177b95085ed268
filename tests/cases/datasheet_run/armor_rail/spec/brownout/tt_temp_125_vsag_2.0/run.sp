* run at tt, 3.3 V, 125 C
.param vdd=3.3
.param vsag=2.0
.param esr=10m vsag=1.0
.param vsag=2.0
