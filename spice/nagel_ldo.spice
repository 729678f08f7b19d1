* NAGEL regulator

.subckt nagel_ldo VIN VSS VREF IBIAS VOUT

XCORE VINI VSS VREF IBIAS GATEC VOUTI VSENSE ADPT nagel_core
XPASS VINI GATE VOUTI SENSE nagel_pass

* estimated wire loads until the regulator is drawn
* the divider taps VOUT at the pin
XWIRE VIN VINI VOUT VOUTI GATEC GATE SENSE ADPT VOUT VSENSE VSS nagel_wires

.ends nagel_ldo
