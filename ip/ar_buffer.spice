.subckt ar_buffer VIN GND EN IBB EAO PG

* SINK MIRROR
XMBD IBB IBB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit diode, 5 uA
XMSK PG IBB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=100 l=2 nf=25 ad=14.5 as=15.08 pd=107.3 ps=111.6 ; 25 units, 125 uA

* FOLLOWER
* W/L = 300 keeps the overdrive near 0.1 V. The 12 um fingers at 5 uA each match the replica in ar_amp.
XMF VIN EAO PG GND sky130_fd_pr__nfet_05v0_nvt w=300 l=1 nf=25 ad=43.5 as=45.24 pd=321.8 ps=334.8

* EN PULL-UP
XMEN PG EN VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; holds PG at VIN with EN low

.ends ar_buffer
