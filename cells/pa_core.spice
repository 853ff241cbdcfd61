* ---------------------------------------------------------------------------
* pa_core.spice   drawn switch pair, cascodes and 4-bit bank
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* One half: lv switch under an hv cascode
* ---------------------------------------------------------------------------
* The cascode sits in an isolated p-well tied to its source (mid), over the
* n-well ring dnw. The well's junctions and the gate's bias network are in
* pa_bias, since the extraction gives no device for them.
.subckt pa_half gate drain bias mid vss
XMSW  mid  gate vss vss  sg13_lv_nmos w=384u l=0.13u ng=16   ; 2.3 ohm at ss 85 C, 1.2 times the first cut for +0.3 dB at slow (doc/sizing.rst), 24 um fingers
* The cascode is two devices of 16 fingers of 24 um, drawn so: the kit's
* model puts a gate resistance on each instance, 20 ohm for the pair at
* f0 against 46 ohm for one 16-finger device of 48 um, which let the
* drains pull the gate off its bias (doc/layout.rst).
XMCA1 drain bias mid mid sg13_hv_nmos w=384u l=0.45u ng=16   ; with XMCA2 twice the switch, about 5 ohm at a 1.65 V gate, ss 85 C
XMCA2 drain bias mid mid sg13_hv_nmos w=384u l=0.45u ng=16
XCFX  drain vss          cap_cmim w=8.2u l=8.2u              ; 0.1 pF, fixed part of the drain tuning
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
* A bit of weight n holds n unit caps on each side, matched in a common
* centroid array. The count sits on the kit's cap_cmim as m, because the
* loose bits of the bank bench take n as a parameter. The series switch
* has 24 um fingers and the drivers 12 um at most, as drawn.
.subckt pa_bit drain_p drain_n code vdd vss n=1 unit=1
.param side  = {5.4u*sqrt(unit)}
.param wser  = {48u*n*unit}
.param wsh   = {8u*n*unit}

* gate drive
XMPC  bitb code vdd vdd    sg13_lv_pmos w=1u       l=0.13u
XMNC  bitb code vss vss    sg13_lv_nmos w=0.5u     l=0.13u
XMPG  gate bitb vdd vdd    sg13_lv_pmos w={6u*n}   l=0.13u ng={max(1,n/2)}   ; strong, the overlap kick stays inside lv ratings
XMNG  gate bitb vss vss    sg13_lv_nmos w={3u*n}   l=0.13u ng={max(1,n/4)}

* series caps, bottom plate on the switch node
XCP   drain_p sp           cap_cmim w={side} l={side} m={n}
XCN   drain_n sn           cap_cmim w={side} l={side} m={n}

* series switch and shunts
XMS   sp gate sn vss       sg13_hv_nmos w={wser} l=0.45u ng={2*n}
XMHP  sp gate vss vss      sg13_hv_nmos w={wsh}  l=0.45u ng={n}
XMHN  sn gate vss vss      sg13_hv_nmos w={wsh}  l=0.45u ng={n}

* off bias, 0.75 vdd
XRT   bitb bias vss        rhigh w=0.5u l={34u/n}                    ; 100 kohm / n
XRB   bias vss vss         rhigh w=0.5u l={101u/n}                   ; 300 kohm / n
XRP   bias sp vss          rhigh w=0.5u l={34u/n}                    ; 100 kohm / n
XRN   bias sn vss          rhigh w=0.5u l={34u/n}
.ends pa_bit

* ---------------------------------------------------------------------------
* Bank: four binary-weighted bits
* ---------------------------------------------------------------------------
* unit scales every bit's capacitance and switch together, so the span
* moves with it and the ratio stays. The drawn bank is unit=1.
.subckt pa_bank drain_p drain_n code3 code2 code1 code0 vdd vss unit=1
XB0   drain_p drain_n code0 vdd vss pa_bit n=1 unit={unit}
XB1   drain_p drain_n code1 vdd vss pa_bit n=2 unit={unit}
XB2   drain_p drain_n code2 vdd vss pa_bit n=4 unit={unit}
XB3   drain_p drain_n code3 vdd vss pa_bit n=8 unit={unit}
.ends pa_bank

* ---------------------------------------------------------------------------
* Core
* ---------------------------------------------------------------------------
* dnw_p and dnw_n are the n-well rings around the cascodes' wells, which
* only pa_bias loads.
.subckt pa_core gate_p gate_n drain_p drain_n bias_p bias_n mid_p mid_n dnw_p dnw_n
+ code3 code2 code1 code0 vdd vss
XHP   gate_p drain_p bias_p mid_p vss pa_half
XHN   gate_n drain_n bias_n mid_n vss pa_half
XBANK drain_p drain_n code3 code2 code1 code0 vdd vss pa_bank
.ends pa_core
