* Loop stand-in with two separate known loops

* The break at VSENSE sees only the loop from VSENSE to VOUT inside nagel_core.
* The break at GATE sees only the loop from GATE through SENSE and ADPT back to
* GATE. Each pole is a 1 kOhm and capacitor section behind an ideal buffer.

.subckt nagel_core VIN VSS VREF IBIAS EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 GATE VOUT VSENSE ADPT PG

* regulation loop, VSENSE to VOUT, settling at vout_target
RINV VSENSE VSS {rin_vsense}
EREF TARGET VSS VREF VSS {vout_target/0.9}
EERR ERRV BIASV TARGET VSENSE {gain_vsense}
VBIAS BIASV VSS {vout_target}
RV1 ERRV PV1 1k
CV1 PV1 VSS {1/(6.283185307179586e3*pole1_vsense)}
EV1 BV1 VSS PV1 VSS 1
RV2 BV1 PV2 1k
CV2 PV2 VSS {1/(6.283185307179586e3*pole2_vsense)}
EV2 BV2 VSS PV2 VSS 1

* resonance, a band-pass of gain 1 at bump_freq added bump_gain times
* A positive bump_gain lifts the loop gain back over 0 dB above the first
* crossover, and a negative one near -1 cuts a notch.
LBP BV2 BPL {bump_q*1e3/(6.283185307179586*bump_freq)}
CBP BPL BPV {1/(bump_q*6.283185307179586e3*bump_freq)}
RBP BPV VSS 1k
ESUM SUMV SUMB BV2 VSS 1
EBUMP SUMB VSS BPV VSS {bump_gain}
ROUTV SUMV VOUT {rout_vsense}

* gate loop, ADPT to GATE
RINA ADPT VSS 100k
EERRG ERRG BIASG REFG ADPT {gain_gate}
VREFG REFG VSS 0.5
VBIASG BIASG VSS 0.5
RG1 ERRG PG1 1k
CG1 PG1 VSS {1/(6.283185307179586e3*pole1_gate)}
EG1 BG1 VSS PG1 VSS 1
RG2 BG1 PG2 1k
CG2 PG2 VSS {1/(6.283185307179586e3*pole2_gate)}
EG2 BG2 VSS PG2 VSS 1
ROUTG BG2 GATE {rout_gate}

* bias input
RIBIAS IBIAS VSS 300k
RPG PG VSS 1meg
.ends nagel_core

.subckt nagel_pass VIN GATE VOUT SENSE

* gate loop, GATE to SENSE
RING GATE 0 {rin_gate}
ESENSE SENSE 0 GATE 0 1
.ends nagel_pass
