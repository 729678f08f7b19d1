* NAGEL error amplifier

.subckt nagel_ea VIN VSS REF FB OUT ADPT BP BPC BNC BN REL PDB

* Junction areas assume 0.29 um of diffusion on each side of a gate.
* Every current ratio is a count of whole unit fingers of one width and length,
* as in nagel_bias. NMOS unit w=4 l=2 carries 2 uA, PMOS unit w=8 l=2.5 1 uA.
* Fingers whose mismatch sets the offset or a threshold are repeated instances,
* because copies made with m share one mismatch draw.

* input pair, weak inversion at 2 uA a side
* 40 um2 a device keeps the pair's offset near 1.6 mV sigma, and no degeneration
XM1 F1 REF TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XM2 F2 FB TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* tail, 4 uA, two NMOS units
XMTA TAIL BN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTB TAIL BN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* folding sources, 5 uA each, five PMOS units
* 100 um2 a device for matching, W/L 16 for a low saturation voltage at the gate ceiling
XM3A F1 BP VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=2.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM3B F1 BP VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=2.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM3C F1 BP VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=2.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM3D F1 BP VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=2.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM3E F1 BP VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=2.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM4A F2 BP VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=2.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM4B F2 BP VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=2.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM4C F2 BP VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=2.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM4D F2 BP VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=2.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM4E F2 BP VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=2.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* PMOS cascodes, 3 uA each
* OUT is on the REF side, so OUT rises when FB rises above REF
* W/L 80 keeps the folding nodes low enough for the sources with 8 uA at 10 mA load
XM5 OUT BPC F1 VIN sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XM6 X BPC F2 VIN sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58

* cascoded NMOS mirror load, 64 um2 a device
* W/L 4 leaves 50 mV above saturation with 8 uA at 10 mA load, and GATE reaches 0.35 V at slow_cold
XM7 OUT BNC Y1 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM8 X BNC Y2 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM9 Y1 X VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM10 Y2 X VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58

* adaptive bias, sense current into a four-finger diode
* L 1.01 um rather than 1 um, since ngspice puts an exact 1 um in the shorter
* bin, whose Eta0 is negative at ss.
* The 1:250 sense finger gives 49 to 56 uA at 10 mA load, more than 1:250 since its
* drain sits at ADPT, 0.7 to 0.8 V, rather than at VOUT. A quarter goes into the tail
* and a quarter into each folding node, so each folded branch gains half of what
* the tail gains and none starves.
XMAA ADPT ADPT VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1.01 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMAB ADPT ADPT VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1.01 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMAC ADPT ADPT VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1.01 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMAD ADPT ADPT VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1.01 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMAT TAIL ADPT VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1.01 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMAN PA ADPT VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1.01 ad=1.16 as=1.16 pd=8.58 ps=8.58

* injectors, eight fingers a side, W/L 64 so they stay saturated with 0.2 V
* across them at 10 uA
* A trim at 1 mA leaves the injectors' mismatch at 10 mA. Four l=0.5 fingers,
* 16 um2 a side, let it move VOUT by up to 5.2 mV over 40 samples at slow_cold,
* and eight l=1 fingers, 64 um2 a side, by up to 3.0 mV.
XMAPA PA PA VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMAPB PA PA VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMAPC PA PA VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMAPD PA PA VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMAPE PA PA VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMAPF PA PA VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMAPG PA PA VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMAPH PA PA VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMA3A F1 PA VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMA3B F1 PA VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMA3C F1 PA VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMA3D F1 PA VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMA3E F1 PA VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMA3F F1 PA VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMA3G F1 PA VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMA3H F1 PA VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMA4A F2 PA VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMA4B F2 PA VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMA4C F2 PA VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMA4D F2 PA VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMA4E F2 PA VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMA4F F2 PA VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMA4G F2 PA VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMA4H F2 PA VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* large-error detector, a second pair on a 14 uA tail of seven NMOS units
* The pair is 1.01 um long for the same reason as the adaptive-bias fingers.
* Each side works against an 8 uA source of eight PMOS units, so its drain falls
* only once that side takes more than 57% of the tail. The excess then flows in a
* diode and is mirrored, so the release and the boost are proportional to the
* error. A comparator here chattered against the sink. A trip at 71% held the
* pull-up off until 47 mV of error at FB at slow_hot, and recovery took 2.07 us.
XR1 RD FB RT VSS sky130_fd_pr__nfet_01v8 w=32 l=1.01 ad=9.28 as=9.28 pd=64.58 ps=64.58
XR2 RU REF RT VSS sky130_fd_pr__nfet_01v8 w=32 l=1.01 ad=9.28 as=9.28 pd=64.58 ps=64.58
XRTA RT BN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRTB RT BN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRTC RT BN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRTD RT BN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRTE RT BN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRTF RT BN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRTG RT BN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* release on overshoot, FB side
* XRU lifts OUT at 8 times the excess, XRM hands 4 times the excess to REL.
* The mirror unit is w=2 l=0.5, 1 um2 a finger, so RD follows the error. With
* w=8 fingers RD lagged, the pull-up went on lifting GATE after the overshoot had
* passed, and VOUT dipped 14 mV under its final value after a 0.2 mA step.
* The 0.06 um2 diodes of the first cut spread the sink 21 times over 40 samples.
XRKA RD BP VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=2.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRKB RD BP VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=2.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRKC RD BP VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=2.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRKD RD BP VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=2.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRKE RD BP VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=2.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRKF RD BP VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=2.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRKG RD BP VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=2.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRKH RD BP VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=2.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRD RD RD VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRU OUT RD VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=0.5 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRM REL RD VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=0.5 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* release output, the diode that the overshoot sink mirrors
* XRS holds REL at VSS with one NMOS unit, 2 uA, and pulls it down fast once the
* excess falls below 0.5 uA. 0.35 uA at slow_cold let the sink linger into a dip.
XRN REL REL VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRS REL BN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* boost on undershoot, REF side
* XRP pulls OUT down at 12 times the excess above 0.5 uA, since the amplifier alone
* sinks only its tail
XRK2A RU BP VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=2.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRK2B RU BP VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=2.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRK2C RU BP VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=2.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRK2D RU BP VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=2.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRK2E RU BP VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=2.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRK2F RU BP VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=2.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRK2G RU BP VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=2.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRK2H RU BP VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=2.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRD2 RU RU VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRM2 BD RU VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=0.5 m=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRN2 BD BD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRS2 BD BN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRP OUT BD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=3 ad=0.58 as=0.58 pd=4.58 ps=4.58

