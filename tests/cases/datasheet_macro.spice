.subckt armor_rail VIN VOUT GND VREF EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
.ends armor_rail
