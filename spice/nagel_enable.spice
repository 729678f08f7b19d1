* NAGEL enable, under-voltage lockout and bias-loss detector

.subckt nagel_enable VIN VSS EN VREF IBIAS PD PDB

* Junction areas assume 0.29 um of diffusion on each side of a gate.
* PD is high (power-down) while EN is low, while VIN is under the threshold, and
* while the tail mirrored from IBIAS carries nothing. PDB is its complement.
* Everything sits on VIN, so both swing rail to rail. With EN low only the EN
* comparator's quarter-unit tail draws current, about 0.45 uA. The divider and
* the lockout's tail are switched off, and every leaker sits at a rail.

* EN comparator, EN against VREF
* EN reaches only gates and the pull-down, so no level of EN draws crowbar
* current, and 1.2 V logic clears the threshold as well as VIN logic does.
* Low-threshold pair in weak inversion, 5 um2 a device. The rising threshold
* sits some 90 mV under its 1.0 V limit, so offset hardly matters. O1E on the EN
* side falls when EN is above VREF.
XEC1 O1E EN ECS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XEC2 ED2 VREF ECS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* hysteresis, two more EN devices switched onto O1E while enabled
* With three EN devices against one, EN falls back through VREF less
* n Vt ln 3, about 30 mV at -40 C and 50 mV at 125 C.
XEC3 EH EN ECS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XEC4 EH EN ECS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XEHS O1E ENI EH VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* low-threshold PMOS mirror load, diode on the VREF side
XEL2 ED2 ED2 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XEL1 O1E ED2 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* tail, a quarter unit, four NMOS unit fingers in series, about 0.45 uA
* It has no switch, since the comparator must see EN rise in power-down, and
* its current counts in the power-down current.
XETA ECS IBIAS ET1 VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XETB ET1 IBIAS ET2 VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XETC ET2 IBIAS ET3 VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XETD ET3 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* second stage, O2E high while EN is high, as in the lockout below
XECS O2E O1E VIN VIN sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XEDN1 O2E O1E EDN1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XEDN2 EDN1 O1E VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ENB, high while EN is low
XEBN ENB O2E VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XEBP ENB O2E VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* EN pull-down, a quarter unit, so an open EN means off
XEPA EN IBIAS EP1 VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XEPB EP1 IBIAS EP2 VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XEPC EP2 IBIAS EP3 VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XEPD EP3 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ENI, high while enabled, gates the lockout's tail switch and the hysteresis
XEN ENI ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XEP ENI ENB VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* under-voltage divider, UVTOP - Rt - TAP - Ra - H - Rb - VSS, 10:18:4 units
* 32 units of the divider's own 30 kOhm size, 0.96 MOhm, 1.9 uA at 1.8 V. Equal
* units keep the ratio. Rising threshold 0.9 V x 28/18 = 1.40 V (Rb shorted by
* XHYS while UV is high), falling 0.9 V x 32/22 = 1.31 V.
XRT1 UVTOP S1 VSS sky130_fd_pr__res_high_po w=0.69 l=62
XRT2 S1 S2 VSS sky130_fd_pr__res_high_po w=0.69 l=62
XRT3 S2 S3 VSS sky130_fd_pr__res_high_po w=0.69 l=62
XRT4 S3 S4 VSS sky130_fd_pr__res_high_po w=0.69 l=62
XRT5 S4 S5 VSS sky130_fd_pr__res_high_po w=0.69 l=62
XRT6 S5 S6 VSS sky130_fd_pr__res_high_po w=0.69 l=62
XRT7 S6 S7 VSS sky130_fd_pr__res_high_po w=0.69 l=62
XRT8 S7 S8 VSS sky130_fd_pr__res_high_po w=0.69 l=62
XRT9 S8 S9 VSS sky130_fd_pr__res_high_po w=0.69 l=62
XRT10 S9 TAP VSS sky130_fd_pr__res_high_po w=0.69 l=62
XRA1 TAP S11 VSS sky130_fd_pr__res_high_po w=0.69 l=62
XRA2 S11 S12 VSS sky130_fd_pr__res_high_po w=0.69 l=62
XRA3 S12 S13 VSS sky130_fd_pr__res_high_po w=0.69 l=62
XRA4 S13 S14 VSS sky130_fd_pr__res_high_po w=0.69 l=62
XRA5 S14 S15 VSS sky130_fd_pr__res_high_po w=0.69 l=62
XRA6 S15 S16 VSS sky130_fd_pr__res_high_po w=0.69 l=62
XRA7 S16 S17 VSS sky130_fd_pr__res_high_po w=0.69 l=62
XRA8 S17 S18 VSS sky130_fd_pr__res_high_po w=0.69 l=62
XRA9 S18 S19 VSS sky130_fd_pr__res_high_po w=0.69 l=62
XRA10 S19 S20 VSS sky130_fd_pr__res_high_po w=0.69 l=62
XRA11 S20 S21 VSS sky130_fd_pr__res_high_po w=0.69 l=62
XRA12 S21 S22 VSS sky130_fd_pr__res_high_po w=0.69 l=62
XRA13 S22 S23 VSS sky130_fd_pr__res_high_po w=0.69 l=62
XRA14 S23 S24 VSS sky130_fd_pr__res_high_po w=0.69 l=62
XRA15 S24 S25 VSS sky130_fd_pr__res_high_po w=0.69 l=62
XRA16 S25 S26 VSS sky130_fd_pr__res_high_po w=0.69 l=62
XRA17 S26 S27 VSS sky130_fd_pr__res_high_po w=0.69 l=62
XRA18 S27 H VSS sky130_fd_pr__res_high_po w=0.69 l=62
XRB1 H S29 VSS sky130_fd_pr__res_high_po w=0.69 l=62
XRB2 S29 S30 VSS sky130_fd_pr__res_high_po w=0.69 l=62
XRB3 S30 S31 VSS sky130_fd_pr__res_high_po w=0.69 l=62
XRB4 S31 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=62

