* run at ff, 3.6 V, 125 C, res low, cap low
.param vdd=3.6
.param iload=0.05
.param esr=10m iload=1m
.param iload=0.05
