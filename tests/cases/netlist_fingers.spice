* Fingers to merge
.subckt fingers VIN GATE BIAS VOUT SENSE
X0 VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8 ad=1.0 pd=10.0 as=2.0 ps=20.0 w=10 l=0.18
X1 VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8 ad=1.5 pd=11.0 as=2.5 ps=21.0 w=10 l=0.18
Cw0 GATE VIN 1.5e-14
X2 VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8 ad=2.0 pd=12.0 as=3.0 ps=22.0 w=10 l=0.18
X3 SENSE GATE VIN VIN sky130_fd_pr__pfet_01v8 ad=1.0 pd=6.0 as=2.0 ps=8.0 w=10 l=0.18
X4 VIN GATE SENSE VIN sky130_fd_pr__pfet_01v8 ad=4.0 pd=12.0 as=3.0 ps=10.0 w=10 l=0.18
X5 VOUT BIAS VIN VIN sky130_fd_pr__pfet_01v8 ad=1.0 pd=10.0 as=2.0 ps=20.0 w=10 l=0.18
X6 VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8 ad=1.0 pd=10.0 as=2.0 ps=20.0 w=10 l=0.5
Rfloat0 VIN 0 1e15
.ends fingers
