* EN threshold stand-in

* PD sits at VIN while EN is under en_on and above en_off on the way down,
* both set by .param, with a lag of 100 ns to release and 200 ns to assert.
* Each lag holds PD for its time constant x ln 2.
.subckt nagel_enable VIN VSS EN VREF IBIAS PD PDB
VONE ONE VSS 1
RENX ONE ENX 1k
SENX ENX VSS EN VSS level
.model level sw vt={(en_on + en_off) / 2} vh={(en_on - en_off) / 2} ron=1m roff=1e12
BLAG VSS LAG I = (V(ENX) - V(LAG)) / (V(ENX) > 0.5 ? 200 : 100)
CLAG LAG VSS 1n
BPD PD VSS V = V(VIN) * u(V(LAG) - 0.5)
BPDB PDB VSS V = V(VIN) * u(0.5 - V(LAG))
.ends nagel_enable
