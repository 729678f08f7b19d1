* Trim stand-in with a known table

* The code k is read from the TRIM pins against VIN/2, and codes swap_code and
* swap_code + 1 trade places, which none do at 100. VOUT is
*   1.2 V x (1 + step_pct/100 x (k - 16) + bend_pct/100 x ((k - 16)/16)^2)
*   + offset_v + line_v x (VIN - 1.8 V) + temp_v x (T - 27 C)
*   + pwl of the load current through load_10u_v, load_1m_v and load_10m_v
* with every term set by .param. The op fails at code fail_code, and below
* fail_temp, through a current that no node voltage balances.
.subckt nagel_ldo VIN VSS VREF IBIAS EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VOUT PG

* code from the pins
BCODE CODE VSS V = (V(TRIM0) > V(VIN) / 2 ? 1 : 0) + (V(TRIM1) > V(VIN) / 2 ? 2 : 0)
+ + (V(TRIM2) > V(VIN) / 2 ? 4 : 0) + (V(TRIM3) > V(VIN) / 2 ? 8 : 0)
+ + (V(TRIM4) > V(VIN) / 2 ? 16 : 0)
BSLOT SLOT VSS V = abs(V(CODE) - swap_code) < 0.5 ? swap_code + 1
+ : (abs(V(CODE) - swap_code - 1) < 0.5 ? swap_code : V(CODE))

* output, with the load read on a zero-volt meter
BOUT LEVEL VSS V = 1.2 * (1 + step_pct / 100 * (V(SLOT) - 16) + bend_pct / 100 * ((V(SLOT) - 16) / 16) ^ 2)
+ + offset_v + line_v * (V(VIN) - 1.8) + temp_v * (temper - 27)
+ + pwl(i(VMETER), 10u, load_10u_v, 1m, load_1m_v, 10m, load_10m_v)
VMETER LEVEL VOUT 0

* planted failure
BTRAP VSS TRAP I = (abs(V(CODE) - fail_code) < 0.5 || temper < fail_temp) ? 1m * exp(100 * V(TRAP)) : 0
RTRAP TRAP VSS 1k

* pins that the stand-in only reads
RIBIAS IBIAS VSS 300k
RTRIM0 TRIM0 VSS 1meg
RTRIM1 TRIM1 VSS 1meg
RTRIM2 TRIM2 VSS 1meg
RTRIM3 TRIM3 VSS 1meg
RTRIM4 TRIM4 VSS 1meg
RPG PG VSS 1meg
.ends nagel_ldo
