* ---------------------------------------------------------------------------
* pa_core.spice   switch pair, bootstrapped cascodes, 4-bit bank
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* One half: lv switch under a self-biased hv cascode
* ---------------------------------------------------------------------------
.subckt pa_half gate drain vdd boost vss
* switch and cascode
XMSW  mid  gate vss vss  sg13_lv_nmos w=320u l=0.13u ng=64   ; 3.1 ohm at ss 85 C, 5 um fingers
XMCAS drain bias mid mid sg13_hv_nmos w=640u l=0.45u ng=64   ; 6.8 ohm at 1.5 V gate, ss 85 C, few wide fingers for extraction

* isolated p-well of the cascode, body at its source
XISO  mid boost vss      isolbox w=80u l=16u                 ; deep n-well at boost stays above the source's 1.6 V

* bootstrap rectifier from the cascode's own drain
XDPK  drain peak         dpantenna w=10u l=10u               ; p+/n-well, 80 fF against the hold keeps the peak node's ripple small
XCPK  peak vss           cap_cmim w=26u l=26u                ; 1 pF hold
CPKS  peak vss           100f                                ; plate to substrate, estimate
XRTOP peak bias vss      rppd w=0.5u l=14u                   ; 7.2 kohm from the rectified drain peak
XRBOT bias vdd vss       rppd w=0.5u l=35u                   ; 18 kohm to vdd
XRPMP bias boost vss     rppd w=0.5u l=9.2u                  ; 4.8 kohm to the pump, gate near 1.45 vdd before the drain swings
XCG   bias vss           cap_cmim w=45u l=45u                ; 3 pF, holds the gate against the source's swing
CCGS  bias vss           300f                                ; plate to substrate, estimate
* alpha comes from the cascode's own gate-drain overlap, near 0.05

* wiring, estimate
CWD   drain vss          40f
CWM   mid vss            30f
.ends pa_half

* ---------------------------------------------------------------------------
* Bank bit: cap, series hv switch, cap
* ---------------------------------------------------------------------------
* The unit is 67 fF series and 100 fF to ground on each side, so the off
* switch node swings at 0.4 of the drain. The bit is differential, so its
* charging current returns through the on switch against the tank current.
* A bit of weight n is one cell with n units' area and width. The units are
* split again when the bank is drawn.
.subckt pa_bit drain_p drain_n bit bitb vss n=1
XCUP  drain_p sp         cap_cmim w={6.6u*sqrt(n)} l={6.6u*sqrt(n)}   ; 67 fF series unit
XCUN  drain_n sn         cap_cmim w={6.6u*sqrt(n)} l={6.6u*sqrt(n)}
XCSP  sp vss             cap_cmim w={8.1u*sqrt(n)} l={8.1u*sqrt(n)}   ; 100 fF divider leg, off switch cap adds to it
XCSN  sn vss             cap_cmim w={8.1u*sqrt(n)} l={8.1u*sqrt(n)}
CPLP  sp vss             {7f*n}                                       ; plate to substrate, estimate
CPLN  sn vss             {7f*n}
XMS   sp bit sn vss      sg13_hv_nmos w={24u*n} l=0.45u ng={4*n}      ; Q near 12 at tt with the gate at vdd
XRBP  bitb sp vss        rppd w=0.5u l={100u/n}                       ; 52 kohm a unit, nodes at vss when on, at vdd when off
XRBN  bitb sn vss        rppd w=0.5u l={100u/n}
.ends pa_bit

* ---------------------------------------------------------------------------
* Bank: four binary-weighted bits
* ---------------------------------------------------------------------------
.subckt pa_bank drain_p drain_n code3 code2 code1 code0 vdd vss
XI0   code0 b0 vdd vss   pa_core_inv
XI1   code1 b1 vdd vss   pa_core_inv
XI2   code2 b2 vdd vss   pa_core_inv
XI3   code3 b3 vdd vss   pa_core_inv

XB0   drain_p drain_n code0 b0 vss pa_bit n=1
XB1   drain_p drain_n code1 b1 vss pa_bit n=2
XB2   drain_p drain_n code2 b2 vss pa_bit n=4
XB3   drain_p drain_n code3 b3 vss pa_bit n=8
.ends pa_bank

.subckt pa_core_inv in out vdd vss
XMP   out in vdd vdd     sg13_lv_pmos w=1u l=0.13u
XMN   out in vss vss     sg13_lv_nmos w=0.5u l=0.13u
.ends pa_core_inv

* ---------------------------------------------------------------------------
* Start-up pump: cross-coupled doubler on the switch gate drive
* ---------------------------------------------------------------------------
* The drain bootstrap alone cannot leave the state with the gate at vdd,
* where the drain peaks below vdd plus the diode's 0.75 V. The doubler
* puts 2 vdd behind the bias dividers. It stops with the drive.
.subckt pa_pump phase_a phase_b boost vdd vss
XCPA  phase_a pa         cap_cmim w=14u l=14u                ; 0.3 pF, 1.4 kohm source at 2.44 GHz
XCPB  phase_b pb         cap_cmim w=14u l=14u
XMNA  vdd pb pa pa       sg13_lv_nmos w=2u l=0.13u           ; lv in its own p-well, no terminal pair sees more than vdd
XMNB  vdd pa pb pb       sg13_lv_nmos w=2u l=0.13u
* The nmos bodies sit at their sources in isolated p-wells under a deep
* n-well at boost. The kit's isolation diodes stall the transient at
* power-up, so their junctions are held as capacitance, estimate.
CISA  pa boost           10f
CISB  pb boost           10f
CISS  boost vss          15f
XMPA  boost pb pa boost  sg13_hv_pmos w=12u l=0.45u ng=2
XMPB  boost pa pb boost  sg13_hv_pmos w=12u l=0.45u ng=2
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
