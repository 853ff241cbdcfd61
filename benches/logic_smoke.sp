logic_smoke: hill climb in d_cosim through pa_logic_io
* ---------------------------------------------------------------------------
* logic_smoke.sp   search logic running inside ngspice
* ---------------------------------------------------------------------------

.option method=gear reltol=1e-4

* ---------------------------------------------------------------------------
* Supply and package
* ---------------------------------------------------------------------------

Vsupply     vdd_pin  0        {vdd}
Lpackage    vdd_pin  vdd_pkg  1n
Rpackage    vdd_pkg  vdd      0.2
* Stands in for the other blocks' supply decoupling
Cdecouple   vdd      0        20p

* ---------------------------------------------------------------------------
* Clock, reset and enables through 50 ohm
* ---------------------------------------------------------------------------

Vclk        clk_src    0  pulse(0 {vdd} 2n 30p 30p 4.97n 10n)
Rclk        clk_src    clk        50
Vrst_n      rst_n_src  0  pwl(0 0 20n 0 20.03n {vdd})
Rrst_n      rst_n_src  rst_n      50
Vrf_on      rf_on_src  0  pwl(0 0 40n 0 40.03n {vdd})
Rrf_on      rf_on_src  rf_on      50
Ven         en_src     0  pwl(0 0 60n 0 60.03n {vdd} 800n {vdd} 800.03n 0)
Ren         en_src     en         50

* ---------------------------------------------------------------------------
* Interface buffers
* ---------------------------------------------------------------------------

Xio clk rst_n en rf_on better
+ clk_d rst_n_d en_d rf_on_d better_d
+ code3_d code2_d code1_d code0_d trim3_d trim2_d trim1_d trim0_d
+ track_best_d track_now_d strobe_d done_d
+ code3 code2 code1 code0 trim3 trim2 trim1 trim0
+ track_best track_best_b track_now track_now_b strobe done
+ vdd 0 pa_logic_io

* ---------------------------------------------------------------------------
* Search logic in Icarus
* ---------------------------------------------------------------------------

Ain [clk_d rst_n_d en_d rf_on_d better_d]
+ [dig_clk dig_rst_n dig_en dig_rf_on dig_better] analog_to_logic
Asearch [dig_clk dig_rst_n dig_en dig_rf_on dig_better]
+ [dig_done dig_strobe dig_track_now dig_track_best
+ dig_trim3 dig_trim2 dig_trim1 dig_trim0 dig_code3 dig_code2 dig_code1 dig_code0]
+ hill_climb_model
Aout [dig_done dig_strobe dig_track_now dig_track_best
+ dig_trim3 dig_trim2 dig_trim1 dig_trim0 dig_code3 dig_code2 dig_code1 dig_code0]
+ [done_d strobe_d track_now_d track_best_d
+ trim3_d trim2_d trim1_d trim0_d code3_d code2_d code1_d code0_d] logic_to_analog

* Bridge and flop delays are set because XSPICE defaults to 1 ns
.model analog_to_logic  adc_bridge  in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model logic_to_analog  dac_bridge  out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=30p t_fall=30p
.model hill_climb_model d_cosim     simulation="ivlng" delay=100p
+ sim_args=["$ROOT/build/rtl/hill_climb_cosim.vvp"]

* ---------------------------------------------------------------------------
* Next-stage loads
* ---------------------------------------------------------------------------

Cload_code3         code3         0  400f
Cload_code2         code2         0  400f
Cload_code1         code1         0  400f
Cload_code0         code0         0  400f
Cload_trim3         trim3         0  30f
Cload_trim2         trim2         0  30f
Cload_trim1         trim1         0  30f
Cload_trim0         trim0         0  30f
Cload_track_best    track_best    0  80f
Cload_track_best_b  track_best_b  0  80f
Cload_track_now     track_now     0  80f
Cload_track_now_b   track_now_b   0  80f
Cload_strobe        strobe        0  100f
Cload_done          done          0  20f

* ---------------------------------------------------------------------------
* Amplifier, detector, holds and comparator stand-in
* ---------------------------------------------------------------------------

