stab: drive removed into a 3:1 load, ringing after the switches turn off
* ---------------------------------------------------------------------------
* stab.sp   RF input stopped with en high, 3:1 VSWR load
* ---------------------------------------------------------------------------

.include cells/lastune.spice
.param per=409.836p code=8 vswr_phase=0
* reltol 1e-3, abstol 10 nA, vntol 0.1 mV and an 8 ps step behind the
* edge-free drive of rf.inc move Pout by under 0.01 dB and det by under
* 1 mV against a 1 ps step (doc/sizing.rst, section 4)
.option method=gear reltol=1e-3 abstol=1e-8 vntol=1e-4

.include benches/supply.inc
.include benches/fixed_code.inc

* ---------------------------------------------------------------------------
* 3:1 load at vswr_phase
* ---------------------------------------------------------------------------
* Gamma is 0.5 at the given angle. The reactance is an inductor or a
* capacitor at 2.44 GHz, and the unused one is made negligible.
.param gre={0.5*cos(vswr_phase*3.14159265/180)} gim={0.5*sin(vswr_phase*3.14159265/180)}
.param den={(1-gre)*(1-gre)+gim*gim}
.param rl={50*(1-gre*gre-gim*gim)/den} xl={50*2*gim/den}
.param w0={6.2831853*2.44e9}
vsense_load rf_out la 0
rload     la      lb     {rl}
lload     lb      lc     {xl > 0 ? xl/w0 : 1f}
cload     lc      0      {xl < 0 ? -1/(w0*xl) : 1}
rdc       la      0      1meg

* ---------------------------------------------------------------------------
* RF stops at its low level, en stays high
* ---------------------------------------------------------------------------
.param rf_start=10n rf_stop={10n+250*per}
.include benches/rf.inc
ven       en_src  0      pwl(0 0 5n 0 5.03n {vdd})
ren       en_src  en     50

xdut rf_in en rf_out clk rst_n vdd_pa vdd_drv vdd_aux 0
+ clk_d rst_n_d en_d rf_on_d better_d
+ code3_d code2_d code1_d code0_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d
+ track_best_d track_now_d strobe_d done_d done code3 code2 code1 code0 lastune

* ---------------------------------------------------------------------------
* Run
* ---------------------------------------------------------------------------
* The input stops after 250 periods (112.5 ns). The start-up has settled by
* then at tt and fast (startup bench), not yet fully at slow and slow_cold,
* and the ringing is set by the off switches and the network. The early
* window holds the turn-off transient, the late one what is left 30 ns
* later.
.control
set num_threads=1
save v(xdut.drain_p) v(xdut.drain_n) v(xdut.gate_p) v(xdut.gate_n)
tran 8p 170n
let vdiff=v(xdut.drain_p)-v(xdut.drain_n)
meas tran early_pp pp vdiff from=113n to=123n
meas tran late_pp pp vdiff from=153n to=163n
meas tran gate_p_end max v(xdut.gate_p) from=153n to=163n
meas tran gate_n_end max v(xdut.gate_n) from=153n to=163n
let ring_ratio=late_pp/early_pp
print ring_ratio
.endc
.end
