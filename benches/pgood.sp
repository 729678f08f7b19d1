* NAGEL power-good thresholds

.include spice/nagel_pgood.spice

* The block's supply comes through 1 Ohm. The bias input is the 2 uA fed from
* VIN with 100 MOhm across the source, into one NMOS unit diode that stands for
* the IBIAS diode of nagel_bias. VREF is 0.9 V through 10 kOhm, and PG carries
* 1 pF. The filter, sink and collapse copies are in pgood_filter.sp, so that
* the 40 mismatch samples of the thresholds run one copy only.

* reference, shared
vref refsrc 0 0.9

* A: thresholds, VOUT from 1.0 V to 1.25 V in 1 ms and back down in 1 ms
* PD falls at 5 us with a 10 ns edge.
vsa supa 0 {vdd}
rsa supa vina 1
iba vina iba 2u
rba vina iba 100meg
xnia iba iba 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
rra refsrc refa 10k
vpda pdsa 0 pwl(0 {vdd} 5u {vdd} 5.01u 0)
rpda pdsa pda 1k
voa outsa 0 pwl(0 1.0 20u 1.0 1.02m 1.25 2.02m 1.0 2.04m 1.0)
roa outsa outa 10
xa vina 0 outa refa iba pda pga nagel_pgood
cpga pga 0 1p

.control
save v(outa) v(refa) v(pga)
tran 100n 2.04m

* A: VOUT where PG crosses half of VOUT, as a fraction of 4/3 VREF
* A failed meas keeps no value here, so each crossing is looked for first.
let pga_rel = v(pga) - 0.5*v(outa)
meas tran pga_start find pga_rel at=19u
meas tran pga_top find pga_rel at=1.02m
let rises = (pga_rel gt 0) * (time gt 20u) * (time lt 1.02m)
let falls = (pga_rel lt 0) * (time gt 1.02m)
let rose = 0
if pga_start lt 0 and vecmax(rises) gt 0
  meas tran t_rise when pga_rel=0 rise=1 from=20u to=1.02m
  meas tran vout_rise find v(outa) at=t_rise
  meas tran ref_rise find v(refa) at=t_rise
  let pg_rising_frac = vout_rise / (4/3 * ref_rise)
  echo "pg_rising_frac = $&pg_rising_frac"
  let rose = 1
else
  echo "pgood: PG never rises on the rising ramp, so pg_rising_frac is not printed"
end
let fell = 0
if pga_top gt 0 and vecmax(falls) gt 0
  meas tran t_fall when pga_rel=0 fall=1 from=1.02m
  meas tran vout_fall find v(outa) at=t_fall
  meas tran ref_fall find v(refa) at=t_fall
  let pg_falling_frac = vout_fall / (4/3 * ref_fall)
  echo "pg_falling_frac = $&pg_falling_frac"
  let fell = 1
else
  echo "pgood: PG never falls on the falling ramp, so pg_falling_frac is not printed"
end
if rose and fell
  let pg_hyst_mv = (vout_rise - vout_fall) * 1000
  echo "pg_hyst_mv = $&pg_hyst_mv"
else
  echo "pgood: one threshold is missing, so pg_hyst_mv is not printed"
end

.endc
.end
