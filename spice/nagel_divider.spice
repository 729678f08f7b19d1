* NAGEL divider and compensation

.subckt nagel_divider VSENSE TOP BOT FB VOUT GATE VSS PDB

* R1, two 30 kOhm units from VSENSE to TOP, the top of the trim string
* 62 um at 0.69 um wide is 90 squares at 325 Ohm a square, plus the heads
XR1A VSENSE R1M VSS sky130_fd_pr__res_high_po w=0.69 l=62
XR1B R1M TOP VSS sky130_fd_pr__res_high_po w=0.69 l=62

* R2, six units from BOT, the foot of the trim string, to VSS
XR2A BOT R2M1 VSS sky130_fd_pr__res_high_po w=0.69 l=62
XR2B R2M1 R2M2 VSS sky130_fd_pr__res_high_po w=0.69 l=62
XR2C R2M2 R2M3 VSS sky130_fd_pr__res_high_po w=0.69 l=62
XR2D R2M3 R2M4 VSS sky130_fd_pr__res_high_po w=0.69 l=62
XR2E R2M4 R2M5 VSS sky130_fd_pr__res_high_po w=0.69 l=62
XR2F R2M5 FOOT VSS sky130_fd_pr__res_high_po w=0.69 l=62

* foot switch, open in power-down
* about 70 Ohm, which adds 0.04 % to R2. L 0.18 um keeps it out of the shortest
* bin, whose Eta0 is negative at ff.
XFOOT FOOT PDB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.18 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Cf from VSENSE to FB, four 27 um units, 5.9 pF
* It spans R1, the string above the tap and the tree, so FB follows a fast VOUT
* edge without the tree's delay. Top plate on FB keeps the bottom plate's
* substrate load off the high-impedance node.
XCF1 FB VSENSE sky130_fd_pr__cap_mim_m3_1 w=27 l=27
XCF2 FB VSENSE sky130_fd_pr__cap_mim_m3_1 w=27 l=27
XCF3 FB VSENSE sky130_fd_pr__cap_mim_m3_1 w=27 l=27
XCF4 FB VSENSE sky130_fd_pr__cap_mim_m3_1 w=27 l=27

* Cc from GATE to VOUT, eight units, 11.8 pF
* top plate on GATE, bottom plate on the stiff VOUT
XCC1 GATE VOUT sky130_fd_pr__cap_mim_m3_1 w=27 l=27
XCC2 GATE VOUT sky130_fd_pr__cap_mim_m3_1 w=27 l=27
XCC3 GATE VOUT sky130_fd_pr__cap_mim_m3_1 w=27 l=27
XCC4 GATE VOUT sky130_fd_pr__cap_mim_m3_1 w=27 l=27
XCC5 GATE VOUT sky130_fd_pr__cap_mim_m3_1 w=27 l=27
XCC6 GATE VOUT sky130_fd_pr__cap_mim_m3_1 w=27 l=27
XCC7 GATE VOUT sky130_fd_pr__cap_mim_m3_1 w=27 l=27
XCC8 GATE VOUT sky130_fd_pr__cap_mim_m3_1 w=27 l=27

.ends nagel_divider
