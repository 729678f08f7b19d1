* Power-good stand-in

* A voltage-controlled switch with hysteresis raises the bad flag as VOUT
* falls under pg_fall x 4/3 VREF and drops it as VOUT rises past pg_rise x
* 4/3 VREF. A first-order filter follows the good flag, its time constants
* pg_up_us / ln 2 and pg_down_us / ln 2, and PD above VIN/2 empties it in about
* 10 ns. PG is VOUT times the filter's state, so it crosses VOUT/2 pg_up_us
* after the flag drops and pg_down_us after it rises. PG comes from a source
* whose voltage rises with the current into it, by 4.5 kOhm x 0.9 V / VIN, so
* that 10 uA into PG sets 45 mV at VIN 0.9 V and less above it. VIN draws
* VIN / 3.6 MOhm, or VIN / 90 MOhm in power-down, and VOUT 1 MOhm.
.subckt nagel_pgood VIN VSS VOUT VREF IBIAS PD PG

* bad flag
BRATIO RATIO VSS V = V(VOUT) / (4 / 3 * max(V(VREF), 0.1))
VONE ONE VSS 1
RBAD ONE BAD 1k
SBAD BAD VSS RATIO VSS window
.model window sw vt={(pg_rise + pg_fall) / 2} vh={(pg_rise - pg_fall) / 2} ron=1m roff=1e12

* power-down flag
BDOWN DOWN VSS V = u(V(PD) - V(VIN) / 2)

* filter on 1 nF
BTARGET TARGET VSS V = u(0.5 - V(BAD)) * (1 - V(DOWN))
BLAG VSS FILTER I = (V(TARGET) - V(FILTER)) / (V(DOWN) > 0.5 ? 10 : (V(TARGET) > V(FILTER) ? {pg_up_us * 1e3 / ln(2)} : {pg_down_us * 1e3 / ln(2)}))
CLAG FILTER VSS 1n

* output
* A source in place of a resistor into the deck's 1 pF, since that RC of a few
* ns under the deck's 100 ns steps rang under trapezoidal integration.
VSENSE PG PGI 0
BOUT PGI VSS V = V(VOUT) * V(FILTER) + I(VSENSE) * 4500 * 0.9 / max(V(VIN), 0.1)

* supply and divider currents
BVIN VIN VSS I = V(VIN) / (V(DOWN) > 0.5 ? 90e6 : 3.6e6)
RVOUT VOUT VSS 1meg
.ends nagel_pgood
