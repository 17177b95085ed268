.subckt ar_pass VIN WELL PG VOUT ISNS

* GATE LADDER
RG01 PG gate01 sky130_fd_pr__res_generic_m1 w=2 l=20  $ 1.3 ohm between groups
RG02 gate01 gate02 sky130_fd_pr__res_generic_m1 w=2 l=20
RG03 gate02 gate03 sky130_fd_pr__res_generic_m1 w=2 l=20
RG04 gate03 gate04 sky130_fd_pr__res_generic_m1 w=2 l=20
RG05 gate04 gate05 sky130_fd_pr__res_generic_m1 w=2 l=20
RG06 gate05 gate06 sky130_fd_pr__res_generic_m1 w=2 l=20
RG07 gate06 gate07 sky130_fd_pr__res_generic_m1 w=2 l=20
RG08 gate07 gate08 sky130_fd_pr__res_generic_m1 w=2 l=20
RG09 gate08 gate09 sky130_fd_pr__res_generic_m1 w=2 l=20
RG10 gate09 gate10 sky130_fd_pr__res_generic_m1 w=2 l=20

* SOURCE AND DRAIN WIRING
RVIN VIN source_bus sky130_fd_pr__res_generic_m3 w=50 l=25  $ 23 mohm
RVOUT drain_bus VOUT sky130_fd_pr__res_generic_m3 w=50 l=25  $ 23 mohm
RS01 source_bus source01 sky130_fd_pr__res_generic_m2 w=20 l=30  $ 0.19 ohm a group
RS02 source_bus source02 sky130_fd_pr__res_generic_m2 w=20 l=30
RS03 source_bus source03 sky130_fd_pr__res_generic_m2 w=20 l=30
RS04 source_bus source04 sky130_fd_pr__res_generic_m2 w=20 l=30
RS05 source_bus source05 sky130_fd_pr__res_generic_m2 w=20 l=30
RS06 source_bus source06 sky130_fd_pr__res_generic_m2 w=20 l=30
RS07 source_bus source07 sky130_fd_pr__res_generic_m2 w=20 l=30
RS08 source_bus source08 sky130_fd_pr__res_generic_m2 w=20 l=30
RS09 source_bus source09 sky130_fd_pr__res_generic_m2 w=20 l=30
RS10 source_bus source10 sky130_fd_pr__res_generic_m2 w=20 l=30
RD01 drain01 drain_bus sky130_fd_pr__res_generic_m2 w=20 l=30  $ 0.19 ohm a group
RD02 drain02 drain_bus sky130_fd_pr__res_generic_m2 w=20 l=30
RD03 drain03 drain_bus sky130_fd_pr__res_generic_m2 w=20 l=30
RD04 drain04 drain_bus sky130_fd_pr__res_generic_m2 w=20 l=30
RD05 drain05 drain_bus sky130_fd_pr__res_generic_m2 w=20 l=30
RD06 drain06 drain_bus sky130_fd_pr__res_generic_m2 w=20 l=30
RD07 drain07 drain_bus sky130_fd_pr__res_generic_m2 w=20 l=30
RD08 drain08 drain_bus sky130_fd_pr__res_generic_m2 w=20 l=30
RD09 drain09 drain_bus sky130_fd_pr__res_generic_m2 w=20 l=30
RD10 drain10 drain_bus sky130_fd_pr__res_generic_m2 w=20 l=30

* PASS ARRAY
* L = 1 um keeps the array under 30 uA at VSG = 0.6 V (ff, 125 C), so the loop can still turn
* it down to 0.1 mA below the highest PG that keeps the amplifier's mirror saturated. W = 7.5 mm
* brings the on-resistance at ss, 125 C back under 4 ohm. The body is the switched well.
XM01 drain01 gate01 source01 WELL sky130_fd_pr__pfet_g5v0d10v5 w=750 l=1.0 nf=15 ad=116 as=116 pd=804.64 ps=804.64  $ 7.5 mm in 150 fingers of 50 um
XM02 drain02 gate02 source02 WELL sky130_fd_pr__pfet_g5v0d10v5 w=750 l=1.0 nf=15 ad=116 as=116 pd=804.64 ps=804.64
XM03 drain03 gate03 source03 WELL sky130_fd_pr__pfet_g5v0d10v5 w=750 l=1.0 nf=15 ad=116 as=116 pd=804.64 ps=804.64
XM04 drain04 gate04 source04 WELL sky130_fd_pr__pfet_g5v0d10v5 w=750 l=1.0 nf=15 ad=116 as=116 pd=804.64 ps=804.64
XM05 drain05 gate05 source05 WELL sky130_fd_pr__pfet_g5v0d10v5 w=750 l=1.0 nf=15 ad=116 as=116 pd=804.64 ps=804.64
XM06 drain06 gate06 source06 WELL sky130_fd_pr__pfet_g5v0d10v5 w=750 l=1.0 nf=15 ad=116 as=116 pd=804.64 ps=804.64
XM07 drain07 gate07 source07 WELL sky130_fd_pr__pfet_g5v0d10v5 w=750 l=1.0 nf=15 ad=116 as=116 pd=804.64 ps=804.64
XM08 drain08 gate08 source08 WELL sky130_fd_pr__pfet_g5v0d10v5 w=750 l=1.0 nf=15 ad=116 as=116 pd=804.64 ps=804.64
XM09 drain09 gate09 source09 WELL sky130_fd_pr__pfet_g5v0d10v5 w=750 l=1.0 nf=15 ad=116 as=116 pd=804.64 ps=804.64
XM10 drain10 gate10 source10 WELL sky130_fd_pr__pfet_g5v0d10v5 w=750 l=1.0 nf=15 ad=116 as=116 pd=804.64 ps=804.64

* SENSE DEVICE
* One 5 um finger of the array's length, 1/1500 of its width, on the middle group's gate and the
* source bus. Its drain is held at VOUT by the limiter, so the ratio holds in dropout too.
XMS ISNS gate05 source_bus WELL sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1.0 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

.ends ar_pass
