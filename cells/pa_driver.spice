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
* Two-input NAND
* ---------------------------------------------------------------------------
.subckt pa_nand2 a b out vdd vss
XMPA  out a vdd vdd      sg13_lv_pmos w=1u l=0.13u
XMPB  out b vdd vdd      sg13_lv_pmos w=1u l=0.13u
XMNA  out a x vss        sg13_lv_nmos w=1u l=0.13u
XMNB  x b vss vss        sg13_lv_nmos w=1u l=0.13u
.ends pa_nand2

* ---------------------------------------------------------------------------
* Driver
* ---------------------------------------------------------------------------
.subckt pa_driver rf_in en gate_p gate_n rf_on vdd vss

* true path, four stages
XP0   rf_in p1 vdd vss   pa_inv wn=1u wp=2u                  ; light load on the 50 ohm source
XP1   p1 p2 vdd vss      pa_inv wn=3u wp=6u
XP2   p2 c vdd vss       pa_inv wn=10u wp=20u                ; fan-out near three into the final stage

* complement path, a pass gate in place of the first inverter
XTGN  rf_in vdd n0 vss   sg13_lv_nmos w=0.7u l=0.13u         ; sized for one inverter delay
XTGP  rf_in vss n0 vdd   sg13_lv_pmos w=1.4u l=0.13u
XN0   n0 n1 vdd vss      pa_inv wn=3u wp=6u
XN1   n1 e vdd vss       pa_inv wn=10u wp=20u

* weak latch aligns the two final-stage inputs
XXCE  c e vdd vss        pa_inv wn=2u wp=4u
XXEC  e c vdd vss        pa_inv wn=2u wp=4u

* final stage on a switched rail
XFPP  gate_p c rail vdd  sg13_lv_pmos w=80u l=0.13u ng=16    ; 0.5 pF switch gate in 25 ps
XFPN  gate_p c foot vss  sg13_lv_nmos w=40u l=0.13u ng=8
XFNP  gate_n e rail vdd  sg13_lv_pmos w=80u l=0.13u ng=16
XFNN  gate_n e foot vss  sg13_lv_nmos w=40u l=0.13u ng=8
XHEAD rail act_b vdd vdd sg13_lv_pmos w=240u l=0.13u ng=48   ; 2 ohm, shared by both outputs
XFOOT foot act vss vss   sg13_lv_nmos w=120u l=0.13u ng=24
CRAIL rail vss           60f                                 ; wiring, estimate
CFOOT foot vss           40f                                 ; wiring, estimate

* slow common turn-off
* With the rail and foot open, only these weak devices discharge the switch
* gates, so the choke current decays through the channels over about 10 ns.
XBLP  gate_p act_b vss vss sg13_lv_nmos w=0.3u l=1.5u
XBLN  gate_n act_b vss vss sg13_lv_nmos w=0.3u l=1.5u

* RF sense
* Each node is recharged in its own half cycle and leaks away in about
* 1 ns, so rf_on falls whether the input stops high or low.
XSHP  seen_hi p1 vdd vdd sg13_lv_pmos w=1u l=0.13u
XSLP  seen_lo p2 vdd vdd sg13_lv_pmos w=1u l=0.13u
XSHL  seen_hi vdd vss vss sg13_lv_nmos w=0.15u l=4u          ; leak near 5 uA
XSLL  seen_lo vdd vss vss sg13_lv_nmos w=0.15u l=4u
CSH   seen_hi vss        5f                                  ; wiring, estimate
CSL   seen_lo vss        5f
XSN   seen_hi seen_lo rf_on_b vdd vss pa_nand2
XSI   rf_on_b rf_on vdd vss pa_inv wn=1u wp=2u

* enable
XEN   rf_on en act_b vdd vss pa_nand2
XEI   act_b act vdd vss  pa_inv wn=4u wp=8u
.ends pa_driver
