* NAGEL core

.subckt nagel_core VIN VSS VREF IBIAS GATE VOUT VSENSE ADPT

XBIAS VIN VSS IBIAS VOUT BP BPC BNC BN REL nagel_bias
XEA VIN VSS VREF FB GATE ADPT BP BPC BNC BN REL nagel_ea
XDIV VSENSE FB VOUT GATE VSS nagel_divider

.ends nagel_core
