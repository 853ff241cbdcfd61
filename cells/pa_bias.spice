* ---------------------------------------------------------------------------
* pa_bias.spice   cascode gate bias, lift, start-up pump, well bias
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* One half: cascode gate bias and isolated well
* ---------------------------------------------------------------------------
* The gate takes its bias from lift, the rectified swing of both drains,
* through XRTOP. The pump only starts it: XMHO opens once lift passes the
* pump's level, and in steady state the pump's resistor carries no current.
.subckt pa_half_bias bias mid dnw vdd boost lift vss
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
.ends pa_half_bias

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
* Bias
* ---------------------------------------------------------------------------
.subckt pa_bias gate_p gate_n drain_p drain_n bias_p bias_n mid_p mid_n dnw_p dnw_n vdd vss
XPMP  gate_p gate_n boost vdd vss pa_pump
XLFT  drain_p drain_n lift vdd vss pa_lift
XBP   bias_p mid_p dnw_p vdd boost lift vss pa_half_bias
XBN   bias_n mid_n dnw_n vdd boost lift vss pa_half_bias

* wiring to the core, estimate
CWBP  bias_p vss         10f
CWBN  bias_n vss         10f
.ends pa_bias
