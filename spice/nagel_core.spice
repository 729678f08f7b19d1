* NAGEL core

.subckt nagel_core VIN VSS VREF IBIAS EN GATE VOUT VSENSE ADPT

XEN VIN VSS EN VREF IBIAS PD PDB nagel_enable
XBIAS VIN VSS IBIAS VOUT BP BPC BNC BN REL PD PDB nagel_bias
XEA VIN VSS VREF FB GATE ADPT BP BPC BNC BN REL PDB nagel_ea
XDIV VSENSE FB VOUT GATE VSS PDB nagel_divider

.ends nagel_core
