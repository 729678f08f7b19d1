* Headroom stand-in with set margins

* Kit device stand-ins on level 1 models, VT 0.45 V for PMOS and 0.4 V for NMOS.
* With no body effect the saturation voltage is |VGS| - |VT|.
.subckt sky130_fd_pr__pfet_01v8 D G S B w=1 l=1
msky130_fd_pr__pfet_01v8 D G S B pmos_level1 w={w * 1u} l={l * 1u}
+ ad={w * 0.29p} as={w * 0.29p} pd={(2 * w + 0.58) * 1u} ps={(2 * w + 0.58) * 1u}
.model pmos_level1 pmos level=1 vto=-0.45 kp=50u
.ends sky130_fd_pr__pfet_01v8

.subckt sky130_fd_pr__nfet_01v8 D G S B w=1 l=1
msky130_fd_pr__nfet_01v8 D G S B nmos_level1 w={w * 1u} l={l * 1u}
+ ad={w * 0.29p} as={w * 0.29p} pd={(2 * w + 0.58) * 1u} ps={(2 * w + 0.58) * 1u}
.model nmos_level1 nmos level=1 vto=0.4 kp=150u
.ends sky130_fd_pr__nfet_01v8

* bias lines, each held by a resistor
.subckt nagel_bias VIN VSS IBIAS VOUT BP BPC BNC BN REL PD PDB
RIBIAS IBIAS VSS 300k
RBP BP VSS 1meg
RBPC BPC VSS 1meg
RBNC BNC VSS 1meg
RBN BN VSS 1meg
RREL REL VSS 1meg
.ends nagel_bias

* TOP is 3/4 of VSENSE and draws nothing, and BOT is held by a resistor
.subckt nagel_divider VSENSE TOP BOT FB VOUT GATE VSS PDB
ETOP TOP VSS VSENSE VSS 0.75
RBOT BOT VSS 1meg
.ends nagel_divider

* FB follows TOP, whatever the code
.subckt nagel_trim VIN VSS VREF TOP BOT FB TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
EFB FB VSS TOP VSS 1
.ends nagel_trim

* VOUT is 1.2 V behind 10 Ohm, and SENSE is 100 Ohm x the load current,
* so ADPT reads 1 mV, 0.1 V and 1 V at the three loads.
.subckt nagel_pass VIN GATE VOUT SENSE
VSOURCE SOURCE 0 1.2
VMETER SOURCE DRAIN 0
ROUT DRAIN VOUT 10
HSENSE SENSE 0 VMETER 100
.ends nagel_pass

* Every listed device has its terminals on ideal sources. The PMOS sit 0.6 V
* from source to gate, so VDSAT is 0.15 V, and the NMOS 0.5 V, so VDSAT is
* 0.1 V. Each drain adds the margin, fixed or set by ADPT at the three loads.
* The least margin is XMA3A at 10 uA, XM5 at 1 mA and XM9 at 10 mA.
.subckt nagel_ea VIN VSS REF FB OUT ADPT BP BPC BNC BN REL PDB

* rails of the stand-in devices
VTOP TOP VSS 1.8
VPGATE PGATE VSS 1.2
VNGATE NGATE VSS 0.5

* PMOS drains, 1.65 V less the margin
VD3A D3A VSS 1.35
VD4A D4A VSS 1.4
BDA3A DA3A VSS V = 1.65 - pwl(V(ADPT), 0.001, 0.07, 0.1, 0.12, 1, 0.2)
VDA4A DA4A VSS 1.33
BD5 D5 VSS V = 1.65 - pwl(V(ADPT), 0.001, 0.18, 0.1, 0.09, 1, 0.16)
VD6 D6 VSS 1.39

* NMOS drains, 0.1 V plus the margin
VD7 D7 VSS 0.34
VD8 D8 VSS 0.25
BD9 D9 VSS V = 0.1 + pwl(V(ADPT), 0.001, 0.2, 0.1, 0.14, 1, 0.04)
VD10 D10 VSS 0.5

XM3A D3A PGATE TOP TOP sky130_fd_pr__pfet_01v8 w=8 l=2.5
XM4A D4A PGATE TOP TOP sky130_fd_pr__pfet_01v8 w=8 l=2.5
XMA3A DA3A PGATE TOP TOP sky130_fd_pr__pfet_01v8 w=8 l=0.5
XMA4A DA4A PGATE TOP TOP sky130_fd_pr__pfet_01v8 w=8 l=0.5
XM5 D5 PGATE TOP TOP sky130_fd_pr__pfet_01v8 w=40 l=0.5
XM6 D6 PGATE TOP TOP sky130_fd_pr__pfet_01v8 w=40 l=0.5
XM7 D7 NGATE VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5
XM8 D8 NGATE VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5
XM9 D9 NGATE VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4
XM10 D10 NGATE VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4

* VIN - OUT is 0.3, 0.5 and 0.9 V at the three loads
BOUT OUT VSS V = V(VIN) - pwl(V(ADPT), 0.001, 0.3, 0.1, 0.5, 1, 0.9)
.ends nagel_ea

* enable, holding the blocks on
.subckt nagel_enable VIN VSS EN VREF IBIAS PD PDB
RPD PD VSS 1meg
RPDB PDB VIN 1meg
.ends nagel_enable

* power-good, PG held low
.subckt nagel_pgood VIN VSS VOUT VREF IBIAS PD PG
RPG PG VSS 1meg
.ends nagel_pgood
