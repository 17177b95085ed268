[[state]]
en = "high"
vin = "above"
vref = "present"
reverse = "above"
pass = "case regulating"
well = "VIN"
ramp = """c