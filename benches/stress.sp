stress: power-up, search in d_cosim and the settled code
* ---------------------------------------------------------------------------
* stress.sp   power-up and search for the peak terminal voltages
* ---------------------------------------------------------------------------

.include cells/lastune.spice
.param per=409.836p
* Tolerances and step as in the cal deck. A sine of f0 read at 8 ps steps
* peaks at most 0.2 % low.
.option method=gear reltol=1e-3 abstol=1e-8 vntol=1e-4 xtrtol=7

.include benches/supply.inc

* ---------------------------------------------------------------------------
* RF and enable, switched by the run through 30 ps edges and 50 ohm
* ---------------------------------------------------------------------------
brf_raw   rf_raw  0      v = {vdd/2*(1+tanh(6*sin(6.283185307*time/per-1.570796327)))}
vrf_ctl   rf_set  0      0
rrf_ctl   rf_set  rf_ctl 1k
crf_ctl   rf_ctl  0      30f
brf       rf_src  0      v = v(rf_raw)*v(rf_ctl)
rsrc_rf   rf_src  rf_in  50
ven_ctl   en_set  0      0
ren_ctl   en_set  en_ctl 1k
cen_ctl   en_ctl  0      30f
ben       en_src  0      v = {vdd}*v(en_ctl)
ren       en_src  en     50

xdut rf_in en rf_out clk rst_n vdd_pa vdd_drv vdd_aux 0
+ clk_d rst_n_d en_d rf_on_d better_d
+ code3_d code2_d code1_d code0_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d
+ track_best_d track_now_d strobe_d done_d done code3 code2 code1 code0 lastune
vsense_load rf_out load 0
rload     load    0      50
cdone     done    0      20f

.include benches/search.inc
* signoff fills in $ROOT in the deck only, so the model stays here
.model hill_climb_model d_cosim simulation="ivlng" delay=100p
+ sim_args=["$ROOT/build/rtl/hill_climb_cosim.vvp"]

* ---------------------------------------------------------------------------
* Run
* ---------------------------------------------------------------------------
* The RF input starts at 10 ns and en rises at 30 ns, as in the cal deck,
* so the search takes the cal's path at fast. The run ends 30 ns after
* done, on the settled code. The stop events, with the RF input restarting
* while en is high, run in stress_stop.sp from a settled state.
.control
set num_threads=1
stop when time > 10n
tran 8p 1500n
alter vrf_ctl dc=1
delete all
stop when time > 30n
resume
alter ven_ctl dc=1
delete all
stop when v(done) > 0.6
resume
let mark=time[length(time)-1]+30n
delete all
stop when time > $&mark
resume
.endc
.end
