* run at ss, 2.75 V, -40 C, res high, cap high
.param vdd=2.75
.param rvin=1000000.0
.param rvin=1
.param rvin=1000000.0
