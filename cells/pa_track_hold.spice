* ---------------------------------------------------------------------------
* pa_track_hold.spice   matched track-and-hold pair on the detector
* ---------------------------------------------------------------------------

.subckt pa_track_hold det track_best track_now best now vdd vss

* ---------------------------------------------------------------------------
* Best-so-far cell
* ---------------------------------------------------------------------------

* Gate phases
* Each dummy turns on one inverter delay after its own switch turns off, so it takes up that switch's channel charge.
XMbestap  best_off  track_best vdd vdd sg13_lv_pmos w=1u   l=0.13u
XMbestan  best_off  track_best vss vss sg13_lv_nmos w=0.5u l=0.13u
XMbestbp  best_on   best_off   vdd vdd sg13_lv_pmos w=1u   l=0.13u
XMbestbn  best_on   best_off   vss vss sg13_lv_nmos w=0.5u l=0.13u
XMbestcp  best_dum  best_on    vdd vdd sg13_lv_pmos w=1u   l=0.13u
XMbestcn  best_dum  best_on    vss vss sg13_lv_nmos w=0.5u l=0.13u

* Switch and dummies
XMbestsn  det  best_on  best vss sg13_lv_nmos w=1u   l=0.13u          $ passes the low end at slow
XMbestsp  det  best_off best vdd sg13_lv_pmos w=2u   l=0.13u          $ passes the high end at fast
XMbestdn  best best_dum best vss sg13_lv_nmos w=0.5u l=0.13u          $ half-size dummy
XMbestdp  best best_on  best vdd sg13_lv_pmos w=1u   l=0.13u          $ half-size dummy

* Hold
XCbest    best vss      cap_cmim     w=11.5u l=11.5u                  $ 0.2 pF, a tenth of the detector's
Cwbest    best vss      5f                                            $ estimate, wiring to comparator

* ---------------------------------------------------------------------------
* Present-code cell
* ---------------------------------------------------------------------------

* Gate phases
XMnowap   now_off   track_now  vdd vdd sg13_lv_pmos w=1u   l=0.13u
XMnowan   now_off   track_now  vss vss sg13_lv_nmos w=0.5u l=0.13u
XMnowbp   now_on    now_off    vdd vdd sg13_lv_pmos w=1u   l=0.13u
XMnowbn   now_on    now_off    vss vss sg13_lv_nmos w=0.5u l=0.13u
XMnowcp   now_dum   now_on     vdd vdd sg13_lv_pmos w=1u   l=0.13u
XMnowcn   now_dum   now_on     vss vss sg13_lv_nmos w=0.5u l=0.13u

* Switch and dummies
XMnowsn   det  now_on   now  vss sg13_lv_nmos w=1u   l=0.13u
XMnowsp   det  now_off  now  vdd sg13_lv_pmos w=2u   l=0.13u
XMnowdn   now  now_dum  now  vss sg13_lv_nmos w=0.5u l=0.13u
XMnowdp   now  now_on   now  vdd sg13_lv_pmos w=1u   l=0.13u

* Hold
XCnow     now  vss      cap_cmim     w=11.5u l=11.5u
Cwnow     now  vss      5f                                            $ estimate, wiring to comparator

.ends pa_track_hold
