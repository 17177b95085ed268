* The cells of bench noise
* ar_core
.subckt ar_core VIN GND
.ends ar_core
* ar_limit
.subckt ar_limit VIN WELL GND EN IBL PG VOUTS ISNS
.ends ar_limit
* ar_pass
.subckt ar_pass VIN PG VOUT ISNS
.ends ar_pass
