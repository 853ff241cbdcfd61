* ---------------------------------------------------------------------------
* pa_output.spice   drain chokes and transformer balun
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Inductor of Q 15 at 2.44 GHz on its own DC resistance
* ---------------------------------------------------------------------------
* The DC resistance is that of an octagonal TopMetal2 spiral of 15 um width,
* 2.1 um space and inner diameter half the outer (4.5 turns, 301 um across
* at 6 nH, see doc/sizing.rst). It grows as l to the power 0.643, within
* 0.4 % from 4 nH to 16 nH, and follows the sheet's 3800 ppm/K from 27 C.
* L2 and R2 add the rest of the resistance at f0. R2's temperature terms
* hold Q at 15 at -20 C, 27 C and 85 C while R1 follows the sheet.
.subckt pa_inductor a b l=1n
.param q=15 f0=2.44e9 tc_sheet=3.8e-3 ratio=3
.param omega      = {6.2831853*f0}
.param inductance = {l*lspread}

* winding and skin branch at 27 C
.param winding    = {2.682*pwr(l/6e-9, 0.643)}
.param skin       = {omega*inductance/q-winding}
.param branch     = {skin*(1+ratio*ratio)/ratio}
.param series     = {inductance-branch*ratio*ratio/((1+ratio*ratio)*omega)}

* skin branch at -20 C and 85 C
.param cold       = {omega*series-q*winding*(1-47*tc_sheet)}
.param hot        = {omega*series-q*winding*(1+58*tc_sheet)}
.param cold_ratio = {(q*branch+sqrt(q*q*branch*branch-4*cold*(cold+branch)))/(2*(cold+branch))}
.param hot_ratio  = {(q*branch+sqrt(q*q*branch*branch-4*hot*(hot+branch)))/(2*(hot+branch))}
.param skin_tc2   = {((hot_ratio/ratio-1)/58+(cold_ratio/ratio-1)/47)/105}
.param skin_tc1   = {47*skin_tc2-(cold_ratio/ratio-1)/47}

L1    a m1               {series}
R1    m1 m2              {winding} tc1={tc_sheet}           ; the winding's DC resistance
L2    m2 b               {branch/omega}                      ; corner at 3 f0, so Q peaks near f0
R2    m2 b               {branch*ratio} tc1={skin_tc1} tc2={skin_tc2}
.ends pa_inductor

* ---------------------------------------------------------------------------
* Drain choke
* ---------------------------------------------------------------------------
.subckt pa_choke vdd drain
XL    vdd drain          pa_inductor l=6n                    ; 2.7 ohm at 27 C, 3.3 ohm at slow
.ends pa_choke

* ---------------------------------------------------------------------------
* Transformer balun, drains to the 50 ohm port
* ---------------------------------------------------------------------------
* The primary across the drains is also the tank inductor. Coupling 0.75
* and the inter-winding capacitance are assumed values, not kit data. The
* winding capacitance is split between the two hot ends, so common mode
* on the drains reaches the port as it would on silicon.
.subckt pa_balun drain_p drain_n rf_out vss
.param lpri=6.5n turns=1.15 kcouple=0.75
LPRI  drain_p pm         {lpri*lspread}                      ; 6.5 nH, rings with about 0.6 pF a drain
RPRI  pm drain_n         {6.2832*2.44e9*lpri*lspread/15}
LSEC  sec sm             {lpri*lspread/(turns*turns)}        ; 4.9 nH, 50 ohm seen as about 180 ohm across the drains
RSEC  sm vss             {6.2832*2.44e9*lpri*lspread/(turns*turns*15)}
KBAL  LPRI LSEC          {kcouple}
CWPS  drain_p sec        40f                                 ; inter-winding, estimate
CWNS  drain_n vss        40f                                 ; inter-winding to the grounded end, estimate
XCSER sec rf_out         cap_cmim w=31.6u l=31.6u            ; 1.5 pF, tunes out the leakage inductance
CSERS rf_out vss         150f                                ; bottom plate to substrate, estimate
.ends pa_balun
