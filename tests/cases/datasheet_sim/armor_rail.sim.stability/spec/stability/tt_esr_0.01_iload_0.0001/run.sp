* run at tt, 3.3 V, 27 C
.param vdd=3.3
.param esr=0.01
.param iload=0.0001
.param iload=10m esr=10m
.param vdd=3.3
.param esr=0.01
.param iload=0.0001
