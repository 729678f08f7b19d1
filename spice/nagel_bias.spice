* NAGEL bias

.subckt nagel_bias VIN VSS IBIAS VOUT BP BPC BNC BN REL PD PDB

* Junction areas assume 0.29 um of diffusion on each side of a gate.
* Every current ratio is a count of whole unit fingers of one width and length,
* so each mirror stays inside one model bin. NMOS unit w=4 l=2 carries 2 uA,
* PMOS unit w=8 l=2.5 carries 1 uA.

* input diode, 2 uA from IBIAS, one NMOS unit
XNI IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PMOS source gate, plain diode of two PMOS units
* Every leg hangs off IBIAS alone, so the block has no zero-current state and needs no start-up.
XN1 N1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS1 BP PDB N1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP1A BP BP VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=2.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XP1B BP BP VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=2.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* PMOS cascode gate, self-biased stack
* XP2 runs in triode and sets the drop left for the folding sources and the
* injectors, and XP2C copies the density of the cascodes.
* A plain long diode put BPC at 0.05 V at slow_cold and gave the sources 0.3 V.
XN2 N2 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS2 BPC PDB N2 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP2 PS2 BPC VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=2.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP2C BPC BPC PS2 VIN sky130_fd_pr__pfet_01v8 w=13 l=0.5 ad=3.77 as=3.77 pd=26.58 ps=26.58

* NMOS sink gate, wide-swing cascode diode of one NMOS unit
XP3A PS3 BP VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=2.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XP3B PS3 BP VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=2.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XP3C BN BPC PS3 VIN sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XN3C BN BNC NS3 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN3 NS3 BN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* NMOS cascode gate, long diode
* W/L 1/8 puts BNC about 0.3 V above the cascodes' gate-source voltage
XP4A PS4 BP VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=2.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XP4B PS4 BP VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=2.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XP4C BNC BPC PS4 VIN sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNB BNC BNC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bleed, 50 uA from VOUT, 25 NMOS units
* keeps 55 uA in the pass device, so its output pole stays near 1 MHz at 125 C
XNL NSL BN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 m=25 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNLC VOUT BNC NSL VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=25 ad=1.16 as=1.16 pd=8.58 ps=8.58

* power-down clamps
* The series switches XS1 and XS2 open the two legs that IBIAS feeds, so no
* mirror carries current while BP and BPC sit at VIN and BN and BNC at VSS.
XKP BP PDB VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKPC BPC PDB VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKN BN PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKNC BNC PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output discharge in power-down, 0.44 mA at 1.2 V at typical
XDIS VOUT PD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* overshoot sink, 35 unit fingers that copy the amplifier's REL diode
XNR VOUT REL VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=35 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends nagel_bias
