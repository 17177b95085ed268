.subckt ar_buffer VIN WELL GND ENI ENB IBB EAO PG

* SINK MIRROR
XMBD IBB IBB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit diode, 5 uA
XMSK PG IBB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48 $ 10 units, 50 uA

* FOLLOWER
* W/L = 600 at 50 uA holds the follower in weak inversion, so PG climbs high enough to turn the
* pass down to 0.1 mA at ff, 125 C. The 12 um fingers at 1 uA each match the replica in ar_amp.
XMF fdrain EAO PG GND sky130_fd_pr__nfet_05v0_nvt w=600 l=1 nf=50 ad=87 as=90.48 pd=614.5 ps=639.08

* FOLLOWER DRAIN
* Off while ENB is high, so that with VIN below PG the follower cannot pull the pass gate down to VIN
XMSR fdrain ENB VIN WELL sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ under 10 mV at the follower's current

* PULL-UP
* From WELL, so that the pass stays off with VIN below VOUT. Sized to charge the pass gate within
* tens of ns when a reverse event opens it.
XMEN PG ENI WELL WELL sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

.ends ar_buffer
