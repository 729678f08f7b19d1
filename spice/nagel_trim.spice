* NAGEL output trim
* Written by scripts/trim_netlist.py, which holds the sizing reasons

.subckt nagel_trim VIN VSS VREF TOP BOT FB TRIM0 TRIM1 TRIM2 TRIM3 TRIM4

* fine string, 64 equal segments from TOP to BOT, 416 Ohm each
* 2.85 um wide, since a 0.69 um head alone is 409 Ohm. Taps K0 (TOP) to K31 are
* codes 0 to 31. The 33 segments below K31 set code 16 at 48 of 64 segments
* above R2, so 1 + R1/R2 stays 4/3 there whatever the segment's value.
XS1 TOP K1 VSS sky130_fd_pr__res_high_po w=2.85 l=2.4
XS2 K1 K2 VSS sky130_fd_pr__res_high_po w=2.85 l=2.4
XS3 K2 K3 VSS sky130_fd_pr__res_high_po w=2.85 l=2.4
XS4 K3 K4 VSS sky130_fd_pr__res_high_po w=2.85 l=2.4
XS5 K4 K5 VSS sky130_fd_pr__res_high_po w=2.85 l=2.4
XS6 K5 K6 VSS sky130_fd_pr__res_high_po w=2.85 l=2.4
XS7 K6 K7 VSS sky130_fd_pr__res_high_po w=2.85 l=2.4
XS8 K7 K8 VSS sky130_fd_pr__res_high_po w=2.85 l=2.4
XS9 K8 K9 VSS sky130_fd_pr__res_high_po w=2.85 l=2.4
XS10 K9 K10 VSS sky130_fd_pr__res_high_po w=2.85 l=2.4
XS11 K10 K11 VSS sky130_fd_pr__res_high_po w=2.85 l=2.4
XS12 K11 K12 VSS sky130_fd_pr__res_high_po w=2.85 l=2.4
XS13 K12 K13 VSS sky130_fd_pr__res_high_po w=2.85 l=2.4
XS14 K13 K14 VSS sky130_fd_pr__res_high_po w=2.85 l=2.4
XS15 K14 K15 VSS sky130_fd_pr__res_high_po w=2.85 l=2.4
XS16 K15 K16 VSS sky130_fd_pr__res_high_po w=2.85 l=2.4
XS17 K16 K17 VSS sky130_fd_pr__res_high_po w=2.85 l=2.4
XS18 K17 K18 VSS sky130_fd_pr__res_high_po w=2.85 l=2.4
XS19 K18 K19 VSS sky130_fd_pr__res_high_po w=2.85 l=2.4
XS20 K19 K20 VSS sky130_fd_pr__res_high_po w=2.85 l=2.4
XS21 K20 K21 VSS sky130_fd_pr__res_high_po w=2.85 l=2.4
XS22 K21 K22 VSS sky130_fd_pr__res_high_po w=2.85 l=2.4
XS23 K22 K23 VSS sky130_fd_pr__res_high_po w=2.85 l=2.4
XS24 K23 K24 VSS sky130_fd_pr__res_high_po w=2.85 l=2.4
XS25 K24 K25 VSS sky130_fd_pr__res_high_po w=2.85 l=2.4
XS26 K25 K26 VSS sky130_fd_pr__res_high_po w=2.85 l=2.4
XS27 K26 K27 VSS sky130_fd_pr__res_high_po w=2.85 l=2.4
XS28 K27 K28 VSS sky130_fd_pr__res_high_po w=2.85 l=2.4
XS29 K28 K29 VSS sky130_fd_pr__res_high_po w=2.85 l=2.4
XS30 K29 K30 VSS sky130_fd_pr__res_high_po w=2.85 l=2.4
XS31 K30 K31 VSS sky130_fd_pr__res_high_po w=2.85 l=2.4
XS32 K31 Y1 VSS sky130_fd_pr__res_high_po w=2.85 l=2.4
XS33 Y1 Y2 VSS sky130_fd_pr__res_high_po w=2.85 l=2.4
XS34 Y2 Y3 VSS sky130_fd_pr__res_high_po w=2.85 l=2.4
XS35 Y3 Y4 VSS sky130_fd_pr__res_high_po w=2.85 l=2.4
XS36 Y4 Y5 VSS sky130_fd_pr__res_high_po w=2.85 l=2.4
XS37 Y5 Y6 VSS sky130_fd_pr__res_high_po w=2.85 l=2.4
XS38 Y6 Y7 VSS sky130_fd_pr__res_high_po w=2.85 l=2.4
XS39 Y7 Y8 VSS sky130_fd_pr__res_high_po w=2.85 l=2.4
XS40 Y8 Y9 VSS sky130_fd_pr__res_high_po w=2.85 l=2.4
XS41 Y9 Y10 VSS sky130_fd_pr__res_high_po w=2.85 l=2.4
XS42 Y10 Y11 VSS sky130_fd_pr__res_high_po w=2.85 l=2.4
XS43 Y11 Y12 VSS sky130_fd_pr__res_high_po w=2.85 l=2.4
XS44 Y12 Y13 VSS sky130_fd_pr__res_high_po w=2.85 l=2.4
XS45 Y13 Y14 VSS sky130_fd_pr__res_high_po w=2.85 l=2.4
XS46 Y14 Y15 VSS sky130_fd_pr__res_high_po w=2.85 l=2.4
XS47 Y15 Y16 VSS sky130_fd_pr__res_high_po w=2.85 l=2.4
XS48 Y16 Y17 VSS sky130_fd_pr__res_high_po w=2.85 l=2.4
XS49 Y17 Y18 VSS sky130_fd_pr__res_high_po w=2.85 l=2.4
XS50 Y18 Y19 VSS sky130_fd_pr__res_high_po w=2.85 l=2.4
XS51 Y19 Y20 VSS sky130_fd_pr__res_high_po w=2.85 l=2.4
XS52 Y20 Y21 VSS sky130_fd_pr__res_high_po w=2.85 l=2.4
XS53 Y21 Y22 VSS sky130_fd_pr__res_high_po w=2.85 l=2.4
XS54 Y22 Y23 VSS sky130_fd_pr__res_high_po w=2.85 l=2.4
XS55 Y23 Y24 VSS sky130_fd_pr__res_high_po w=2.85 l=2.4
XS56 Y24 Y25 VSS sky130_fd_pr__res_high_po w=2.85 l=2.4
XS57 Y25 Y26 VSS sky130_fd_pr__res_high_po w=2.85 l=2.4
XS58 Y26 Y27 VSS sky130_fd_pr__res_high_po w=2.85 l=2.4
XS59 Y27 Y28 VSS sky130_fd_pr__res_high_po w=2.85 l=2.4
XS60 Y28 Y29 VSS sky130_fd_pr__res_high_po w=2.85 l=2.4
XS61 Y29 Y30 VSS sky130_fd_pr__res_high_po w=2.85 l=2.4
XS62 Y30 Y31 VSS sky130_fd_pr__res_high_po w=2.85 l=2.4
XS63 Y31 Y32 VSS sky130_fd_pr__res_high_po w=2.85 l=2.4
XS64 Y32 BOT VSS sky130_fd_pr__res_high_po w=2.85 l=2.4

