* NAGEL power-good filter, sink and collapse

.include spice/nagel_pgood.spice

* Three copies of the block, each with its own supply, bias input and VOUT
* source. Every supply comes through 1 Ohm. Each bias input is the 2 uA fed
* from VIN with 100 MOhm across the source, into one NMOS unit diode that
* stands for the IBIAS diode of nagel_bias. VREF is 0.9 V through 10 kOhm, and
* PG carries 1 pF.

* reference, shared
vref refsrc 0 0.9

* B: filter, VOUT at 1.2 V, then down to 1.0 V in 1 us from 60 us
vsb supb 0 {vdd}
rsb supb vinb 1
vmb vinb vinkb 0
ibb vinb ibb 2u
rbb vinb ibb 100meg
xnib ibb ibb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
rrb refsrc refb 10k
vpdb pdsb 0 pwl(0 {vdd} 5u {vdd} 5.01u 0)
rpdb pdsb pdb 1k
vob outsb 0 pwl(0 1.2 60u 1.2 61u 1.0)
rob outsb outb 10
xb vinkb 0 outb refb ibb pdb pgb nagel_pgood
cpgb pgb 0 1p

* C: power-down, VIN from 0.9 V up to the corner's value, VOUT at 0 V
* PD is tied to VIN through 1 kOhm, and PG sinks 10 uA from an ideal source.
vsc supc 0 pwl(0 0.9 20u 0.9 120u {vdd})
rsc supc vinc 1
vmc vinc vinkc 0
ibc vinc ibc 2u
rbc vinc ibc 100meg
xnic ibc ibc 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
rrc refsrc refc 10k
rpdc vinc pdc 1k
voc outc 0 0
xc vinkc 0 outc refc ibc pdc pgc nagel_pgood
cpgc pgc 0 1p
ipgc 0 pgc 10u

* D: collapse, VOUT at 1.2 V, then down to 0 V in 1 us from 60 us
vsd supd 0 {vdd}
rsd supd vind 1
ibd vind ibd 2u
rbd vind ibd 100meg
xnid ibd ibd 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
rrd refsrc refd 10k
vpdd pdsd 0 pwl(0 {vdd} 5u {vdd} 5.01u 0)
rpdd pdsd pdd 1k
vod outsd 0 pwl(0 1.2 60u 1.2 61u 0)
rod outsd outd 10
xd vind 0 outd refd ibd pdd pgd nagel_pgood
cpgd pgd 0 1p

.control
save v(outb) v(pgb) i(vmb) i(vob) v(vinc) v(pgc) i(vmc) i(voc) v(outd) v(pgd)
tran 100n 200u

* B: settled high before the step
meas tran pgb_before find v(pgb) at=59.9u
meas tran outb_before find v(outb) at=59.9u
let settled = abs(pgb_before - outb_before) lt 0.05

* B: currents at VOUT 1.2 V, IBIAS diode outside the ammeter
if settled
  meas tran i_vin avg i(vmb) from=50u to=59.9u
  meas tran i_vout avg i(vob) from=50u to=59.9u
  let pg_vin_current_ua = i_vin * 1e6
  let pg_vout_current_ua = -i_vout * 1e6
  echo "pg_vin_current_ua = $&pg_vin_current_ua"
  echo "pg_vout_current_ua = $&pg_vout_current_ua"
else
  echo "pgood: PG is not at VOUT before the step, so no current and no filter figure is printed"
end

* B: time until PG is at most 0.1 V, and PG 2 us after the step's end
let lows = (v(pgb) le 0.1) * (time gt 60u)
if settled and vecmax(lows) gt 0
  meas tran t_low when v(pgb)=0.1 fall=1 from=60u
  let pg_filter_low_us = t_low * 1e6 - 60
  echo "pg_filter_low_us = $&pg_filter_low_us"
else
  echo "pgood: PG never falls to 0.1 V after the step, so pg_filter_low_us is not printed"
end
if settled
  meas tran pgb_hold find v(pgb) at=63u
  echo "pg_filter_hold_v = $&pgb_hold"
end

* C: PG sinking 10 uA in power-down, highest from VIN 0.9 V up
meas tran sink_peak max v(pgc) from=1u to=200u
echo "pg_sink_v = $&sink_peak"

* C: currents in power-down at the corner's VIN
meas tran i_off_vin avg i(vmc) from=150u to=200u
meas tran i_off_vout avg i(voc) from=150u to=200u
let pg_off_vin_current_na = i_off_vin * 1e9
let pg_off_vout_current_na = -i_off_vout * 1e9
echo "pg_off_vin_current_na = $&pg_off_vin_current_na"
echo "pg_off_vout_current_na = $&pg_off_vout_current_na"

* D: PG above VOUT from 1 us after the collapse, once PG was up before it
meas tran pgd_before find v(pgd) at=59.9u
meas tran outd_before find v(outd) at=59.9u
if abs(pgd_before - outd_before) lt 0.05
  let above_vout = v(pgd) - v(outd)
  meas tran collapse_peak max above_vout from=62u to=200u
  echo "pg_collapse_v = $&collapse_peak"
else
  echo "pgood: PG is not at VOUT before the collapse, so pg_collapse_v is not printed"
end
.endc
.end
