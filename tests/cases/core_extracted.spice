* ar_core as an extraction writes it: flat, devices renumbered, inner nets with '_'
.subckt ar_core VIN GND EN VREF FBA FB PG VOUTS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
X36 xdiv_r2_17 xdiv_seg16 GND sky130_fd_pr__res_high_po w=5.73 l=5.42
X37 xdiv_seg16 TRIM4 xdiv_seg8 GND sky130_fd_pr__nfet_g5v0d10v5 w=35 l=0.5
X38 xbias_kick EN GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
.ends
