* NAGEL enable block: under-voltage lockout, EN input, currents, bias loss, brown-out

.include spice/nagel_enable.spice

* Five copies of the block, each with its own supply, bias input and loads.
* Every supply comes through 1 Ohm. Each bias input is the 2 uA fed from VIN
* with 100 MOhm across the source, into one NMOS unit diode that stands for the
* IBIAS diode of nagel_bias. VREF is 0.9 V through 10 kOhm. PD and PDB each
* carry 0.5 pF, the gates of the switches and clamps that they drive.
* EN is tied to VIN through 1 kOhm except in copy B.

* reference, shared
vref refsrc 0 0.9

* A: under-voltage thresholds, VIN from 1.1 V up to 1.5 V in 100 us and back down
vsa supa 0 pwl(0 1.1 20u 1.1 120u 1.5 140u 1.5 240u 1.1 260u 1.1)
rsa supa vina 1
vma vina vinka 0
iba vina iba 2u
rba vina iba 100meg
xnia iba iba 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
rra refsrc refa 10k
rena vina ena 1k
xa vinka 0 ena refa iba pda pdba nagel_enable
cpda pda 0 0.5p
cpdba pdba 0 0.5p

* B: EN thresholds and delay at the corner's VIN
* a 40 us triangle for the thresholds, then 10 ns edges for the delay
vsb supb 0 {vdd}
rsb supb vinb 1
ibb vinb ibb 2u
rbb vinb ibb 100meg
xnib ibb ibb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
rrb refsrc refb 10k
venb ensb 0 pwl(0 0 20u 0 40u {vdd} 60u 0 80u 0 80.01u {vdd} 90u {vdd} 90.01u 0 100u 0)
renb ensb enb 1k
xb vinb 0 enb refb ibb pdb pdbb nagel_enable
cpdb pdb 0 0.5p
cpdbb pdbb 0 0.5p

* C: block current, EN low from 0 to 100 us, then high
vsc supc 0 {vdd}
rsc supc vinc 1
vmc vinc vinkc 0
ibc vinc ibc 2u
rbc vinc ibc 100meg
xnic ibc ibc 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
rrc refsrc refc 10k
venc ensc 0 pwl(0 0 100u 0 100.01u {vdd})
renc ensc enc 1k
xc vinkc 0 enc refc ibc pdc pdbc nagel_enable
cpdc pdc 0 0.5p
cpdbc pdbc 0 0.5p

* D: bias loss, IBIAS absent from the start, present from 40 us, absent again from 80 us
vsd supd 0 {vdd}
rsd supd vind 1
ibd vind ibd pwl(0 0 40u 0 40.1u 2u 80u 2u 80.1u 0)
rbd vind ibd 100meg
xnid ibd ibd 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
rrd refsrc refd 10k
rend vind end 1k
xd vind 0 end refd ibd pdd pdbd nagel_enable
cpdd pdd 0 0.5p
cpdbd pdbd 0 0.5p

* E: brown-out, VIN dips to 0.8 V for 10 us with 1 us edges, then to 1.2 V
vse supe 0 pwl(0 {vdd} 20u {vdd} 21u 0.8 31u 0.8 32u {vdd} 60u {vdd} 61u 1.2 71u 1.2 72u {vdd} 100u {vdd})
rse supe vine 1
ibe vine ibe 2u
rbe vine ibe 100meg
xnie ibe ibe 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
rre refsrc refe 10k
rene vine ene 1k
xe vine 0 ene refe ibe pde pdbe nagel_enable
cpde pde 0 0.5p
cpdbe pdbe 0 0.5p

* F and G: power-up, VIN from 0 to the corner's value in 10 us and in 1 us
vsf supf 0 pwl(0 0 10u {vdd})
rsf supf vinf 1
ibf vinf ibf pwl(0 0 10u 2u)
rbf vinf ibf 100meg
xnif ibf ibf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
rrf refsrc reff 10k
renf vinf enf 1k
xf vinf 0 enf reff ibf pdf pdbf nagel_enable
cpdf pdf 0 0.5p
cpdbf pdbf 0 0.5p

vsg supg 0 pwl(0 0 1u {vdd})
rsg supg ving 1
ibg ving ibg pwl(0 0 1u 2u)
rbg ving ibg 100meg
xnig ibg ibg 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
rrg refsrc refg 10k
reng ving eng 1k
xg ving 0 eng refg ibg pdg pdbg nagel_enable
cpdg pdg 0 0.5p
cpdbg pdbg 0 0.5p

.control
save v(supb) v(vina) v(pda) v(pdba) v(vinb) v(enb) v(ensb) v(pdb) v(pdbb) i(vmc) v(pdc) v(vind) v(pdd) v(pdbd) v(vine) v(pde) v(pdbe) v(pdbc) v(vinf) v(pdf) v(ving) v(pdg)
tran 2n 260u

* A: PD against VIN/2, on the rising and the falling ramp
let pda_rel = v(pda) - 0.5*v(vina)
meas tran pda_start find pda_rel at=19u
meas tran t_rel when pda_rel=0 fall=1 from=20u to=140u
meas tran t_ast when pda_rel=0 rise=1 from=140u to=260u
meas tran uvlo_rising_v find v(vina) at=t_rel
meas tran uvlo_falling_v find v(vina) at=t_ast
let hyst_mv = (uvlo_rising_v - uvlo_falling_v)*1000
echo "uvlo_rising_v = $&uvlo_rising_v"
echo "uvlo_falling_v = $&uvlo_falling_v"
echo "uvlo_hyst_mv = $&hyst_mv"

