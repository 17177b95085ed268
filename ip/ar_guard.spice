.subckt ar_guard VIN VOUTS GND EN VREF WELL ENI ENB SSE

* EN FILTER
* About 6 us of RC into a Schmitt trigger on WELL, so that lows and highs of EN under 2 us are lost
* and those over 20 us always pass. The capacitor's bottom plate is on GND.
XRE1 EN enr1 GND sky130_fd_pr__res_high_po w=0.35 l=150
XRE2 enr1 enr2 GND sky130_fd_pr__res_high_po w=0.35 l=150
XRE3 enr2 enr3 GND sky130_fd_pr__res_high_po w=0.35 l=150
XRE4 enr3 enr4 GND sky130_fd_pr__res_high_po w=0.35 l=150
XRE5 enr4 enr5 GND sky130_fd_pr__res_high_po w=0.35 l=150
XRE6 enr5 enr6 GND sky130_fd_pr__res_high_po w=0.35 l=150
XRE7 enr6 enr7 GND sky130_fd_pr__res_high_po w=0.35 l=150
XRE8 enr7 enr GND sky130_fd_pr__res_high_po w=0.35 l=150
XCE enr GND sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF
XMS1 snl enr GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS2 enfb enr snl GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS3 WELL enfb snl GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lifts the rising threshold
XMS4 spl enr WELL WELL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS5 enfb enr spl WELL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS6 GND enfb spl WELL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lowers the falling threshold
XMI1 enf enfb WELL WELL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI2 enf enfb GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* BIAS
* Runs on the filtered EN alone. 1.5 Mohm from WELL gives 1.2 to 1.8 uA over the corners.
XMBS bs enfb WELL WELL sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRB1 bs rb1 GND sky130_fd_pr__res_high_po w=0.35 l=150
XRB2 rb1 rb2 GND sky130_fd_pr__res_high_po w=0.35 l=150
XRB3 rb2 rb3 GND sky130_fd_pr__res_high_po w=0.35 l=150
XRB4 rb3 rb4 GND sky130_fd_pr__res_high_po w=0.35 l=150
XRB5 rb4 rb5 GND sky130_fd_pr__res_high_po w=0.35 l=150
XRB6 rb5 rb6 GND sky130_fd_pr__res_high_po w=0.35 l=150
XRB7 rb6 rb7 GND sky130_fd_pr__res_high_po w=0.35 l=150
XRB8 rb7 rb8 GND sky130_fd_pr__res_high_po w=0.35 l=150
XRB9 rb8 rb9 GND sky130_fd_pr__res_high_po w=0.35 l=150
XRB10 rb9 nbias GND sky130_fd_pr__res_high_po w=0.35 l=150
XMGD nbias nbias GND GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* COARSE REFERENCE
* The diode's VGS less a native's at the same current stays within 0.56 to 0.62 V over the corners
* and temperature, which tells 0.8 V from 0.4 V on VREF.
XMFV WELL nbias vc GND sky130_fd_pr__nfet_05v0_nvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFK vc nbias GND GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* LOCK-OUT DIVIDER
* 50 units of 32 kohm from VIN, cut off with EN. VIN rises past 0.8 V x 50/16 = 2.50 V; once it has,
* the three units of the hysteresis are shorted and it falls past 0.8 V x 47/16 = 2.35 V.
XRU01 VIN ru01 GND sky130_fd_pr__res_high_po w=1 l=100
XRU02 ru01 ru02 GND sky130_fd_pr__res_high_po w=1 l=100
XRU03 ru02 ru03 GND sky130_fd_pr__res_high_po w=1 l=100
XRU04 ru03 ru04 GND sky130_fd_pr__res_high_po w=1 l=100
XRU05 ru04 ru05 GND sky130_fd_pr__res_high_po w=1 l=100
XRU06 ru05 ru06 GND sky130_fd_pr__res_high_po w=1 l=100
XRU07 ru06 ru07 GND sky130_fd_pr__res_high_po w=1 l=100
XRU08 ru07 ru08 GND sky130_fd_pr__res_high_po w=1 l=100
XRU09 ru08 ru09 GND sky130_fd_pr__res_high_po w=1 l=100
XRU10 ru09 ru10 GND sky130_fd_pr__res_high_po w=1 l=100
XRU11 ru10 ru11 GND sky130_fd_pr__res_high_po w=1 l=100
XRU12 ru11 ru12 GND sky130_fd_pr__res_high_po w=1 l=100
XRU13 ru12 ru13 GND sky130_fd_pr__res_high_po w=1 l=100
XRU14 ru13 ru14 GND sky130_fd_pr__res_high_po w=1 l=100
XRU15 ru14 ru15 GND sky130_fd_pr__res_high_po w=1 l=100
XRU16 ru15 ru16 GND sky130_fd_pr__res_high_po w=1 l=100
XRU17 ru16 ru17 GND sky130_fd_pr__res_high_po w=1 l=100
XRU18 ru17 ru18 GND sky130_fd_pr__res_high_po w=1 l=100
XRU19 ru18 ru19 GND sky130_fd_pr__res_high_po w=1 l=100
XRU20 ru19 ru20 GND sky130_fd_pr__res_high_po w=1 l=100
XRU21 ru20 ru21 GND sky130_fd_pr__res_high_po w=1 l=100
XRU22 ru21 ru22 GND sky130_fd_pr__res_high_po w=1 l=100
XRU23 ru22 ru23 GND sky130_fd_pr__res_high_po w=1 l=100
XRU24 ru23 ru24 GND sky130_fd_pr__res_high_po w=1 l=100
XRU25 ru24 ru25 GND sky130_fd_pr__res_high_po w=1 l=100
XRU26 ru25 ru26 GND sky130_fd_pr__res_high_po w=1 l=100
XRU27 ru26 ru27 GND sky130_fd_pr__res_high_po w=1 l=100
XRU28 ru27 ru28 GND sky130_fd_pr__res_high_po w=1 l=100
XRU29 ru28 ru29 GND sky130_fd_pr__res_high_po w=1 l=100
XRU30 ru29 ru30 GND sky130_fd_pr__res_high_po w=1 l=100
XRU31 ru30 uvh GND sky130_fd_pr__res_high_po w=1 l=100
XRH1 uvh rh1 GND sky130_fd_pr__res_high_po w=1 l=100
XRH2 rh1 rh2 GND sky130_fd_pr__res_high_po w=1 l=100
XRH3 rh2 uvt GND sky130_fd_pr__res_high_po w=1 l=100
XRL01 uvt rl01 GND sky130_fd_pr__res_high_po w=1 l=100
XRL02 rl01 rl02 GND sky130_fd_pr__res_high_po w=1 l=100
XRL03 rl02 rl03 GND sky130_fd_pr__res_high_po w=1 l=100
XRL04 rl03 rl04 GND sky130_fd_pr__res_high_po w=1 l=100
XRL05 rl04 rl05 GND sky130_fd_pr__res_high_po w=1 l=100
XRL06 rl05 rl06 GND sky130_fd_pr__res_high_po w=1 l=100
XRL07 rl06 rl07 GND sky130_fd_pr__res_high_po w=1 l=100
XRL08 rl07 rl08 GND sky130_fd_pr__res_high_po w=1 l=100
XRL09 rl08 rl09 GND sky130_fd_pr__res_high_po w=1 l=100
XRL10 rl09 rl10 GND sky130_fd_pr__res_high_po w=1 l=100
XRL11 rl10 rl11 GND sky130_fd_pr__res_high_po w=1 l=100
XRL12 rl11 rl12 GND sky130_fd_pr__res_high_po w=1 l=100
XRL13 rl12 rl13 GND sky130_fd_pr__res_high_po w=1 l=100
XRL14 rl13 rl14 GND sky130_fd_pr__res_high_po w=1 l=100
XRL15 rl14 rl15 GND sky130_fd_pr__res_high_po w=1 l=100
XRL16 rl15 uvb GND sky130_fd_pr__res_high_po w=1 l=100
XMUS uvb enf GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMUH uvh uvok uvt GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ hysteresis

