* Pass device stand-in

* The array carries 8 mS x (VIN - GATE) and the sense finger 8 uS x (VIN - GATE)
.subckt nagel_pass VIN GATE VOUT SENSE
GARRAY VIN VOUT VIN GATE 8m
GSENSE VIN SENSE VIN GATE 8u
.ends nagel_pass
