* NAGEL error amplifier

.subckt nagel_ea VIN VSS REF FB OUT ADPT BP BPC BNC BN REL

* Junction areas assume 0.29 um of diffusion on each side of a gate.

* input pair, weak inversion at 2 uA a side
* 40 um2 a device keeps the pair's offset near 1.6 mV sigma, and no degeneration
XM1 F1 REF TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XM2 F2 FB TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* tail, 4 uA at twice the unit
XMT TAIL BN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* folding sources, 5 uA each
* 100 um2 a device for matching, W/L 16 for a low saturation voltage at the gate ceiling
XM3 F1 BP VIN VIN sky130_fd_pr__pfet_01v8 w=40 l=2.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XM4 F2 BP VIN VIN sky130_fd_pr__pfet_01v8 w=40 l=2.5 ad=11.6 as=11.6 pd=80.58 ps=80.58

* PMOS cascodes, 3 uA each
* OUT is on the REF side, so OUT rises when FB rises above REF
XM5 OUT BPC F1 VIN sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM6 X BPC F2 VIN sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* cascoded NMOS mirror load, 50 um2 a device
* W/L 2 at 3 uA leaves about 0.1 V saturation, so GATE reaches 0.35 V at slow_cold
XM7 OUT BNC Y1 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM8 X BNC Y2 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM9 Y1 X VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM10 Y2 X VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* adaptive bias, sense current into a diode
* 1:1 into the tail and 1:1 into each folding node, so each folded branch gains
* half the sense current and none starves. The sense finger gives 15 to 18 uA at
* 10 mA load, above 1:1000 since its drain sits lower than VOUT.
XMA ADPT ADPT VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMAT TAIL ADPT VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMAN PA ADPT VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMAP PA PA VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMA3 F1 PA VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMA4 F2 PA VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* large-error detector, a second pair on a 12 uA tail
* Each side works against an 8.4 uA source, so its drain falls only once that side
* takes more than 70% of the tail, about 22 mV of error at FB at -40 C and 39 mV at
* 125 C. The excess then flows in a diode and is mirrored, so the release and the
* boost are proportional to the error. A comparator here chattered against the
* sink. 70% rather than 62.5%, because bias-mirror mismatch tripped the boost at
* rest in 2 of 40 samples at slow_cold.
XR1 RD FB RT VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XR2 RU REF RT VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XRT RT BN VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58

* release on overshoot, FB side
* Every mirror uses whole unit fingers with m, so each ratio stays in one model bin.
* The 0.06 um2 diodes of the first cut spread the sink 21 times over 40 samples.
* XRU lifts OUT at 6 times the excess, XRM hands the excess to REL.
XRK RD BP VIN VIN sky130_fd_pr__pfet_01v8 w=67.2 l=2.5 ad=19.49 as=19.49 pd=134.98 ps=134.98
XRD RD RD VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRU OUT RD VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=0.5 m=6 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRM REL RD VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* release output, the diode that the overshoot sink mirrors
* XRS holds REL at VSS at rest with 0.5 uA
XRN REL REL VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRS REL BN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* boost on undershoot, REF side
* XRP pulls OUT down at 10 times the excess, since the amplifier alone sinks only its tail
XRK2 RU BP VIN VIN sky130_fd_pr__pfet_01v8 w=67.2 l=2.5 ad=19.49 as=19.49 pd=134.98 ps=134.98
XRD2 RU RU VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRM2 BD RU VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRN2 BD BD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRS2 BD BN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRP OUT BD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=10 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends nagel_ea
