.include ar_core.spice
.include ar_pass.spice

.subckt armor_rail VIN VOUT GND VREF EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
xcore VIN GND EN VREF FB FB PG VOUT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 ar_core
xpass VIN PG VOUT ar_pass
.ends armor_rail
