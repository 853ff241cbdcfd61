stress: power-up, search, settled code, RF stopping and en falling
* ---------------------------------------------------------------------------
* stress.sp   whole sequence for the peak terminal voltages
* ---------------------------------------------------------------------------

.include cells/lastune.spice
.param per=409.836p
.option method=gear reltol=1e-4

.include benches/supply.inc

* ---------------------------------------------------------------------------
* RF bursts and enable through 50 ohm
* ---------------------------------------------------------------------------
* The first burst runs through the search and stops just after an edge at
* 730 ns. The second starts at 760 ns and en falls under it at 800 ns.
vsrc_rf   rf_a    0      pulse(0 {vdd} 10n 30p 30p {per/2-30p} {per} 1757)
vsrc_rf2  rf_src  rf_a   pulse(0 {vdd} 760n 30p 30p {per/2-30p} {per})
rsrc_rf   rf_src  rf_in  50
ven       en_src  0      pwl(0 0 30n 0 30.03n {vdd} 800n {vdd} 800.03n 0)
ren       en_src  en     50

xdut rf_in en rf_out clk rst_n vdd_pa vdd_drv vdd_aux 0
+ clk_d rst_n_d en_d rf_on_d better_d
+ code3_d code2_d code1_d code0_d trim3_d trim2_d trim1_d trim0_d
+ track_best_d track_now_d strobe_d done_d done code3 code2 code1 code0 lastune
vsense_load rf_out load 0
rload     load    0      50
cdone     done    0      20f

.include benches/search.inc
* signoff fills in $ROOT in the deck only, so the model stays here
.model hill_climb_model d_cosim simulation="ivlng" delay=100p
+ sim_args=["$ROOT/build/rtl/hill_climb_cosim.vvp"]

.control
set num_threads=1
tran 2p 840n
.endc
.end
