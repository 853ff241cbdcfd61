* ---------------------------------------------------------------------------
* pa_driver.spice   tapered differential switch driver with RF sense
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Inverter
* ---------------------------------------------------------------------------
.subckt pa_inv in out vdd vss wn=1u wp=2u
XMP   out in vdd vdd     sg13_lv_pmos w={wp} l=0.13u ng={max(1,floor(wp/5u))}
XMN   out in vss vss     sg13_lv_nmos w={wn} l=0.13u ng={max(1,floor(wn/5u))}
.ends pa_inv

* ---------------------------------------------------------------------------
* Inverter forced high while en is low
* ---------------------------------------------------------------------------
* XMPX holds the stack node at vdd while en is low. Left floating, it is
* pulled below vss by the running input and puts vdd plus a junction drop
* across XMN.
.subckt pa_gated_inv in en out vdd vss wn=1u wp=2u
XMP   out in vdd vdd     sg13_lv_pmos w={wp} l=0.13u ng={max(1,floor(wp/5u))}
XMPE  out en vdd vdd     sg13_lv_pmos w=1u l=0.13u
XMN   out in x vss       sg13_lv_nmos w={wn} l=0.13u ng={max(1,floor(wn/5u))}
XMNE  x en vss vss       sg13_lv_nmos w={3*wn} l=0.13u ng={max(1,floor(3*wn/5u))}
XMPX  x en vdd vdd       sg13_lv_pmos w=2u l=0.13u
.ends pa_gated_inv

* ---------------------------------------------------------------------------
* Two-input NAND
* ---------------------------------------------------------------------------
.subckt pa_nand2 a b out vdd vss wn=1u wp=1u
XMPA  out a vdd vdd      sg13_lv_pmos w={wp} l=0.13u
XMPB  out b vdd vdd      sg13_lv_pmos w={wp} l=0.13u
XMNA  out a x vss        sg13_lv_nmos w={wn} l=0.13u
XMNB  x b vss vss        sg13_lv_nmos w={wn} l=0.13u
.ends pa_nand2

* ---------------------------------------------------------------------------
* Driver
* ---------------------------------------------------------------------------
* wfinal is the final stage's pmos width and scales with the core's switch
* width, 100u for a 384u switch. The final nmos, the head and the bleed
* resistors follow it, so overlap and turn-off time stay put.
.subckt pa_driver rf_in en gate_p gate_n rf_on vdd vss wfinal=100u

* true path, four stages
XP0   rf_in p1 vdd vss   pa_inv wn=2u wp=4u                  ; sized with the pass gate, which it must keep pace with
XP1   p1 act p2 vdd vss  pa_gated_inv wn=3u wp=6u
XP2   p2 c vdd vss       pa_inv wn=10u wp=26u                ; c above vdd/2 48 % of the period at slow, 41 % with 20u

* complement path, a pass gate in place of the first inverter
XTGN  rf_in vdd n0 vss   sg13_lv_nmos w=1.2u l=0.13u         ; 0.1u less takes about 2 % off gate_n's duty at slow
XTGP  rf_in vss n0 vdd   sg13_lv_pmos w=2.3u l=0.13u         ; 0.1u more on both moves the paths' skew about 3 ps
XN0   n0 act n1 vdd vss  pa_gated_inv wn=3u wp=6u
XN1   n1 e vdd vss       pa_inv wn=10u wp=26u

* final stage on a switched rail
* The nmos is weaker than the pmos, so each gate rises before the other
* falls and the switches make before they break. The nmos's share sets the
* duty and the overlap: half the pmos gives about 51 % and 6 ps a
* transition at fast and 53 % at slow (driver bench), and each 0.05 more
* takes about 1 % off at slow and 0.4 % at fast.
XFPP  gate_p c rail vdd  sg13_lv_pmos w={wfinal} l=0.13u ng={floor(wfinal/5u)}
XFPN  gate_p c vss vss   sg13_lv_nmos w={wfinal*0.5} l=0.13u ng={max(1,floor(wfinal*0.5/5u))}
XFNP  gate_n e rail vdd  sg13_lv_pmos w={wfinal} l=0.13u ng={floor(wfinal/5u)}
XFNN  gate_n e vss vss   sg13_lv_nmos w={wfinal*0.5} l=0.13u ng={max(1,floor(wfinal*0.5/5u))}
XHEAD rail hold_b vdd vdd sg13_lv_pmos w={10*wfinal} l=0.13u ng={floor(10*wfinal/5u)}   ; about a tenth of a final pmos's resistance
CRAIL rail vss           60f                                 ; wiring, estimate

* slow common turn-off
* Idle forces c and e low, so both gates hang on the rail. The weak pull-up
* on hold_b then opens the head over about 2 ns, and the bleeds take both
* gates down together, so the choke current decays through the channels.
XHI   act hold_b vdd vss pa_inv wn=2u wp=3.3u                ; scaled with the head's gate
XBSP  gate_p hold_b bp vss sg13_lv_nmos w=2u l=0.13u
XBSN  gate_n hold_b bn vss sg13_lv_nmos w=2u l=0.13u
XRBP  bp vss vss         rppd w=0.5u l={8u*56u/wfinal}       ; 2.3 kohm at wfinal=100u
XRBN  bn vss vss         rppd w=0.5u l={8u*56u/wfinal}

* RF sense
* Each node is recharged in its own half cycle and leaks away in about
* 1 ns, so rf_on falls whether the input stops high or low.
XSHP  seen_hi p1 vdd vdd sg13_lv_pmos w=1u l=0.13u
XSLP  seen_lo rf_in vdd vdd sg13_lv_pmos w=1u l=0.13u
XSHL  seen_hi vdd vss vss sg13_lv_nmos w=0.15u l=4u          ; leak near 5 uA
XSLL  seen_lo vdd vss vss sg13_lv_nmos w=0.15u l=4u
CSH   seen_hi vss        5f                                  ; wiring, estimate
CSL   seen_lo vss        5f
XSN   seen_hi seen_lo rf_on_b vdd vss pa_nand2
XSI   rf_on_b rf_on vdd vss pa_inv wn=1u wp=2u

* enable
XEN   rf_on en act_b vdd vss pa_nand2 wn=2u wp=2u
XEI   act_b act vdd vss  pa_inv wn=4u wp=8u
.ends pa_driver
