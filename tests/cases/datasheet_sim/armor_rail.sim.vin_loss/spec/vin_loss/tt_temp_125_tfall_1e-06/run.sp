* run at tt, 3.3 V, 125 C
.param vdd=3.3
.param tfall=1e-06
.param esr=10m tfall=1u
.param tfall=1e-06
