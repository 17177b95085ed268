.include ar_core.spice
.include ar_limit.spice
.include ar_pass.spice

.subckt armor_rail VIN VOUT GND VREF EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
xcore VIN GND EN VREF FB FB PG VOUT IBL TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 ar_core
xlimit VIN VIN GND EN IBL PG VOUT ISNS ar_limit
xpass VIN PG VOUT ISNS ar_pass
.ends armor_rail
