.subckt ar_divider VOUT VOUTS FB GND TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
XS4 seg16 TRIM4 seg8 GND sky130_fd_pr__nfet_g5v0d10v5 w=35 l=0.5
.ends ar_divider

.subckt ar_core VIN GND EN VREF FBA FB PG VOUTS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
xbias VIN GND EN IBA IBB ar_bias
xdiv VOUTS VOUTS FB GND TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 ar_divider
.ends ar_core
