* run at ss, 3.6 V, 125 C, res high, cap high
.param vdd=3.6
