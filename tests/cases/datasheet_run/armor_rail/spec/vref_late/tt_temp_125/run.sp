* run at tt, 3.3 V, 125 C
.param vdd=3.3
.param esr=10m vref_final=0.8
