.include ar_bias.spice
.include ar_amp.spice
.include ar_buffer.spice
.include ar_divider.spice

.subckt ar_core VIN GND EN VREF FBA FB PG VOUTS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
* FB is the divider tap, FBA the amplifier input: kept apart so a bench can break the loop
xbias VIN GND EN IBA IBB ar_bias
xamp VIN GND EN IBA VREF FBA EAO ar_amp
xbuf VIN GND EN IBB EAO PG ar_buffer
xdiv VOUTS VOUTS FB GND TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 ar_divider
.ends ar_core
