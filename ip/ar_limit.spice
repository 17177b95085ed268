.subckt ar_limit VIN WELL GND SSE IBL PG VOUTS ISNS

* BIAS
XMBD IBL IBL GND GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit diode, 5 uA
XMCB cg IBL GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half unit, conveyor bias
XMRB rbias IBL GND GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ quarter unit, ramp charge

* SENSE CONVEYOR
* The common-gate pair holds ISNS on VOUTS at 50 uA of sense current, near the trip point.
XMCA cg cg VOUTS WELL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCS sdiode cg ISNS WELL sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 nf=20 ad=6.09 as=6.09 pd=48.09 ps=48.09 $ twenty fingers of the diode's
XMSD sdiode sdiode GND GND sky130_fd_pr__nfet_g5v0d10v5 w=16 l=1 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32
XMSO trip sdiode GND GND sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ half the sense current

* REFERENCE
* The native follower turns the bias diode's gate into a current through R_v. The diode's gate
* falls with temperature as the bias rises, so the reference spreads about 1.4 to 1 over the
* corners against 2.5 to 1 for the bias itself.
XMFA join IBL refs GND sky130_fd_pr__nfet_05v0_nvt w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XRV refs GND GND sky130_fd_pr__res_high_po w=0.35 l=300 $ floor, with VOUT at 0 V

* FOLD-BACK
* The native switch follows VOUTS, so the second resistor comes in between VOUT of about 0.1 and
* 1.0 V and lifts the limit by about a third.
XMFB refs VOUTS foldr GND sky130_fd_pr__nfet_05v0_nvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRF foldr GND GND sky130_fd_pr__res_high_po w=0.35 l=640

* SOFT START
* The native device above the follower passes no more than its gate ramp allows, so the reference
* rises linearly with the ramp and the fold-back is ramped with it.
XMSS rdiode ramp join GND sky130_fd_pr__nfet_05v0_nvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPD rbias rbias VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPC ramp rbias VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 1/32 of the diode, about 40 nA
XCSS ramp GND sky130_fd_pr__cap_mim_m3_1 w=86 l=86 $ 15 pF

* RAMP RESET
* The reset gate is held up while the bias is off: by SSE low, or through the capacitor while VIN
* returns and before the bias has started. Once the bias runs, the sink holds it at GND and no
* current flows. While VIN is lost the ramp also empties through XMPC's drain junction into the
* VIN well, with no supply needed.
XMRU reset SSE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCRU VIN reset sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, lifts the gate with VIN
XMRK reset IBL GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ quarter unit
XMRS ramp reset GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* COMPARATOR
* Ten times the reference against half the sense current. The excess runs in the WELL diode and
* eight times that pulls PG up, so the limiter draws nothing from PG below its trip. XMXD sources
* from VIN: from WELL it would feed a back-powered output through trip into XMRO's junction in the
* VIN well.
XMRD rdiode rdiode VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRO trip rdiode VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 nf=10 ad=5.8 as=5.8 pd=45.8 ps=45.8
XMXD trip trip VIN WELL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPU PG trip WELL WELL sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1 nf=8 ad=2.32 as=2.32 pd=18.32 ps=18.32

.ends ar_limit
