* run at tt, 3.3 V, 27 C
.param esr=0.01
.param esr=10m
Iload vout 0 pwl(0 1m 20u 1m 21u 50m 120u 50m 121u 1m 300u 1m)
.param esr=0.01
