* NAGEL power-good

.subckt nagel_pgood VIN VSS VOUT VREF IBIAS PD PG

* Junction areas assume 0.29 um of diffusion on each side of a gate.
* PG follows VOUT while the filter capacitor on O1 is full, and is pulled low
* from the VIN side while it is empty. The comparator fills and empties it
* with its whole tail current, 0.5 uA into 1.5 pF, so PG moves 3 to 5 us after
* the tap crosses VREF, either way. Power-down opens the tail and empties O1.

* divider, VOUT - Rt - TAP - Ra - H - Rb - VSS, 6:23:2 units
* 31 units of about 30 kOhm, 0.93 MOhm, 1.3 uA from VOUT at 1.2 V. Equal units
* keep the ratio. The rising threshold is 0.75 x 29/23 = 0.946 of 4/3 VREF,
* with Rb shorted by XHYS while BAD is high, and the falling one 0.75 x 31/25
* = 0.930. On the 1 ms ramp the comparator's slow start into the filter lowers
* the falling threshold by a further 5 to 14 mV of VOUT.
XRT1 VOUT T1 VSS sky130_fd_pr__res_high_po w=0.69 l=62
XRT2 T1 T2 VSS sky130_fd_pr__res_high_po w=0.69 l=62
XRT3 T2 T3 VSS sky130_fd_pr__res_high_po w=0.69 l=62
XRT4 T3 T4 VSS sky130_fd_pr__res_high_po w=0.69 l=62
XRT5 T4 T5 VSS sky130_fd_pr__res_high_po w=0.69 l=62
XRT6 T5 TAP VSS sky130_fd_pr__res_high_po w=0.69 l=62
XRA1 TAP A1 VSS sky130_fd_pr__res_high_po w=0.69 l=62
XRA2 A1 A2 VSS sky130_fd_pr__res_high_po w=0.69 l=62
XRA3 A2 A3 VSS sky130_fd_pr__res_high_po w=0.69 l=62
XRA4 A3 A4 VSS sky130_fd_pr__res_high_po w=0.69 l=62
XRA5 A4 A5 VSS sky130_fd_pr__res_high_po w=0.69 l=62
XRA6 A5 A6 VSS sky130_fd_pr__res_high_po w=0.69 l=62
XRA7 A6 A7 VSS sky130_fd_pr__res_high_po w=0.69 l=62
XRA8 A7 A8 VSS sky130_fd_pr__res_high_po w=0.69 l=62
XRA9 A8 A9 VSS sky130_fd_pr__res_high_po w=0.69 l=62
XRA10 A9 A10 VSS sky130_fd_pr__res_high_po w=0.69 l=62
XRA11 A10 A11 VSS sky130_fd_pr__res_high_po w=0.69 l=62
XRA12 A11 A12 VSS sky130_fd_pr__res_high_po w=0.69 l=62
XRA13 A12 A13 VSS sky130_fd_pr__res_high_po w=0.69 l=62
XRA14 A13 A14 VSS sky130_fd_pr__res_high_po w=0.69 l=62
XRA15 A14 A15 VSS sky130_fd_pr__res_high_po w=0.69 l=62
XRA16 A15 A16 VSS sky130_fd_pr__res_high_po w=0.69 l=62
XRA17 A16 A17 VSS sky130_fd_pr__res_high_po w=0.69 l=62
XRA18 A17 A18 VSS sky130_fd_pr__res_high_po w=0.69 l=62
XRA19 A18 A19 VSS sky130_fd_pr__res_high_po w=0.69 l=62
XRA20 A19 A20 VSS sky130_fd_pr__res_high_po w=0.69 l=62
XRA21 A20 A21 VSS sky130_fd_pr__res_high_po w=0.69 l=62
XRA22 A21 A22 VSS sky130_fd_pr__res_high_po w=0.69 l=62
XRA23 A22 H VSS sky130_fd_pr__res_high_po w=0.69 l=62
XRB1 H B1 VSS sky130_fd_pr__res_high_po w=0.69 l=62
XRB2 B1 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=62

* hysteresis switch across Rb, on while BAD is high
* About 1 kOhm against Rb's 60 kOhm, which moves the rising threshold 0.03 %.
XHYS H BAD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* comparator, TAP against VREF
* Two wide long fingers a side for matching. Low-threshold devices keep CS at
* 0.3 V or more for the tail stack. O1 rises as TAP rises past VREF, and
* rests at CS, 0.3 to 0.4 V, when empty.
XC1A D1 TAP CS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XC1B D1 TAP CS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XC2A O1 VREF CS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XC2B O1 VREF CS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* mirror load, long for matching, low threshold for headroom at VIN 1.5 V
XL1 D1 D1 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL2 O1 D1 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tail, a quarter unit, switch at its top
* Four unit fingers in series on the IBIAS diode's gate carry 0.5 uA. The
* switch opens the tail in power-down.
XTS CS PDB T1D VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT1 T1D IBIAS T2D VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT2 T2D IBIAS T3D VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT3 T3D IBIAS T4D VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT4 T4D IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PDB for the tail switch, minimum inverter on VIN
XPDN PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPDP PDB PD VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* filter capacitor on O1, one 27 um unit of the core's arrays, about 1.5 pF
XCF O1 VSS sky130_fd_pr__cap_mim_m3_1 w=27 l=27

* discharge of O1 in power-down, so that PG starts not good
XDIS O1 PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* BAD, high while O1 is low
* Long weak devices, since O1 moves slowly and their shoot-through would
* otherwise draw from VIN for the whole filter delay. The low-threshold PMOS
* pulls BAD up from VIN 0.9 V with O1 empty.
XIN BAD O1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP BAD O1 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output pull-down, gated from VIN
* Low threshold and w=2 so that PG sinks 10 uA at under 0.1 V from VIN 0.9 V.
XPGN PG BAD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output pull-up from VOUT, body on VIN, the higher rail
XPGP PG BAD VOUT VIN sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* GOOD, high while O1 is full, and an NMOS beside XPGP
* With its gate at 0 V the PMOS alone lets PG fall only to its threshold when
* VOUT collapses, so PG stayed near 1 V for the whole filter delay. The NMOS
* takes PG down with VOUT.
XGN GOOD BAD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGP GOOD BAD VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPGF PG GOOD VOUT VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends nagel_pgood
