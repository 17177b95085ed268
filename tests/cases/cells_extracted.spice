* The cells of bench trim
.include "core_extracted.spice"
.subckt ar_pass VIN PG VOUT
.ends ar_pass
