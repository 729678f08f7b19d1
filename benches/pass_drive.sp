* NAGEL pass drive

* supply through 1 Ohm, so the pin sits near 1.49 V at 10 mA from the 1.5 V corners
vin vin 0 {vdd}
rin vin nvin 1

* gate at the 0.35 V floor and drain at 1.2 V, each through a real source impedance
vgate gate_drive 0 0.35
rgate gate_drive gate 1k
vout out_drive 0 1.2
rout out_drive out 0.1
vsense sense_drive 0 1.2
rsense sense_drive sense 10

xdut nvin gate out sense nagel_pass

.control
op
let drive = i(vout) * 1000
let pin = v(nvin)
echo "drive_ma = $&drive"
echo "vin_pin_v = $&pin"
.endc
.end
