* ---------------------------------------------------------------------------
* search.inc   search logic in d_cosim, clock and reset
* ---------------------------------------------------------------------------
vclk      clk_src 0      pulse(0 {vdd} 2n 30p 30p 4.97n 10n)
rclk      clk_src clk    50
vrst      rst_src 0      pwl(0 0 20n 0 20.03n {vdd})
rrst      rst_src rst_n  50

ain [clk_d rst_n_d en_d rf_on_d better_d]
+ [dig_clk dig_rst_n dig_en dig_rf_on dig_better] analog_to_logic
asearch [dig_clk dig_rst_n dig_en dig_rf_on dig_better]
+ [dig_done dig_strobe dig_track_now dig_track_best
+ dig_trim5 dig_trim4 dig_trim3 dig_trim2 dig_trim1 dig_trim0
+ dig_code3 dig_code2 dig_code1 dig_code0]
+ hill_climb_model
aout [dig_done dig_strobe dig_track_now dig_track_best
+ dig_trim5 dig_trim4 dig_trim3 dig_trim2 dig_trim1 dig_trim0
+ dig_code3 dig_code2 dig_code1 dig_code0]
+ [done_d strobe_d track_now_d track_best_d
+ trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d
+ code3_d code2_d code1_d code0_d] logic_to_analog

* Bridge and flop delays are set because XSPICE defaults to 1 ns
.model analog_to_logic  adc_bridge  in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model logic_to_analog  dac_bridge  out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=30p t_fall=30p
