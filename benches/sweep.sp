sweep: amplifier at a held bank code, waveforms for the code sweep
* ---------------------------------------------------------------------------
* sweep.sp   amplifier at one held bank code
* ---------------------------------------------------------------------------

.include cells/lastune.spice
.param per=409.836p code=8
* reltol 1e-3, abstol 10 nA, vntol 0.1 mV and an 8 ps step behind the
* edge-free drive of rf.inc move Pout by under 0.01 dB and det by under
* 1 mV against a 1 ps step (doc/sizing.rst, section 4)
.option method=gear reltol=1e-3 abstol=1e-8 vntol=1e-4

.include benches/supply.inc
.include benches/fixed_code.inc

* ---------------------------------------------------------------------------
* RF and enable through 50 ohm
* ---------------------------------------------------------------------------
.param rf_start=0 rf_stop=1
.include benches/rf.inc
ven       en_src  0      pwl(0 0 5n {vdd})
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

* ---------------------------------------------------------------------------
* Run
* ---------------------------------------------------------------------------
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rf_out) i(vsense_load) i(vsup_pa) i(vsup_drv) i(vsup_aux) v(rf_in) i(vsrc_rf)
+ v(xdut.det) v(xdut.drain_p) v(xdut.drain_n) v(xdut.gate_p)
* The gate settles within about 220 ns at slow, and det then moves by under
* 0.1 mV a window, so 300 ns leaves two settled windows at every corner.
tran 8p 300n
meas tran det_v avg v(xdut.det) from=284n to=300n
meas tran out_pp_v pp v(rf_out) from=290n to=300n
wrdata sweep.dat v(rf_out) i(vsense_load) i(vsup_pa) i(vsup_drv) i(vsup_aux) v(rf_in) i(vsrc_rf)
+ v(xdut.det) v(xdut.drain_p) v(xdut.drain_n) v(xdut.gate_p)
.endc
.end