* current limit, a quarter of the sense current against 20 PMOS units
* XLC copies one ADPT finger, so LD falls once the sense finger carries more
* than 80 uA, which it reaches near 16.5 mA at slow_cold and 15.3 mA at fast.
* The units are separate instances so that the threshold averages their mismatch.
XLC LD ADPT VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1.01 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLTA LD BP VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=2.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XLTB LD BP VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=2.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XLTC LD BP VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=2.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XLTD LD BP VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=2.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XLTE LD BP VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=2.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XLTF LD BP VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=2.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XLTG LD BP VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=2.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XLTH LD BP VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=2.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XLTI LD BP VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=2.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XLTJ LD BP VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=2.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XLTK LD BP VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=2.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XLTL LD BP VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=2.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XLTM LD BP VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=2.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XLTN LD BP VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=2.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XLTO LD BP VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=2.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XLTP LD BP VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=2.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XLTQ LD BP VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=2.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XLTR LD BP VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=2.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XLTS LD BP VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=2.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XLTT LD BP VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=2.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* limit pull-up, 32 times the excess, 8 times the sense current's excess
* About 12 uA of excess sense current outweighs the 100 uA that the amplifier
* and the boost sink from GATE while VOUT is collapsed. At 16 copies a 1 Ohm
* short drew 37.6 mA at fast, and at 32 it draws 33 mA.
* W/L 1/0.35 keeps LD's pole above the clamp loop's crossover. With w=2 l=0.5
* a 10 uA step into GATE in a short overshot by 71 % at fast, and l=0.18 leaked
* enough at fast to pull VOUT 1.4 mV low at 10 uA.
XLD LD LD VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLU OUT LD VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.35 m=32 ad=0.29 as=0.29 pd=2.58 ps=2.58

* start-up hold on OUT
* XCL holds OUT, the pass gate, at VIN until one PMOS unit has charged CT to
* within a threshold of VIN, about 2 us after the bias comes up. The NMOS bias
* needs 1.5 us to charge its gates, and on a 1 us supply ramp the pass gate lagged
* VIN by 0.45 V through Cc, so VOUT rose to 1.8 V at fast. CT rests at VIN, where
* XCL is off. XCL is a low-threshold device, so it also holds OUT on a return from
* a power cycle while CT still sits near 0.55 V. At w=2 it lost to the amplifier
* there (1.32 V on the extracted core), and at l=0.5 it leaked enough at fast to
* move VOUT by 4.6 mV at 10 uA.
XCT CT BP VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=2.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCTC CT VSS sky130_fd_pr__cap_mim_m3_1 w=27 l=27
XCL OUT CT VIN VIN sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* start-up hold reset
* CT keeps a PMOS threshold after VIN goes away, and a 2 us power cycle then
* gave 1.54 V. XCR empties CT while the NMOS bias is down. XUPA to XUPL lift CR
* from VIN against one NMOS unit on BN, so CR falls once BN is up. Twelve
* pfet_01v8 w=0.42 l=8 in series, twice the lockout's O1 leaker, so a fading
* bias asserts PD first and the hold resets only after. Four l=5 devices reset
* the hold at 0.75 uA of IBIAS while the lockout still reported the bias good,
* and six l=8 still reset it first at fast.
* In power-down XPR lifts CR at once, so CT is empty before a wake-up.
XUPA UP1 VSS VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XUPB UP2 VSS UP1 VIN sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XUPC UP3 VSS UP2 VIN sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XUPD UP4 VSS UP3 VIN sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XUPE UP5 VSS UP4 VIN sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XUPF UP6 VSS UP5 VIN sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XUPG UP7 VSS UP6 VIN sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XUPH UP8 VSS UP7 VIN sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XUPI UP9 VSS UP8 VIN sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XUPJ UP10 VSS UP9 VIN sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XUPK UP11 VSS UP10 VIN sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XUPL CR VSS UP11 VIN sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDN CR BN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPR CR PDB VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCR CT CR VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends nagel_ea
