* NAGEL bias

.subckt nagel_bias VIN VSS IBIAS VOUT BP BPC BNC BN REL

* input diode, 2 uA from IBIAS
* W/L 2 at 2 uA sets the NMOS current density of every mirror
XNI IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PMOS source gate, plain diode fed straight from the input
* every leg hangs off IBIAS alone, so the block has no zero-current state
XN1 BP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP1 BP BP VIN VIN sky130_fd_pr__pfet_01v8 w=16 l=2.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

* PMOS cascode gate, self-biased stack
* the top device runs in triode and drops about 0.15 V, so BPC tracks the
* cascodes' own gate-source voltage with that much room left for the sources
XN2 BPC IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP2 PS2 BPC VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=2.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP2C BPC BPC PS2 VIN sky130_fd_pr__pfet_01v8 w=13 l=0.5 ad=3.77 as=3.77 pd=26.58 ps=26.58

* NMOS sink gate, wide-swing cascode diode
XP3 PS3 BP VIN VIN sky130_fd_pr__pfet_01v8 w=16 l=2.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XP3C BN BPC PS3 VIN sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XN3C BN BNC NS3 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN3 NS3 BN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* NMOS cascode gate, long diode
XP4 PS4 BP VIN VIN sky130_fd_pr__pfet_01v8 w=16 l=2.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XP4C BNC BPC PS4 VIN sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNB BNC BNC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bleed, 40 uA from VOUT at 20 times the unit density
* keeps 55 uA in the pass device so its output pole stays near 1 MHz at 125 C
XNL NSL BN VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=2 ad=23.2 as=23.2 pd=160.6 ps=160.6
XNLC VOUT BNC NSL VSS sky130_fd_pr__nfet_01v8 w=100 l=0.5 ad=23.2 as=23.2 pd=160.6 ps=160.6

* overshoot sink, 200 times the release detector's excess current
XNR VOUT REL VSS VSS sky130_fd_pr__nfet_01v8 w=42 l=0.15 ad=12.2 as=12.2 pd=84.6 ps=84.6

.ends nagel_bias
