* ---------------------------------------------------------------------------
* pa_output.spice   drain chokes and transformer balun
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Inductor of Q 15 at 2.44 GHz, series-resistance model
* ---------------------------------------------------------------------------
* The series resistance holds the RF value down to DC, which overstates
* the chokes' DC loss. Every inductance follows the corner's lspread.
.subckt pa_inductor a b l=1n
.param q=15 f0=2.44e9
L1    a m                {l*lspread}
R1    m b                {6.2832*f0*l*lspread/q}
.ends pa_inductor

* ---------------------------------------------------------------------------
* Drain choke
* ---------------------------------------------------------------------------
.subckt pa_choke vdd drain
XL    vdd drain          pa_inductor l=6n                    ; 6.1 ohm series, about 7 % of the supply at slow
.ends pa_choke

* ---------------------------------------------------------------------------
* Transformer balun, drains to the 50 ohm port
* ---------------------------------------------------------------------------
* The primary across the drains is also the tank inductor. Coupling 0.75
* and the inter-winding capacitance are assumed values, not kit data. The
* winding capacitance is split between the two hot ends, so common mode
* on the drains reaches the port as it would on silicon.
.subckt pa_balun drain_p drain_n rf_out vss
.param lpri=6.5n turns=1.3 kcouple=0.75
LPRI  drain_p pm         {lpri*lspread}                      ; 6.5 nH, rings with about 0.6 pF a drain
RPRI  pm drain_n         {6.2832*2.44e9*lpri*lspread/15}
LSEC  sec sm             {lpri*lspread/(turns*turns)}        ; 3.8 nH, 50 ohm seen as about 230 ohm across the drains
RSEC  sm vss             {6.2832*2.44e9*lpri*lspread/(turns*turns*15)}
KBAL  LPRI LSEC          {kcouple}
CWPS  drain_p sec        40f                                 ; inter-winding, estimate
CWNS  drain_n vss        40f                                 ; inter-winding to the grounded end, estimate
XCSER sec rf_out         cap_cmim w=31.6u l=31.6u            ; 1.5 pF, tunes out the leakage inductance
CSERS rf_out vss         150f                                ; bottom plate to substrate, estimate
.ends pa_balun
