* NAGEL core

.subckt nagel_core VIN VSS VREF IBIAS EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 GATE VOUT VSENSE ADPT PG

XEN VIN VSS EN VREF IBIAS PD PDB nagel_enable
XBIAS VIN VSS IBIAS VOUT BP BPC BNC BN REL PD PDB nagel_bias
XEA VIN VSS VREF FB GATE ADPT BP BPC BNC BN REL PDB nagel_ea
XDIV VSENSE TOP BOT FB VOUT GATE VSS PDB nagel_divider
XTRIM VIN VSS VREF TOP BOT FB TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 nagel_trim
XPG VIN VSS VOUT VREF IBIAS PD PG nagel_pgood

.ends nagel_core
