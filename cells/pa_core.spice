* ---------------------------------------------------------------------------
* pa_core.spice   switch pair, bootstrapped cascodes, 4-bit bank
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* One half: lv switch under a self-biased hv cascode
* ---------------------------------------------------------------------------
.subckt pa_half gate drain vdd boost vss
* switch and cascode
XMSW  mid  gate vss vss  sg13_lv_nmos w=320u l=0.13u ng=64   ; 2.8 ohm at ss 85 C, wider costs more driver power than it saves
XMCAS drain bias mid mid sg13_hv_nmos w=640u l=0.45u ng=64   ; about 6 ohm at a 1.6 V gate, ss 85 C; wider adds more channel charge than it saves
XISO  mid vdd vss        isolbox w=80u l=16u                 ; deep n-well on vdd, the source's peak overshoots it by 0.3 V at most

* bootstrap rectifier from the cascode's own drain
XDPK  drain peak         dpantenna w=10u l=10u               ; p+/n-well, 80 fF against the hold keeps the peak node's ripple small
XCPK  peak vss           cap_cmim w=26u l=26u                ; 1 pF hold
CPKS  peak vss           100f                                ; plate to substrate, estimate
XRTOP peak bias vss      rppd w=0.5u l=29u                   ; 15 kohm from the rectified drain peak
XRPMP boost bias vss     rppd w=0.5u l=10u                   ; 5 kohm from the start-up pump
XCG   bias vss           cap_cmim w=45u l=45u                ; 3 pF, holds the gate against the source's swing
CCGS  bias vss           300f                                ; plate to substrate, estimate

* gate clamp
* Three lv diodes hold the gate near 1.55 V at slow and 1.65 V at fast. Any
* bias that follows the drain peak or vdd would rise further at fast, where
* the switch node settles just below the gate and must stay within 1.6 V.
* They are pmos, each in its own n-well at its source, because an nmos
* diode with its body at vss would see the whole gate on its body.
XDC1  c1 c1 bias bias    sg13_lv_pmos w=8u l=0.13u
XDC2  c2 c2 c1 c1        sg13_lv_pmos w=8u l=0.13u
XDC3  vss vss c2 c2      sg13_lv_pmos w=8u l=0.13u

* drain tuning, fixed part
XCFX  drain vss          cap_cmim w=8.2u l=8.2u              ; 0.1 pF, puts the PAE optimum at mid-code at tt
CFXS  drain vss          10f                                 ; plate to substrate, estimate

* wiring, estimate
CWD   drain vss          40f
CWM   mid vss            30f
.ends pa_half

* ---------------------------------------------------------------------------
* Bank bit: cap, series hv switch, cap
* ---------------------------------------------------------------------------
* There is no divider to ground. The off switch's own capacitance, its
* shunts and the plate parasitic set the off state. The shunts hold the
* switch nodes at vss while the bit is on, because the drains' 2 f0 common
* mode would otherwise lift both nodes and pinch the series switch.
* An off node swings at about 0.65 of its drain around its bias, so the
* bias is 0.75 vdd, taken from the bit's own inverted code. A bias at vdd
* would put 3.2 V on the off switch at fast.
* A bit of weight n is one cell with n units' area and width.
.subckt pa_bit drain_p drain_n code vdd vss n=1 unit=1
.param side  = {5.4u*sqrt(n*unit)}
.param wser  = {48u*n*unit}
.param wsh   = {8u*n*unit}
.param cunit = {1.5e-3*side*side}

* gate drive
XMPC  bitb code vdd vdd    sg13_lv_pmos w=1u       l=0.13u
XMNC  bitb code vss vss    sg13_lv_nmos w=0.5u     l=0.13u
XMPG  gate bitb vdd vdd    sg13_lv_pmos w={6u*n}   l=0.13u   ; strong, the overlap kick stays inside lv ratings
XMNG  gate bitb vss vss    sg13_lv_nmos w={3u*n}   l=0.13u

