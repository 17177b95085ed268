.include ar_guard.spice
.include ar_core.spice
.include ar_limit.spice
.include ar_pass.spice

.subckt armor_rail VIN VOUT GND VREF EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
xguard VIN VOUT GND EN VREF WELL ENI ENB SSE ar_guard
xcore VIN WELL GND ENI ENB VREF FB FB PG VOUT IBL TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 ar_core
xlimit VIN WELL GND SSE IBL PG VOUT ISNS ar_limit
xpass VIN WELL PG VOUT ISNS ar_pass
.ends armor_rail