* input inverters on VIN, BIT the true level and BITB its complement
XIP0 T0B TRIM0 VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN0 T0B TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBP0 T0 T0B VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBN0 T0 T0B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIP1 T1B TRIM1 VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN1 T1B TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBP1 T1 T1B VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBN1 T1 T1B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIP2 T2B TRIM2 VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN2 T2B TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBP2 T2 T2B VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBN2 T2 T2B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIP3 T3B TRIM3 VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN3 T3B TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBP3 T3 T3B VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBN3 T3 T3B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIP4 T4B TRIM4 VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN4 T4B TRIM4 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBP4 T4 T4B VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBN4 T4 T4B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* switch tree, one level a bit, TRIM0 at the taps
* pfet_01v8_lvt with the n-well on TOP. The taps sit near 0.9 V, where an
* NMOS has 0.6 V of drive at slow_cold and a pfet_01v8 on VIN is off. W 4 um
* gives about 4 kOhm a switch there. Widths of 1, 2, 8 and 16 um each deepened
* the dip after a release with Cf on TOP, so 4 um stayed when Cf moved to FB.
* level 0
XW0_0 TOP T0 L0_0 TOP sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XW0_1 K1 T0B L0_0 TOP sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XW0_2 K2 T0 L0_1 TOP sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XW0_3 K3 T0B L0_1 TOP sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XW0_4 K4 T0 L0_2 TOP sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XW0_5 K5 T0B L0_2 TOP sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XW0_6 K6 T0 L0_3 TOP sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XW0_7 K7 T0B L0_3 TOP sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XW0_8 K8 T0 L0_4 TOP sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XW0_9 K9 T0B L0_4 TOP sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XW0_10 K10 T0 L0_5 TOP sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XW0_11 K11 T0B L0_5 TOP sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XW0_12 K12 T0 L0_6 TOP sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XW0_13 K13 T0B L0_6 TOP sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XW0_14 K14 T0 L0_7 TOP sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XW0_15 K15 T0B L0_7 TOP sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XW0_16 K16 T0 L0_8 TOP sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XW0_17 K17 T0B L0_8 TOP sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XW0_18 K18 T0 L0_9 TOP sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XW0_19 K19 T0B L0_9 TOP sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XW0_20 K20 T0 L0_10 TOP sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XW0_21 K21 T0B L0_10 TOP sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XW0_22 K22 T0 L0_11 TOP sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XW0_23 K23 T0B L0_11 TOP sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XW0_24 K24 T0 L0_12 TOP sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XW0_25 K25 T0B L0_12 TOP sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XW0_26 K26 T0 L0_13 TOP sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XW0_27 K27 T0B L0_13 TOP sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XW0_28 K28 T0 L0_14 TOP sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XW0_29 K29 T0B L0_14 TOP sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XW0_30 K30 T0 L0_15 TOP sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XW0_31 K31 T0B L0_15 TOP sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* level 1
XW1_0 L0_0 T1 L1_0 TOP sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XW1_1 L0_1 T1B L1_0 TOP sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XW1_2 L0_2 T1 L1_1 TOP sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XW1_3 L0_3 T1B L1_1 TOP sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XW1_4 L0_4 T1 L1_2 TOP sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XW1_5 L0_5 T1B L1_2 TOP sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XW1_6 L0_6 T1 L1_3 TOP sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XW1_7 L0_7 T1B L1_3 TOP sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XW1_8 L0_8 T1 L1_4 TOP sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XW1_9 L0_9 T1B L1_4 TOP sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XW1_10 L0_10 T1 L1_5 TOP sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XW1_11 L0_11 T1B L1_5 TOP sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XW1_12 L0_12 T1 L1_6 TOP sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XW1_13 L0_13 T1B L1_6 TOP sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XW1_14 L0_14 T1 L1_7 TOP sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XW1_15 L0_15 T1B L1_7 TOP sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* level 2
XW2_0 L1_0 T2 L2_0 TOP sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XW2_1 L1_1 T2B L2_0 TOP sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XW2_2 L1_2 T2 L2_1 TOP sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XW2_3 L1_3 T2B L2_1 TOP sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XW2_4 L1_4 T2 L2_2 TOP sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XW2_5 L1_5 T2B L2_2 TOP sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XW2_6 L1_6 T2 L2_3 TOP sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XW2_7 L1_7 T2B L2_3 TOP sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* level 3
XW3_0 L2_0 T3 L3_0 TOP sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XW3_1 L2_1 T3B L3_0 TOP sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XW3_2 L2_2 T3 L3_1 TOP sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XW3_3 L2_3 T3B L3_1 TOP sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* level 4
XW4_0 L3_0 T4 FB TOP sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XW4_1 L3_1 T4B FB TOP sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* feedback clamp, FB to TOP while VOUT is low
* Below about 0.5 V of VOUT the tree's wells sit too low for any switch to
* conduct, and Cf dragged FB to -0.2 V in a short, where it floated. On the
* short's release FB lagged VOUT and VOUT overshot to 1.34 V. In regulation FB
* sits at VREF, so the clamp has no drive and leaks picoamperes.
XFC FB VREF TOP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends nagel_trim