* COMPARATOR SUPPLY
* The mirrors of both comparators are cut off with EN low. The natives of each pair still conduct
* with the tail off, and without this switch 20 to 70 uA would run from WELL through the pair into
* the output's pull-down.
XMCW cmps enfb WELL WELL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* LOCK-OUT COMPARATOR
* Native pair at VREF's level, tap on the mirror's diode side, so the output rises with VIN
XMUA uvd uvt uvs GND sky130_fd_pr__nfet_05v0_nvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMUB uvo VREF uvs GND sky130_fd_pr__nfet_05v0_nvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMUM uvd uvd cmps WELL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMUN uvo uvd cmps WELL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMUT uvs nbias GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half the bias
XMUP uvo enfb GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU1 uvn uvo WELL WELL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU2 uvn uvo GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU3 uvok uvn WELL WELL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU4 uvok uvn GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VREF PRESENT
XMPA prd VREF prs GND sky130_fd_pr__nfet_05v0_nvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPB pro vc prs GND sky130_fd_pr__nfet_05v0_nvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPM prd prd cmps WELL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPN pro prd cmps WELL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPT prs nbias GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPP pro enfb GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP1 prn pro WELL WELL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2 prn pro GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP3 prok prn WELL WELL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP4 prok prn GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* REVERSE COMPARATOR
* Common-gate: XMRA holds the gate line one VSG under VOUTS and XMRB, with a quarter more width at
* the same current, pulls rv up while VIN is above VOUTS less about 8 mV. It runs with EN low too,
* from a long PMOS stack on WELL (60 to 340 nA), and the EN bias adds 0.8 uA a branch for speed.
XMAO1 ao1 GND WELL WELL sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMAO2 ao2 GND ao1 WELL sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMAO3 ao3 GND ao2 WELL sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMAO4 ao4 GND ao3 WELL sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMAO5 ao5 GND ao4 WELL sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMAO6 ao6 GND ao5 WELL sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMAO7 ao7 GND ao6 WELL sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMAO8 abias GND ao7 WELL sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMAD abias abias GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKA cgr abias GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the stack's
XMKB rv abias GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBA cgr nbias GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBB rv nbias GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRA cgr cgr VOUTS WELL sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
XMRB rv cgr VIN WELL sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74
XMR1 rev rv WELL WELL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR2 rev rv GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR3 fwd rev WELL WELL sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMR4 fwd rev GND GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* WELL SWITCHES
* rev and fwd swing the whole well, so each switch is either fully on or fully off
XMWV WELL rev VIN WELL sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMWO WELL fwd VOUTS WELL sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* OUTPUTS
* SSE needs the filtered EN, VIN above the lock-out and VREF present; ENI also needs VIN above VOUTS
XMA1 ssb enf WELL WELL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA2 ssb uvok WELL WELL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA3 ssb prok WELL WELL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA4 ssb enf sa1 GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA5 sa1 uvok sa2 GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA6 sa2 prok GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA7 SSE ssb WELL WELL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA8 SSE ssb GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB1 ENB SSE WELL WELL sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB2 ENB fwd WELL WELL sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB3 ENB SSE sb1 GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB4 sb1 fwd GND GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB5 ENI ENB WELL WELL sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB6 ENI ENB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends ar_guard
