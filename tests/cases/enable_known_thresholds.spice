* Enable block stand-in

* PD sits at VIN and PDB at 0 V while any of three flags is up. Otherwise PD
* sits at 3 mV and PDB 7 mV under VIN, so that the rail error has a known size.
* The lockout flag rises as VIN falls under 1.30 V and falls as it rises past
* 1.40 V. The EN flag rises as EN falls under 0.4 VIN and falls as it rises
* past 0.6 VIN, then lags 200 ns up and 100 ns down. The bias flag is up while
* IBIAS sits under 0.3 V, then lags 4 us up and 1 us down. Each lag holds PD
* for its time constant x ln 2. VIN draws 0.5 uA at 1.8 V, and 20 uA more
* while EN is high.
.subckt nagel_enable VIN VSS EN VREF IBIAS PD PDB

* lockout flag
VONE ONE VSS 1
RLOCK ONE LOCK 1k
SLOCK LOCK VSS VIN VSS lockout
.model lockout sw vt=1.35 vh=0.05 ron=1m roff=1e12

* EN flag
* The ratio takes VIN as no less than 0.1 V, so that it stays finite at 0 V.
BRATIO RATIO VSS V = V(EN) / max(V(VIN), 0.1)
RENX ONE ENX 1k
SENX ENX VSS RATIO VSS schmitt
.model schmitt sw vt=0.5 vh=0.1 ron=1m roff=1e12
BENLAG VSS ENLAG I = (V(ENX) - V(ENLAG)) / (V(ENX) > 0.5 ? 200 : 100)
CENLAG ENLAG VSS 1n

* bias flag
BBIAS BIASX VSS V = u(0.3 - V(IBIAS))
BBIASLAG VSS BIASLAG I = (V(BIASX) - V(BIASLAG)) / (V(BIASX) > 0.5 ? 4e3 : 1e3)
CBIASLAG BIASLAG VSS 1n

* PD and PDB
BDOWN DOWN VSS V = max(max(u(V(LOCK) - 0.5), u(V(ENLAG) - 0.5)), u(V(BIASLAG) - 0.5))
BPD PD VSS V = (V(VIN) - 3m) * V(DOWN) + 3m
BPDB PDB VSS V = (V(VIN) - 7m) * (1 - V(DOWN))

* supply current
ROFF VIN VSS 3.6meg
BON VIN VSS I = 20u * u(0.5 - V(ENX))
.ends nagel_enable
