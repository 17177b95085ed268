* run at tt, 3.3 V, 125 C
.param vdd=3.3
.param iload=0.05
.param esr=10m iload=1m
.param iload=0.05
