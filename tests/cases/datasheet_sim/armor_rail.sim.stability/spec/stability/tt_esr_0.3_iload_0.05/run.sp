* run at tt, 3.3 V, 27 C
.param vdd=3.3
.param esr=0.3
.param iload=0.05
.param iload=10m esr=10m
.param vdd=3.3
.param esr=0.3
.param iload=0.05
