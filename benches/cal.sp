cal: whole amplifier from power-up, start-up search in d_cosim
* ---------------------------------------------------------------------------
* cal.sp   whole amplifier, search in d_cosim, power after settling
* ---------------------------------------------------------------------------

.include cells/lastune.spice
.param per=409.836p
* reltol 1e-3, abstol 10 nA, vntol 0.1 mV, trtol 7 kept with the logic's
* bridges and an 8 ps step behind the edge-free drive of rf.inc move Pout by
* under 0.01 dB and det by under 1 mV against a 1 ps step (doc/sizing.rst,
* section 4)
.option method=gear reltol=1e-3 abstol=1e-8 vntol=1e-4 xtrtol=7

.include benches/supply.inc

* ---------------------------------------------------------------------------
* RF and enable through 50 ohm
* ---------------------------------------------------------------------------
.param rf_start=10n rf_stop=1
.include benches/rf.inc
ven       en_src  0      pwl(0 0 30n 0 30.03n {vdd})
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

.include benches/gate_bias.inc

.include benches/search.inc
* signoff fills in $ROOT in the deck only, so the model stays here
.model hill_climb_model d_cosim simulation="ivlng" delay=100p
+ sim_args=["$ROOT/build/rtl/hill_climb_cosim.vvp"]

* ---------------------------------------------------------------------------
* Run
* ---------------------------------------------------------------------------
* The run stops 40 ns after done rises, which leaves the 20 ns of settling
* and the 40-period window (16.4 ns) that the post needs. A search that never
* finishes runs to 1 us, and the post then fails.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rf_out) i(vsense_load) i(vsup_pa) i(vsup_drv) i(vsup_aux) v(rf_in) i(vsrc_rf)
+ v(code3) v(code2) v(code1) v(code0) v(done)
+ v(xdut.bias_p) v(xdut.det) v(xdut.xbias.lift) v(xdut.xbias.xbp.pmid) i(vrep_lift) i(vrep_pump)
+ v(xdut.mid_p) v(xdut.dnw_p)
+ v(vdd_pa) v(xdut.drain_p) v(xdut.drain_n)
+ l.xdut.xchp.xl.l1#branch l.xdut.xchn.xl.l1#branch l.xdut.xbal.lpri#branch
+ @c.xdut.xbal.cwps[i] @c.xdut.xbal.cwns[i]
stop when v(done) > 0.6
tran 8p 1000n
let done_at=time[length(time)-1]
let done_ns=done_at*1e9
print done_ns
let run_end=done_at+40n
delete all
stop when time > $&run_end
resume
let start=run_end-16n
meas tran bias_v avg v(xdut.bias_p) from=$&start to=$&run_end
meas tran det_v avg v(xdut.det) from=$&start to=$&run_end
let lift_drop=v(xdut.xbias.lift)-v(xdut.bias_p)
let pump_drop=v(xdut.xbias.xbp.pmid)-v(xdut.bias_p)
meas tran drop_lift avg lift_drop from=$&start to=$&run_end
meas tran drop_pump avg pump_drop from=$&start to=$&run_end
meas tran i_rep_lift avg i(vrep_lift) from=$&start to=$&run_end
meas tran i_rep_pump avg i(vrep_pump) from=$&start to=$&run_end
let gate_lift_ua=-1e6*drop_lift*i_rep_lift
let gate_pump_ua=-1e6*drop_pump*i_rep_pump
print gate_lift_ua gate_pump_ua

* isolated well's junctions, forward voltage from power-up to the end
let well_top=v(xdut.mid_p)-v(xdut.dnw_p)
let well_bottom=-v(xdut.dnw_p)
meas tran well_top_fwd_v max well_top
meas tran well_bottom_fwd_v max well_bottom
print well_top_fwd_v well_bottom_fwd_v
wrdata cal.dat v(rf_out) i(vsense_load) i(vsup_pa) i(vsup_drv) i(vsup_aux) v(rf_in) i(vsrc_rf)
+ v(code3) v(code2) v(code1) v(code0) v(done)
+ v(vdd_pa) v(xdut.drain_p) v(xdut.drain_n)
+ l.xdut.xchp.xl.l1#branch l.xdut.xchn.xl.l1#branch l.xdut.xbal.lpri#branch
+ @c.xdut.xbal.cwps[i] @c.xdut.xbal.cwns[i]
.endc
.end
