* ---------------------------------------------------------------------------
* pa_core.spice   switch pair, self-biased cascodes, 4-bit bank
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* One half: lv switch under a self-biased hv cascode
* ---------------------------------------------------------------------------
* The gate takes its bias from lift, the rectified swing of both drains,
* through XRTOP. The pump only starts it: XMHO opens once lift passes the
* pump's level, and in steady state the pump's resistor carries no current.
.subckt pa_half gate drain vdd boost lift vss
* switch and cascode
XMSW  mid  gate vss vss  sg13_lv_nmos w=384u l=0.13u ng=64   ; 2.3 ohm at ss 85 C, 1.2 times the first cut for +0.3 dB at slow (doc/sizing.rst)
XMCAS drain bias mid mid sg13_hv_nmos w=768u l=0.45u ng=64   ; twice the switch, about 5 ohm at a 1.65 V gate, ss 85 C

* isolated well on a resistor
* The deep n-well hangs on 20 kohm, so the p-well to deep n-well junction
* sits in series with the deep n-well to substrate junction and the switch
* node no longer charges it every cycle.
XISO  mid dnw vss        isolbox w=80u l=16u
XRDNW dnw vdd vss        rppd w=0.5u l=39u                   ; 20 kohm, the well's RC is about 1 ns
CDNW  dnw vss            20f                                 ; wiring, estimate

* gate bias
XRTOP lift bias vss      rppd w=0.5u l=39u                   ; 20 kohm, 17 uA at slow, gate settled within 165 ns
XMHO  pmid hand boost boost sg13_lv_pmos w=10u l=0.13u ng=2  ; lv, so it opens only once lift is within 0.4 V of boost
XRHO  lift hand vss      rhigh w=0.5u l=37u                  ; 100 kohm
XDHO  boost boost hand hand sg13_lv_pmos w=1u l=0.13u       ; one drop caps the switch's gate at boost plus 0.8 V at fast
XRPMP pmid bias vss      rppd w=0.5u l=10u                   ; 5 kohm, gate up within about 100 ns
XCG   bias vss           cap_cmim w=45u l=45u                ; 3 pF, holds the gate against the source's swing
CCGS  bias vss           300f                                ; plate to substrate, estimate

* gate clamp
* Two narrow pmos sense the gate and turn on a wide hv shunt once the
* sense node passes its threshold, so the level moves little with the
* lift's current. It sits about 0.13 V lower at fast than at slow for equal
* current, which keeps the switch node inside 1.6 V at fast while the slow
* gate stays above 1.55 V.
XDC1  c1 c1 bias bias    sg13_lv_pmos w=0.5u l=0.13u
XDC2  sns sns c1 c1      sg13_lv_pmos w=0.5u l=0.13u
XRSN  sns vss vss        rppd w=0.5u l=390u                  ; 200 kohm, sense current near 2.5 uA
XMSH  bias sns vss vss   sg13_hv_nmos w=200u l=0.45u ng=20   ; subthreshold over the corners' currents

* drain tuning, fixed part
XCFX  drain vss          cap_cmim w=8.2u l=8.2u              ; 0.1 pF, puts the PAE optimum at mid-code at tt
CFXS  drain vss          10f                                 ; plate to substrate, estimate

* wiring, estimate
CWD   drain vss          40f
CWM   mid vss            30f
.ends pa_half

* ---------------------------------------------------------------------------
* Lift: cross-coupled doubler on the drains
* ---------------------------------------------------------------------------
* Each drain's swing, coupled at about 0.8, rides on vdd and is switched to
* lift by the opposite phase, so lift sits near vdd plus most of the
* drain's swing with no diode drop, about 2.1 V at slow and 2.8 V at fast.
* A diode ladder on hv pmos lost 0.7 V a stage at slow.
.subckt pa_lift drain_p drain_n lift vdd vss
XCA   na drain_p         cap_cmim w=26u l=26u                ; 1 pF
XCB   nb drain_n         cap_cmim w=26u l=26u
CCAS  drain_p vss        100f                                ; bottom plate on the drain, estimate
CCBS  drain_n vss        100f
XNA   vdd nb na na       sg13_hv_nmos w=20u l=0.45u ng=4     ; hv, the coupled swing reaches 2.5 V at fast
XNB   vdd na nb nb       sg13_hv_nmos w=20u l=0.45u ng=4
XPA   lift nb na lift    sg13_hv_pmos w=40u l=0.45u ng=8
XPB   lift na nb lift    sg13_hv_pmos w=40u l=0.45u ng=8
* The nmos bodies sit at their sources in isolated p-wells under a deep
* n-well at lift. The kit's isolation diodes stall the transient at
* power-up, so their junctions are held as capacitance, estimate.
CISA  na lift            20f
CISB  nb lift            20f
CISS  lift vss           30f
XCL   lift vss           cap_cmim w=26u l=26u                ; 1 pF hold
.ends pa_lift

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
* With the gate at vdd the drain peaks at only 1.4 V at slow, too little to
* start the lift quickly. The doubler lifts the gate until the lift takes
* over, and stops with the drive.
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
XLFT  drain_p drain_n lift vdd vss pa_lift
XHP   gate_p drain_p vdd boost lift vss pa_half
XHN   gate_n drain_n vdd boost lift vss pa_half
XBANK drain_p drain_n code3 code2 code1 code0 vdd vss pa_bank
.ends pa_core
