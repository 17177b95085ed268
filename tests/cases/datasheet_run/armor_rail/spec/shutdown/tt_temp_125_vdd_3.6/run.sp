* run at tt, 3.6 V, 125 C
.param vdd=3.6