* The detector peaks at code 6 so that the climb has to reverse. With a 4 mV
* offset and 2 mV per trim step the trim settles on 5, which leaves -1 mV and
* keeps every trim decision 1 mV clear of a tie.
Bcode       code_value  0  v = (8*v(code3) + 4*v(code2) + 2*v(code1) + v(code0)) / {vdd}
Btrim       trim_value  0  v = (8*v(trim3) + 4*v(trim2) + 2*v(trim1) + v(trim0)) / {vdd}
Bdetector   det_ideal   0  v = 0.8 - 5m * (v(code_value) - 6) * (v(code_value) - 6)
Rdetector   det_ideal   det  1k
Cdetector   det         0    5p
Bthreshold  threshold   0  v = 4m + 2m * (v(trim_value) - 7.5)

Bhold_now   0  held_now   i = 2m * (v(det) - v(held_now)) * v(track_now) / {vdd}
Chold_now   held_now   0  1p
Rleak_now   held_now   0  1T
Bhold_best  0  held_best  i = 2m * (v(det) - v(held_best)) * v(track_best) / {vdd}
Chold_best  held_best  0  1p
Rleak_best  held_best  0  1T

Blatch      0  latch  i = 2m * v(strobe) / {vdd} * ((v(held_now) - v(held_best) > v(threshold)) ? {vdd} - v(latch) : -v(latch))
Clatch      latch  0  1p
Rleak_latch latch  0  1T
Rlatch      latch  better  1k

.ic v(held_now)=0 v(held_best)=0 v(latch)=0

* ---------------------------------------------------------------------------
* Run
* ---------------------------------------------------------------------------

.control
set num_threads=1
save v(vdd_pin) v(code3) v(code2) v(code1) v(code0) v(trim3) v(trim2) v(trim1) v(trim0)
+ v(done) v(en) v(strobe) v(track_best) v(track_best_b)
tran 100p 850n

* Thresholds follow the corner supply
meas tran supply find v(vdd_pin) at=1n
let half   = supply / 2
let low10  = supply / 10
let high90 = supply * 9 / 10

meas tran en_rise       when v(en)=$&half rise=1
meas tran done_rise     when v(done)=$&half rise=1
meas tran done_fall     when v(done)=$&half fall=1
meas tran code3_settled find v(code3) at=790n
meas tran code2_settled find v(code2) at=790n
meas tran code1_settled find v(code1) at=790n
meas tran code0_settled find v(code0) at=790n
meas tran trim3_settled find v(trim3) at=790n
meas tran trim2_settled find v(trim2) at=790n
meas tran trim1_settled find v(trim1) at=790n
meas tran trim0_settled find v(trim0) at=790n
meas tran code3_idle    find v(code3) at=849n
meas tran code2_idle    find v(code2) at=849n
meas tran code1_idle    find v(code1) at=849n
meas tran code0_idle    find v(code0) at=849n
meas tran strobe_low    when v(strobe)=$&low10 rise=1
meas tran strobe_high   when v(strobe)=$&high90 rise=1
meas tran code_low      when v(code1)=$&low10 rise=1
meas tran code_high     when v(code1)=$&high90 rise=1
meas tran best_rise     when v(track_best)=$&half rise=1
meas tran best_b_fall   when v(track_best_b)=$&half fall=1

let done_ns            = (done_rise - en_rise) * 1e9
let final_code         = 8*(code3_settled gt half) + 4*(code2_settled gt half) + 2*(code1_settled gt half) + (code0_settled gt half)
let final_trim         = 8*(trim3_settled gt half) + 4*(trim2_settled gt half) + 2*(trim1_settled gt half) + (trim0_settled gt half)
let idle_code          = 8*(code3_idle gt half) + 4*(code2_idle gt half) + 2*(code1_idle gt half) + (code0_idle gt half)
let abort_ns           = (done_fall - 800e-9) * 1e9
let strobe_rise_ps     = (strobe_high - strobe_low) * 1e12
let code_rise_ps       = (code_high - code_low) * 1e12
let track_best_skew_ps = (best_b_fall - best_rise) * 1e12
print done_ns final_code final_trim idle_code abort_ns strobe_rise_ps code_rise_ps track_best_skew_ps
.endc

.end
