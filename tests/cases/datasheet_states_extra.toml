description = "case"

[[state]]
en = "high"
vin = "above"
vref = "present"
reverse = "above"
pass = "case regulating"
well = "VIN"
ramp = """case runs,
  then full"""

[[state]]
en = "low"
vin = "any"
vref = "any"
reverse = "above"
pass = "case off"
well = "VIN"
ramp = "case empty"
