.subckt ar_amp VIN WELL GND ENI ENB IBA REF FB EAO

* BIAS MIRROR
XMBD IBA IBA GND GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit diode, 5 uA
XMTL TAIL IBA GND GND sky130_fd_pr__nfet_g5v0d10v5 w=36 l=2 nf=9 ad=6.96 as=6.96 pd=51.5 ps=51.5 $ nine units, 45 uA tail
XMRS GATE IBA GND GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit, replica sink

* INPUT PAIR
* FB sits on the diode side so that EAO rises with FB. Four units a side for a common-centroid
* layout, 200 um2 a side for flicker, in weak inversion for gm.
XM1A X FB TAIL GND sky130_fd_pr__nfet_05v0_nvt w=25 l=2 nf=2 ad=3.63 as=7.25 pd=25.58 ps=51.16
XM1B X FB TAIL GND sky130_fd_pr__nfet_05v0_nvt w=25 l=2 nf=2 ad=3.63 as=7.25 pd=25.58 ps=51.16
XM1C X FB TAIL GND sky130_fd_pr__nfet_05v0_nvt w=25 l=2 nf=2 ad=3.63 as=7.25 pd=25.58 ps=51.16
XM1D X FB TAIL GND sky130_fd_pr__nfet_05v0_nvt w=25 l=2 nf=2 ad=3.63 as=7.25 pd=25.58 ps=51.16
XM2A EAO REF TAIL GND sky130_fd_pr__nfet_05v0_nvt w=25 l=2 nf=2 ad=3.63 as=7.25 pd=25.58 ps=51.16
XM2B EAO REF TAIL GND sky130_fd_pr__nfet_05v0_nvt w=25 l=2 nf=2 ad=3.63 as=7.25 pd=25.58 ps=51.16
XM2C EAO REF TAIL GND sky130_fd_pr__nfet_05v0_nvt w=25 l=2 nf=2 ad=3.63 as=7.25 pd=25.58 ps=51.16
XM2D EAO REF TAIL GND sky130_fd_pr__nfet_05v0_nvt w=25 l=2 nf=2 ad=3.63 as=7.25 pd=25.58 ps=51.16

* MIRROR LOAD
* L = 1 um for flicker area. W is set so that the VSG at 22 uA matches the pass's at 10 mA,
* which centres the balance at 10 mA. The well is WELL, because M4's drain junction is on EAO.
XM3 X GATE VIN WELL sky130_fd_pr__pfet_g5v0d10v5 w=60 l=1 nf=2 ad=8.7 as=17.4 pd=61.16 ps=122.3
XM4 EAO GATE VIN WELL sky130_fd_pr__pfet_g5v0d10v5 w=60 l=1 nf=2 ad=8.7 as=17.4 pd=61.16 ps=122.3

* FOLLOWER REPLICA
XMRF VIN X GATE GND sky130_fd_pr__nfet_05v0_nvt w=60 l=1 nf=5 ad=10.44 as=10.44 pd=73.74 ps=73.74 $ five follower fingers at 5 uA

* GAIN SETTING
* About 175 kohm between the mirror drains fixes the gain and the output pole above about
* 100 kHz, so the pole holds when the bias falls. The 9.8 pF in series lifts the gain below
* that to the devices' own, for static accuracy; the doublet sits under the 50 mA crossover.
XRG X lag GND sky130_fd_pr__res_high_po w=0.35 l=175
XCL EAO lag sky130_fd_pr__cap_mim_m3_1 w=70 l=70  $ 9.8 pF, bottom plate off EAO

* OFF STATE
* EAO is held at GND, so the mirror's gate is parked at VIN: with the tail off the natives still
* conduct, and the mirror would run 8 uA through them into the pull-down.
XMEN EAO ENB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the follower off
XMEG GATE ENI VIN WELL sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends ar_amp
