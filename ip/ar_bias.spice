.subckt ar_bias VIN GND EN IBA IBB IBL

* BETA MULTIPLIER CORE
XM1 ngate ngate GND GND sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit device, moderate inversion at 5 uA
XM2A pgate ngate degen GND sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ K = 4 as four copies of the unit
XM2B pgate ngate degen GND sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2C pgate ngate degen GND sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2D pgate ngate degen GND sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XR1 degen GND GND sky130_fd_pr__res_high_po w=1.41 l=59 $ about 13.7 kohm, sets 5 uA at tt and 27 C
XM3 pgate pgate VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same unit as the output mirrors
XM4 ngate pgate VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* OUTPUT MIRRORS
XM5 IBA pgate VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1:1, long for output resistance and low flicker
XM6 IBB pgate VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ saturated down to 0.5 V VSD at slow, -40 C
XM7 IBL pgate VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ current limit and soft start

* START-UP
XM8 VIN ngate pull1 VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 80 um stack keeps the pull-up under 0.3 uA
XM9 pull1 ngate pull2 VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM10 pull2 ngate pull3 VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM11 pull3 ngate sense VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM12 sense ngate GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fifth of the unit, releases only once the core is well up
XM13 pgate sense kick GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small kick, the core takes over
XM14 kick EN GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ opens the kick path when EN is low

* ENABLE
XM15 pgate EN VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parks the PMOS gate line at VIN when EN is low

.ends ar_bias
