* ---------------------------------------------------------------------------
* stop_events.inc   amplifier at a held code, power-up and stop events
* ---------------------------------------------------------------------------
.param per=409.836p code=8
* Tolerances and step as in the cal deck. A sine of f0 read at 8 ps steps
* peaks at most 0.2 % low.
.option method=gear reltol=1e-3 abstol=1e-8 vntol=1e-4

.include benches/supply.inc
.include benches/fixed_code.inc

* ---------------------------------------------------------------------------
* Event times
* ---------------------------------------------------------------------------
* en rises once the supplies are up, with the RF input already running. The
* input stops 150 ns later, halfway through a high half, so that its last
* pulse is cut short. It restarts 30 ns later, and en falls 30 ns after that.
.param t_en=10n
.param t_stop={391*per + per/2}
.param t_restart={t_stop + 30n}
.param t_off={t_restart + 30n}

* ---------------------------------------------------------------------------
* RF and enable, switched through 30 ps edges and 50 ohm
* The raw wave is the one of benches/rf.inc, whose high half is centred at per/2.
* ---------------------------------------------------------------------------
brf_raw   rf_raw  0      v = {vdd/2*(1+tanh(6*sin(6.283185307*time/per-1.570796327)))}
vrf_ctl   rf_set  0      pwl(0 1 {t_stop} 1 {t_stop+1p} 0 {t_restart} 0 {t_restart+1p} 1)
rrf_ctl   rf_set  rf_ctl 1k
crf_ctl   rf_ctl  0      30f
brf       rf_src  0      v = v(rf_raw)*v(rf_ctl)
rsrc_rf   rf_src  rf_in  50
ven_ctl   en_set  0      pwl(0 0 {t_en} 0 {t_en+1p} 1 {t_off} 1 {t_off+1p} 0)
ren_ctl   en_set  en_ctl 1k
cen_ctl   en_ctl  0      30f
ben       en_src  0      v = {vdd}*v(en_ctl)
ren       en_src  en     50

* ---------------------------------------------------------------------------
* Amplifier and load
* ---------------------------------------------------------------------------
xdut rf_in en rf_out clk rst_n vdd_pa vdd_drv vdd_aux 0
+ clk_d rst_n_d en_d rf_on_d better_d
+ code3_d code2_d code1_d code0_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d
+ track_best_d track_now_d strobe_d done_d done code3 code2 code1 code0 lastune
vsense_load rf_out load 0
rload     load    0      50
cdone     done    0      20f

