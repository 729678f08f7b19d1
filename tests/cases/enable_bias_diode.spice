* IBIAS diode stand-in

* The enable bench places one nfet_01v8 unit diode on each IBIAS input. Here
* it is 300 kOhm from drain to source, so 2 uA sets 0.6 V and 1 uA sets 0.3 V.
.subckt sky130_fd_pr__nfet_01v8 D G S B w=1 l=1 ad=0 as=0 pd=0 ps=0
RDIODE D S 300k
.ends sky130_fd_pr__nfet_01v8
