* NAGEL start-up on a supply ramp

.include spice/nagel_ldo.spice

* ramp time, and the reference either present from the start or ramping with VIN
.param ramp = 1u
.param ref_ramp = 0

* power cycle, VIN off for 2 us from 30 us after the ramp, with 1 us edges
* With restart 0 the supply stays up and the run ends 40 us after the ramp.
* signoff sets ramp, ref_ramp and restart after this deck's own lines, so they
* are used in the element lines themselves and never through another .param.
.param restart = 0

* supply ramp through 1 Ohm
vsup sup 0 pwl(0 0 {ramp} {vdd} {ramp + 30u} {vdd} {ramp + 31u} {vdd * (1 - restart)}
+ {ramp + 33u} {vdd * (1 - restart)} {ramp + 34u} {vdd})
rsup sup vin 1

* bias current from VIN, following it
ibias vin ibias pwl(0 0 {ramp} 2u {ramp + 30u} 2u {ramp + 31u} {2u * (1 - restart)}
+ {ramp + 33u} {2u * (1 - restart)} {ramp + 34u} 2u)
ribias vin ibias 100meg

* reference, 0.9 V through 10 kOhm
vref refsrc 0 pwl(0 {0.9 * (1 - ref_ramp)} {ramp} 0.9)
rref refsrc ref 10k

* load, 10 uA following VIN, and the domain's 200 pF
iload out 0 pwl(0 0 {ramp} 10u {ramp + 30u} 10u {ramp + 31u} {10u * (1 - restart)}
+ {ramp + 33u} {10u * (1 - restart)} {ramp + 34u} 10u)
cload out 0 200p

* enable, tied to VIN through 1 kOhm
ren vin en 1k

* trim at code 16, TRIM4 high and the rest low, through 1 kOhm
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k
rtrim3 trim3 0 1k
rtrim4 vin trim4 1k

xdut vin 0 ref ibias en trim0 trim1 trim2 trim3 trim4 out pg nagel_ldo
cpg pg 0 1p

* time step, fine enough for the 1 us ramp
.tran {min(ramp / 200, 20n)} {ramp + 34u * restart + 40u} 0 {min(ramp / 200, 20n)}

.control
save v(out) v(pg)
run
wrdata startup_vout.txt v(out)

* peak over the whole run, and the output at the end
let peak = vecmax(v(out))
let last = length(time) - 1
let vout_last = v(out)[last]
let peak_us = vecmax((v(out) ge peak) * time) * 1e6
let settle_us = vecmax((abs(v(out) - 1.2) gt 0.036) * time) * 1e6
echo "vout_last_v = $&vout_last"

* leave the figures out unless VOUT ends inside the 3% band
if abs(vout_last - 1.2) le 0.036
  echo "startup_peak_v = $&peak"
  echo "startup_peak_at_us = $&peak_us"
  echo "startup_settle_us = $&settle_us"
else
  echo "startup: VOUT ends at $&vout_last V, outside the 3% band, so no figure is printed"
end

* PG until VOUT first passes 1.110 V, the lowest rising threshold that row
* pg_rising allows, 0.925 of 4/3 VREF, and its delay after that crossing
let pg_rel = v(pg) - 0.5*v(out)
let above = v(out) ge 1.11
let rose = (pg_rel gt 0) * above
if vecmax(above) gt 0 and vecmax(rose) gt 0
  meas tran t_pass when v(out)=1.11 rise=1
  meas tran pg_high max v(pg) from=0 to=t_pass
  echo "pg_early_v = $&pg_high"

  * With VREF ramping, PG can be up before VOUT reaches 1.110 V.
  meas tran pg_at_pass find pg_rel at=t_pass
  if pg_at_pass lt 0
    meas tran t_pg when pg_rel=0 rise=1 from=t_pass
    let pg_delay_us = (t_pg - t_pass) * 1e6
    echo "pg_delay_us = $&pg_delay_us"
  else
    echo "startup: PG is already up when VOUT passes 1.110 V, so pg_delay_us is not printed"
  end
else
  echo "startup: VOUT never passes 1.110 V with PG rising after it, so no PG figure is printed"
end
.endc
.end