* B: EN thresholds as fractions of VIN, delay from EN at VIN/2 to PD at VIN/2
let pdb_rel = v(pdb) - 0.5*v(vinb)
meas tran t_enr when pdb_rel=0 fall=1 from=20u to=40u
meas tran t_enf when pdb_rel=0 rise=1 from=40u to=60u
meas tran en_r find v(enb) at=t_enr
meas tran en_f find v(enb) at=t_enf
meas tran vdd_b find v(supb) at=1u
let en_rise_frac = en_r / vdd_b
let en_fall_frac = en_f / vdd_b
echo "en_rise_frac = $&en_rise_frac"
echo "en_fall_frac = $&en_fall_frac"
let enh = v(ensb) - 0.5*vdd_b
meas tran t_e1 when enh=0 rise=1 from=79u to=81u
meas tran t_p1 when pdb_rel=0 fall=1 from=79u to=89u
meas tran t_e2 when enh=0 fall=1 from=89u to=91u
meas tran t_p2 when pdb_rel=0 rise=1 from=89u to=99u
let d_on = (t_p1 - t_e1)*1e9
let d_off = (t_p2 - t_e2)*1e9
echo "en_on_delay_ns = $&d_on"
echo "en_off_delay_ns = $&d_off"
let en_delay_ns = max(d_on, d_off)
echo "en_delay_ns = $&en_delay_ns"

* C: block current, IBIAS diode outside the ammeter
meas tran i_off avg i(vmc) from=80u to=100u
meas tran i_on avg i(vmc) from=200u to=260u
meas tran pdc_on find v(pdc) at=259u
let off_current_ua = i_off*1e6
let on_current_ua = i_on*1e6
echo "off_current_ua = $&off_current_ua"
echo "on_current_ua = $&on_current_ua"
echo "pd_enabled_v = $&pdc_on"

* D: PD with IBIAS absent, after it returns, after it goes again
meas tran pd_nobias find v(pdd) at=39u
meas tran pd_bias find v(pdd) at=79u
meas tran pd_lost find v(pdd) at=119u
let pdd_rel = v(pdd) - 0.5*v(vind)
meas tran t_bret when pdd_rel=0 fall=1 from=40u to=80u
meas tran t_blost when pdd_rel=0 rise=1 from=80u to=120u
let bias_release_us = t_bret*1e6 - 40
let bias_assert_us = t_blost*1e6 - 80
echo "nobias_pd_v = $&pd_nobias"
echo "bias_pd_v = $&pd_bias"
echo "lostbias_pd_v = $&pd_lost"
echo "bias_release_us = $&bias_release_us"
echo "bias_assert_us = $&bias_assert_us"

* E: brown-out, VIN where PD asserts and releases in each dip
let pde_rel = v(pde) - 0.5*v(vine)
meas tran e_pd0 find pde_rel at=19u
meas tran t_b1 when pde_rel=0 rise=1 from=20u to=32u
meas tran t_b2 when pde_rel=0 fall=1 from=21u to=60u
meas tran t_b3 when pde_rel=0 rise=1 from=60u to=72u
meas tran t_b4 when pde_rel=0 fall=1 from=61u to=100u
meas tran bo_assert_v find v(vine) at=t_b1
meas tran bo_release_v find v(vine) at=t_b2
meas tran bo12_assert_v find v(vine) at=t_b3
meas tran bo12_release_v find v(vine) at=t_b4
meas tran bo_pdmin min pde_rel from=21.5u to=31.5u
echo "brownout_assert_v = $&bo_assert_v"
echo "brownout_release_v = $&bo_release_v"
echo "brownout_pd_margin_v = $&bo_pdmin"
echo "brownout12_assert_v = $&bo12_assert_v"
echo "brownout12_release_v = $&bo12_release_v"
* C: PD and PDB at the rails, EN low and EN high
meas tran pdc_off find v(pdc) at=99u
meas tran pdbc_off find v(pdbc) at=99u
meas tran pdbc_on find v(pdbc) at=259u
let rail_err = max(max(abs(pdc_off - vdd_b), abs(pdbc_off)), max(abs(pdbc_on - vdd_b), abs(pdc_on)))*1000
echo "pd_rail_error_mv = $&rail_err"

* F, G: PD held while VIN climbs from 0.9 V to 1.3 V, and VIN where it releases
let pdf_rel = v(pdf) - 0.5*v(vinf)
meas tran t_f09 when v(vinf)=0.9 rise=1
meas tran t_f13 when v(vinf)=1.3 rise=1
meas tran pu_margin min pdf_rel from=t_f09 to=t_f13
meas tran t_frel when pdf_rel=0 fall=last
meas tran pu_rel_v find v(vinf) at=t_frel
echo "powerup_pd_margin_v = $&pu_margin"
echo "powerup_release_v = $&pu_rel_v"
let pdg_rel = v(pdg) - 0.5*v(ving)
meas tran t_g09 when v(ving)=0.9 rise=1
meas tran t_g13 when v(ving)=1.3 rise=1
meas tran pu1_margin min pdg_rel from=t_g09 to=t_g13
meas tran t_grel when pdg_rel=0 fall=last
let pu1_rel_us = t_grel*1e6
echo "powerup1_pd_margin_v = $&pu1_margin"
echo "powerup1_release_us = $&pu1_rel_us"
.endc
.end
