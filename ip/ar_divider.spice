.subckt ar_divider VOUT VOUTS FB GND TRIM0 TRIM1 TRIM2 TRIM3 TRIM4

* R1
* One poly width (5.73 um) throughout. The long unit is exactly 26 trim units at tt, so
* code 16 divides 17:8. The wide poly keeps the head, which has no temperature
* coefficient in the model, near 15 % of a trim unit, so the segments track R1.
XR1_01 VOUTS r1_01 GND sky130_fd_pr__res_high_po w=5.73 l=173.035  $ 9.87 kohm unit
XR1_02 r1_01 r1_02 GND sky130_fd_pr__res_high_po w=5.73 l=173.035
XR1_03 r1_02 r1_03 GND sky130_fd_pr__res_high_po w=5.73 l=173.035
XR1_04 r1_03 r1_04 GND sky130_fd_pr__res_high_po w=5.73 l=173.035
XR1_05 r1_04 r1_05 GND sky130_fd_pr__res_high_po w=5.73 l=173.035
XR1_06 r1_05 r1_06 GND sky130_fd_pr__res_high_po w=5.73 l=173.035
XR1_07 r1_06 r1_07 GND sky130_fd_pr__res_high_po w=5.73 l=173.035
XR1_08 r1_07 r1_08 GND sky130_fd_pr__res_high_po w=5.73 l=173.035
XR1_09 r1_08 r1_09 GND sky130_fd_pr__res_high_po w=5.73 l=173.035
XR1_10 r1_09 r1_10 GND sky130_fd_pr__res_high_po w=5.73 l=173.035
XR1_11 r1_10 r1_11 GND sky130_fd_pr__res_high_po w=5.73 l=173.035
XR1_12 r1_11 r1_12 GND sky130_fd_pr__res_high_po w=5.73 l=173.035
XR1_13 r1_12 r1_13 GND sky130_fd_pr__res_high_po w=5.73 l=173.035
XR1_14 r1_13 r1_14 GND sky130_fd_pr__res_high_po w=5.73 l=173.035
XR1_15 r1_14 r1_15 GND sky130_fd_pr__res_high_po w=5.73 l=173.035
XR1_16 r1_15 r1_16 GND sky130_fd_pr__res_high_po w=5.73 l=173.035
XR1_17 r1_16 FB GND sky130_fd_pr__res_high_po w=5.73 l=173.035

* R2 FIXED PART
XR2_01 FB r2_01 GND sky130_fd_pr__res_high_po w=5.73 l=173.035
XR2_02 r2_01 r2_02 GND sky130_fd_pr__res_high_po w=5.73 l=173.035
XR2_03 r2_02 r2_03 GND sky130_fd_pr__res_high_po w=5.73 l=173.035
XR2_04 r2_03 r2_04 GND sky130_fd_pr__res_high_po w=5.73 l=173.035
XR2_05 r2_04 r2_05 GND sky130_fd_pr__res_high_po w=5.73 l=173.035
XR2_06 r2_05 r2_06 GND sky130_fd_pr__res_high_po w=5.73 l=173.035
XR2_07 r2_06 r2_07 GND sky130_fd_pr__res_high_po w=5.73 l=173.035
XR2_08 r2_07 r2_08 GND sky130_fd_pr__res_high_po w=5.73 l=5.42  $ 380 ohm trim unit
XR2_09 r2_08 r2_09 GND sky130_fd_pr__res_high_po w=5.73 l=5.42
XR2_10 r2_09 r2_10 GND sky130_fd_pr__res_high_po w=5.73 l=5.42
XR2_11 r2_10 r2_11 GND sky130_fd_pr__res_high_po w=5.73 l=5.42
XR2_12 r2_11 r2_12 GND sky130_fd_pr__res_high_po w=5.73 l=5.42
XR2_13 r2_12 r2_13 GND sky130_fd_pr__res_high_po w=5.73 l=5.42
XR2_14 r2_13 r2_14 GND sky130_fd_pr__res_high_po w=5.73 l=5.42
XR2_15 r2_14 r2_15 GND sky130_fd_pr__res_high_po w=5.73 l=5.42
XR2_16 r2_15 r2_16 GND sky130_fd_pr__res_high_po w=5.73 l=5.42
XR2_17 r2_16 r2_17 GND sky130_fd_pr__res_high_po w=5.73 l=5.42
XR2_18 r2_17 seg16 GND sky130_fd_pr__res_high_po w=5.73 l=5.42

* TRIM SEGMENTS
* A high TRIM pin shorts its segment. The widths hold each switch under 0.02 of its
* segment with a hot switch, low-corner resistors and 2.75 V of gate drive (ss transistors with
* res low at 125 C is the worst crossing). Every switch is built of 35 um fingers.

