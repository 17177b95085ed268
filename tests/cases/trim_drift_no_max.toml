[[spec]]
name = "trim_drift"
figure = "trim.drift_mv"
min = -3.1
unit = "mV"
