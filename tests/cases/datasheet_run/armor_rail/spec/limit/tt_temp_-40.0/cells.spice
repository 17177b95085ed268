* The cells of bench limit
* ar_core, extracted by Magic
.subckt ar_core VIN GND
.ends ar_core
* ar_limit, extracted by Magic
.subckt ar_limit VIN WELL GND EN IBL PG VOUTS ISNS
.ends ar_limit
* ar_pass
.subckt ar_pass VIN PG VOUT ISNS
.ends ar_pass
