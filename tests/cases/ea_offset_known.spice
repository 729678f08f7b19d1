* Amplifier offset stand-in

.subckt nagel_bias VIN VSS IBIAS VOUT BP BPC BNC BN REL PD PDB
RIBIAS IBIAS VSS 300k
.ends nagel_bias

* REF draws 1 uA, so the pin sits 10 mV under the 0.9 V source.
* OUT is REF + 3 mV, with a ring of amplitude ring_amplitude at 1 MHz set by .param.
.subckt nagel_ea VIN VSS REF FB OUT ADPT BP BPC BNC BN REL PDB
IREF REF VSS 1u
EOUT OUT RING REF VSS 1
VRING RING OFFSET sin(0 {ring_amplitude} 1meg)
VOFFSET OFFSET VSS 3m
.ends nagel_ea

* VOUT follows GATE
.subckt nagel_pass VIN GATE VOUT SENSE
EPASS VOUT 0 GATE 0 1
RSENSE SENSE 0 1meg
.ends nagel_pass

* enable, holding the blocks on
.subckt nagel_enable VIN VSS EN VREF IBIAS PD PDB
RPD PD VSS 1meg
RPDB PDB VIN 1meg
.ends nagel_enable
