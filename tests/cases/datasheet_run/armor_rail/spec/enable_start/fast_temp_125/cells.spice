* The cells of bench enable_start
* ar_core, extracted by Magic
.subckt ar_core VIN GND
.ends ar_core
* ar_pass
.subckt ar_pass VIN PG VOUT
.ends ar_pass