XT16_01 seg16 s16_01 GND sky130_fd_pr__res_high_po w=5.73 l=5.42
XT16_02 s16_01 s16_02 GND sky130_fd_pr__res_high_po w=5.73 l=5.42
XT16_03 s16_02 s16_03 GND sky130_fd_pr__res_high_po w=5.73 l=5.42
XT16_04 s16_03 s16_04 GND sky130_fd_pr__res_high_po w=5.73 l=5.42
XT16_05 s16_04 s16_05 GND sky130_fd_pr__res_high_po w=5.73 l=5.42
XT16_06 s16_05 s16_06 GND sky130_fd_pr__res_high_po w=5.73 l=5.42
XT16_07 s16_06 s16_07 GND sky130_fd_pr__res_high_po w=5.73 l=5.42
XT16_08 s16_07 s16_08 GND sky130_fd_pr__res_high_po w=5.73 l=5.42
XT16_09 s16_08 s16_09 GND sky130_fd_pr__res_high_po w=5.73 l=5.42
XT16_10 s16_09 s16_10 GND sky130_fd_pr__res_high_po w=5.73 l=5.42
XT16_11 s16_10 s16_11 GND sky130_fd_pr__res_high_po w=5.73 l=5.42
XT16_12 s16_11 s16_12 GND sky130_fd_pr__res_high_po w=5.73 l=5.42
XT16_13 s16_12 s16_13 GND sky130_fd_pr__res_high_po w=5.73 l=5.42
XT16_14 s16_13 s16_14 GND sky130_fd_pr__res_high_po w=5.73 l=5.42
XT16_15 s16_14 s16_15 GND sky130_fd_pr__res_high_po w=5.73 l=5.42
XT16_16 s16_15 seg8 GND sky130_fd_pr__res_high_po w=5.73 l=5.42
XS4 seg16 TRIM4 seg8 GND sky130_fd_pr__nfet_g5v0d10v5 w=35 l=0.5 nf=1 ad=10.15 as=10.15 pd=70.58 ps=70.58  $ 16-unit segment

XT8_01 seg8 s8_01 GND sky130_fd_pr__res_high_po w=5.73 l=5.42
XT8_02 s8_01 s8_02 GND sky130_fd_pr__res_high_po w=5.73 l=5.42
XT8_03 s8_02 s8_03 GND sky130_fd_pr__res_high_po w=5.73 l=5.42
XT8_04 s8_03 s8_04 GND sky130_fd_pr__res_high_po w=5.73 l=5.42
XT8_05 s8_04 s8_05 GND sky130_fd_pr__res_high_po w=5.73 l=5.42
XT8_06 s8_05 s8_06 GND sky130_fd_pr__res_high_po w=5.73 l=5.42
XT8_07 s8_06 s8_07 GND sky130_fd_pr__res_high_po w=5.73 l=5.42
XT8_08 s8_07 seg4 GND sky130_fd_pr__res_high_po w=5.73 l=5.42
XS3 seg8 TRIM3 seg4 GND sky130_fd_pr__nfet_g5v0d10v5 w=70 l=0.5 nf=2 ad=10.15 as=20.3 pd=70.58 ps=141.16  $ 8-unit segment

XT4_01 seg4 s4_01 GND sky130_fd_pr__res_high_po w=5.73 l=5.42
XT4_02 s4_01 s4_02 GND sky130_fd_pr__res_high_po w=5.73 l=5.42
XT4_03 s4_02 s4_03 GND sky130_fd_pr__res_high_po w=5.73 l=5.42
XT4_04 s4_03 seg2 GND sky130_fd_pr__res_high_po w=5.73 l=5.42
XS2 seg4 TRIM2 seg2 GND sky130_fd_pr__nfet_g5v0d10v5 w=140 l=0.5 nf=4 ad=20.3 as=30.45 pd=141.16 ps=211.74  $ 4-unit segment

XT2_01 seg2 s2_01 GND sky130_fd_pr__res_high_po w=5.73 l=5.42
XT2_02 s2_01 seg1 GND sky130_fd_pr__res_high_po w=5.73 l=5.42
XS1 seg2 TRIM1 seg1 GND sky130_fd_pr__nfet_g5v0d10v5 w=280 l=0.5 nf=8 ad=40.6 as=50.75 pd=282.32 ps=352.9  $ 2-unit segment

XT1_01 seg1 GND GND sky130_fd_pr__res_high_po w=5.73 l=5.42
XS0 seg1 TRIM0 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=560 l=0.5 nf=16 ad=81.2 as=91.35 pd=564.64 ps=635.22  $ 1-unit segment

* FEED-FORWARD CAPACITOR
* The top plate (c0) is on FB and the bottom plate (c1) on VOUT, so the bottom plate's substrate
* capacitance loads the low-impedance side.
XC1 FB VOUT sky130_fd_pr__cap_mim_m3_1 w=76.5 l=76.5  $ 11.75 pF, four make 47 pF
XC2 FB VOUT sky130_fd_pr__cap_mim_m3_1 w=76.5 l=76.5
XC3 FB VOUT sky130_fd_pr__cap_mim_m3_1 w=76.5 l=76.5
XC4 FB VOUT sky130_fd_pr__cap_mim_m3_1 w=76.5 l=76.5

.ends ar_divider
