* The cells of bench noise
* ar_core
.subckt ar_core VIN GND
.ends ar_core
* ar_pass
.subckt ar_pass VIN PG VOUT
.ends ar_pass