* top switch, opens the divider while EN is low
* At the top rather than the foot, TAP rests at VSS in power-down and always
* approaches the threshold from below once EN rises. With a foot switch TAP
* rested at VIN, and an EN edge inside the hysteresis window could latch on.
XTOP UVTOP ENB VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* hysteresis switch across Rb, on while UV reports a fault
XHYS H UV VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* comparator, TAP against VREF
* low-threshold pair in weak inversion, 20 um2 a side in two 10 um fingers,
* drawn as a quad; offset 5 mV sigma at VIN over 40 samples. O1 on the TAP side
* falls when TAP is above VREF.
XC1A O1 TAP CS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XC1B O1 TAP CS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XC2A D2 VREF CS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XC2B D2 VREF CS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* low-threshold PMOS mirror load, diode on the VREF side. pfet_01v8 w=8 l=2.5
* needs 1.21 V at 1 uA at slow_cold, which left the pair no drain voltage at the
* 1.31 V threshold; this one needs 0.69 V.
XL2 D2 D2 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XL1 O1 D2 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* tail, one 2 uA NMOS unit on the IBIAS diode's gate, switch in its drain
XTS CS ENI TD VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT TD IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* O1 leaker, six pfet_01v8 w=0.42 l=8 in series, gate at VSS
* 0.08 uA at slow_cold to 0.36 uA at fast. It beats the 10 to 18 nA that the
* tail copies with the IBIAS source absent (100 MOhm into the diode), so O1
* goes to VIN when the tail carries nothing. Its current flows in the tail, so it
* costs no supply current; it shifts the threshold by a few mV.
XLK1 LK1 VSS VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLK2 LK2 VSS LK1 VIN sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLK3 LK3 VSS LK2 VIN sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLK4 LK4 VSS LK3 VIN sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLK5 LK5 VSS LK4 VIN sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLK6 O1 VSS LK5 VIN sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* second stage: low-threshold PMOS common source, O2 high when VIN is above the threshold
XCS O2 O1 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* O2 pull-down, two nfet_01v8 w=0.42 l=8 in series gated by O1, not by VIN:
* one w=0.42 l=8 with its gate at VIN carries 7 uA at typical, so an always-on
* leaker of 0.1 uA would take some 40 in series. Gated by O1 it carries 3.5 uA
* when O1 sits at VIN (fault, no bias) and only nanoamperes when O1 is low.
XDN1 O2 O1 DN1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDN2 DN1 O1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* UV, high for under-voltage or no bias
* low-threshold pull-up, so UV follows VIN from about 0.5 V on a 1 us power-up
XUVN UV O2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUVP UV O2 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PDB = NOR(ENB, UV), drives 0.5 pF
* PMOS at l=0.3, out of the bin whose Eta0 is negative at ss
XNA PDB ENB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNB PDB UV VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPA NP ENB VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPB PDB UV NP VIN sky130_fd_pr__pfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58

* PD = NOT PDB, drives 0.5 pF
* XOP2, low-threshold, holds PD near VIN below the threshold of XOP on a 1 us
* power-up (PD fell to 0.3 V at 0.9 V VIN at slow_cold without it). It does not
* hold PD on a 100 us ramp, where PD still falls to 0 V for 3 to 7 us while the
* comparator's bias comes up. Its leakage at fast is 0.03 uA.
XON PD PDB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XOP PD PDB VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
XOP2 PD PDB VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends nagel_enable
