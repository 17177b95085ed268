* The cells of bench reverse_dc
* ar_guard
.subckt ar_guard VIN VOUTS GND EN VREF WELL ENI ENB SSE
.ends ar_guard
* ar_core, extracted by Magic
.subckt ar_core VIN WELL GND ENI ENB VREF FBA FB PG VOUTS IBL TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
.ends ar_core
* ar_limit, extracted by Magic
.subckt ar_limit VIN WELL GND SSE IBL PG VOUTS ISNS
.ends ar_limit
* ar_pass
.subckt ar_pass VIN WELL PG VOUT ISNS
.ends ar_pass
