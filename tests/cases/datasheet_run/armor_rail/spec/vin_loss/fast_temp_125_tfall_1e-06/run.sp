* run at ff, 3.6 V, 125 C, res low, cap low
.param vdd=3.6
.param tfall=1e-06
.param esr=10m tfall=1u
.param tfall=1e-06
