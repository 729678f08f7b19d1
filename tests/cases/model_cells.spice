* cells as signoff gives them, with a nested unit

.subckt pass_unit D G S B
XM1 D G S B sky130_fd_pr__pfet_01v8 w=10 l=0.18
.ends

.subckt nagel_pass VIN GATE VOUT SENSE
X1 VOUT GATE VIN VIN pass_unit
X2 VOUT GATE VIN VIN pass_unit
XS SENSE GATE VIN VIN sky130_fd_pr__pfet_01v8 w=10 l=0.18
.ends

.subckt nagel_core VIN VSS GATE
XA GATE VIN VSS VSS pass_unit
.ends
