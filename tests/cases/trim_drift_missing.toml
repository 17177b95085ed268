[[spec]]
name = "trim_drift_old"
figure = "trim.drift_mv"
min = -3.1
max = 6.7
unit = "mV"