* series caps, bottom plate on the switch node
XCP   drain_p sp           cap_cmim w={side} l={side}
XCN   drain_n sn           cap_cmim w={side} l={side}
CPLP  sp vss               {0.105*cunit}                             ; plate to substrate, estimate
CPLN  sn vss               {0.105*cunit}

* series switch and shunts
XMS   sp gate sn vss       sg13_hv_nmos w={wser} l=0.45u ng={4*n}
XMHP  sp gate vss vss      sg13_hv_nmos w={wsh}  l=0.45u ng={n}
XMHN  sn gate vss vss      sg13_hv_nmos w={wsh}  l=0.45u ng={n}

* off bias, 0.75 vdd
XRT   bitb bias vss        rhigh w=0.5u l={34u/n}                    ; 100 kohm / n
XRB   bias vss vss         rhigh w=0.5u l={101u/n}                   ; 300 kohm / n
XRP   bias sp vss          rhigh w=0.5u l={34u/n}                    ; 100 kohm / n
XRN   bias sn vss          rhigh w=0.5u l={34u/n}

* wiring, estimate
CWP   sp vss               {1f*n}
CWN   sn vss               {1f*n}
.ends pa_bit

* ---------------------------------------------------------------------------
* Bank: four binary-weighted bits
* ---------------------------------------------------------------------------
* unit scales every bit's capacitance and switch together, so the span
* moves with it and the ratio stays.
.subckt pa_bank drain_p drain_n code3 code2 code1 code0 vdd vss unit=1
XB0   drain_p drain_n code0 vdd vss pa_bit n=1 unit={unit}
XB1   drain_p drain_n code1 vdd vss pa_bit n=2 unit={unit}
XB2   drain_p drain_n code2 vdd vss pa_bit n=4 unit={unit}
XB3   drain_p drain_n code3 vdd vss pa_bit n=8 unit={unit}

* bus, estimate
CBP   drain_p vss          10f
CBN   drain_n vss          10f
.ends pa_bank

* ---------------------------------------------------------------------------
* Start-up pump: cross-coupled doubler on the switch gate drive
* ---------------------------------------------------------------------------
* The drain bootstrap alone cannot leave the state with the gate at vdd,
* where the drain peaks at 1.4 V at slow and the rectified peak stays below
* the gate. The doubler feeds the gate until the drain takes over, and
* stops with the drive.
.subckt pa_pump phase_a phase_b boost vdd vss
XCPA  phase_a pa         cap_cmim w=17u l=17u                ; 0.43 pF, charges the gate holds within 150 ns at slow
XCPB  phase_b pb         cap_cmim w=17u l=17u
XMNA  vdd pb pa pa       sg13_lv_nmos w=4u l=0.13u           ; lv in its own p-well, no terminal pair sees more than vdd
XMNB  vdd pa pb pb       sg13_lv_nmos w=4u l=0.13u
* The nmos bodies sit at their sources in isolated p-wells under a deep
* n-well at boost. The kit's isolation diodes stall the transient at
* power-up, so their junctions are held as capacitance, estimate.
CISA  pa boost           10f
CISB  pb boost           10f
CISS  boost vss          15f
XMPA  boost pb pa boost  sg13_lv_pmos w=8u l=0.13u ng=2      ; lv, vdd of overdrive at slow; no terminal pair sees more than vdd
XMPB  boost pa pb boost  sg13_lv_pmos w=8u l=0.13u ng=2
XCBO  boost vss          cap_cmim w=26u l=26u                ; 1 pF output hold
.ends pa_pump

* ---------------------------------------------------------------------------
* Core
* ---------------------------------------------------------------------------
.subckt pa_core gate_p gate_n drain_p drain_n code3 code2 code1 code0 vdd vss
XPMP  gate_p gate_n boost vdd vss pa_pump
XHP   gate_p drain_p vdd boost vss pa_half
XHN   gate_n drain_n vdd boost vss pa_half
XBANK drain_p drain_n code3 code2 code1 code0 vdd vss pa_bank
.ends pa_core
