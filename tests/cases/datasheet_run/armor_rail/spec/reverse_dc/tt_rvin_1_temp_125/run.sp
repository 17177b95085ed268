* run at tt, 3.3 V, 125 C
.param vdd=3.3
.param rvin=1
.param rvin=1
.param rvin=1
