* run at tt, 3.3 V, 27 C
.param iload=10m esr=10m
