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
XMreplica bias  bias  offset offset sg13_hv_nmos w=15u l=0.45u ng=2     $ follower's mean current density
XRoffset  offset vss  vss        rhigh        w=0.5u l=3.3u             $ 9 kohm, 0.27 V sets the det level
XCbias    bias  vss              cap_cmim     w=12u  l=12u              $ holds bias against RF through Rgate

* Divider
XCtop     div   sense            cap_cmim     w=12u  l=12u              $ bottom plate on the 50 ohm port
XCbottom  div   vss              cap_cmim     w=9u   l=9u               $ ratio near 0.5 with the follower gate
XRgate    bias  div   vss        rhigh        w=0.5u l=3.6u             $ 10 kohm, 5 ns with the divider
Cplate    sense vss  12f                                                $ estimate, Ctop plate to substrate
Cwdiv     div   vss  5f                                                 $ estimate, wiring

* Follower and hold
* The follower sits in an isolated p-well with its body at its source, so its gain stays near one.
XMfollow  vdd   div   hold  hold sg13_hv_nmos w=60u  l=0.45u ng=12      $ near weak inversion at the 120 uA mean
XChold    hold  vss              cap_cmim     w=26u  l=26u              $ 1 pF, 50 mV sawtooth at 120 uA
Cwell     hold  vss  30f                                                $ estimate, p-well to deep n-well

* Ripple filter
* Two 1 ns sections cut the 2.44 GHz ripple 200 times and add little to the settling.
XRfirst   hold  mid   vss        rppd         w=1u   l=3.6u             $ 1 kohm
XCmid     mid   vss              cap_cmim     w=26u  l=26u              $ 1 pF
XRsecond  mid   det   vss        rppd         w=2u   l=3.6u             $ 500 ohm
XCfilter  det   vss              cap_cmim     w=36.5u l=36.5u           $ 2 pF, ten times a track-and-hold cap
Cwdet     det   vss  10f                                                $ estimate, wiring to track-and-hold

.ends pa_detector
