* ---------------------------------------------------------------------------
* pa_detector.spice   peak detector at the output port
* ---------------------------------------------------------------------------

.subckt pa_detector sense en det vdd vss

* Enable
XMeninvp  en_b  en    vdd   vdd  sg13_lv_pmos w=1u   l=0.13u            $ logic inverter
XMeninvn  en_b  en    vss   vss  sg13_lv_nmos w=0.5u l=0.13u
XMenable  rail  en_b  vdd   vdd  sg13_lv_pmos w=2u   l=0.13u            $ carries only the reference current

* Reference current
XRref     rail  nref  vss        rhigh        w=0.5u l=58u              $ 160 kohm, 5 uA at 1.2 V
XMref     nref  nref  vss   vss  sg13_lv_nmos w=1u   l=1u               $ long for mirror accuracy
XMoffn    nref  en_b  vss   vss  sg13_lv_nmos w=0.5u l=0.13u            $ mirrors off while disabled

* Follower discharge
XMsink    hold  nref  vss   vss  sg13_lv_nmos w=24u  l=1u   ng=6        $ 24x reference, 120 uA sets the loop speed

* Replica bias
XMmirn    pgate nref  vss   vss  sg13_lv_nmos w=1u   l=1u
XMmirp    pgate pgate vdd   vdd  sg13_lv_pmos w=4u   l=1u               $ weak inversion, low headroom
XMbiasp   bias  pgate vdd   vdd  sg13_lv_pmos w=24u  l=1u   ng=6        $ 6x reference, 30 uA slews the divider up in 20 ns
XMoffp    pgate en    vdd   vdd  sg13_lv_pmos w=0.5u l=0.13u
XMreplica bias  bias  vss   vss  sg13_hv_nmos w=30u  l=0.45u ng=4       $ follower's mean current density
XCbias    bias  vss              cap_cmim     w=12u  l=12u              $ holds bias against RF through Rgate

* Divider
* The follower's own gate is the bottom of the divider, so det gains about 0.85 V per volt at rf_out.
* A larger Ctop would lift det at fast into the follower's compression near vdd.
XCtop     div   sense            cap_cmim     w=20u  l=20u              $ 0.6 pF, bottom plate on the 50 ohm port
XRgate    bias  div   vss        rhigh        w=0.5u l=3.6u             $ 10 kohm
Cplate    sense vss  32f                                                $ estimate, Ctop plate to substrate
Cwdiv     div   vss  5f                                                 $ estimate, wiring

* Follower and hold
* The follower sits in an isolated p-well with its body at its source, so its gain stays near one.
XMfollow  vdd   div   hold  hold sg13_hv_nmos w=120u l=0.45u ng=24      $ wide, so the peak current needs little overdrive
XChold    hold  vss              cap_cmim     w=37u  l=37u              $ 2 pF, 25 mV sawtooth at 120 uA
Cwell     hold  vss  60f                                                $ estimate, p-well to deep n-well

* Ripple filter
* Two 1 ns sections cut the 2.44 GHz ripple 200 times and add little to the settling.
XRfirst   hold  mid   vss        rppd         w=1u   l=3.6u             $ 1 kohm
XCmid     mid   vss              cap_cmim     w=26u  l=26u              $ 1 pF
XRsecond  mid   det   vss        rppd         w=2u   l=3.6u             $ 500 ohm
XCfilter  det   vss              cap_cmim     w=36.5u l=36.5u           $ 2 pF, ten times a track-and-hold cap
Cwdet     det   vss  10f                                                $ estimate, wiring to track-and-hold

.ends pa_detector
