.subckt ar_core VIN GND EN VREF FBA FB PG VOUTS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
X0 xbias_kick EN GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
.ends
