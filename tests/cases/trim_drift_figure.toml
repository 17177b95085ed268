[[spec]]
name = "trim_drift"
figure = "trim.drift_code16_mv"
min = -3.1
max = 6.7
unit = "mV"
