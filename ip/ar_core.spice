.include ar_bias.spice
.include ar_amp.spice
.include ar_buffer.spice
.include ar_divider.spice

.subckt ar_core VIN WELL GND ENI ENB VREF FBA FB PG VOUTS IBL TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
* FB is the divider tap, FBA the amplifier input: kept apart so a bench can break the loop
xbias VIN GND ENI IBA IBB IBL ar_bias
xamp VIN WELL GND ENI ENB IBA VREF FBA EAO ar_amp
xbuf VIN WELL GND ENI ENB IBB EAO PG ar_buffer
xdiv VOUTS VOUTS FB GND TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 ar_divider

* BLEEDER
* Eight units off the sink diode hold 40 uA on VOUT while EN is high. Without it the pass, at the
* highest PG the follower reaches, carries more than the divider draws at fast and 125 C, and VOUT
* rises out of regulation with no load.
XMBL VOUTS IBB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=32 l=2 nf=8 ad=5.8 as=6.96 pd=42.9 ps=51.48
.ends ar_core
