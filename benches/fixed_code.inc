* ---------------------------------------------------------------------------
* fixed_code.inc   logic pins held by the bench, bank at {code}
* ---------------------------------------------------------------------------
.param bit3={floor(code/8)} bit2={floor(code/4)-2*floor(code/8)}
+ bit1={floor(code/2)-2*floor(code/4)} bit0={code-2*floor(code/2)}
vcode3    code3_d 0      pwl(0 0 5n {bit3*vdd})
vcode2    code2_d 0      pwl(0 0 5n {bit2*vdd})
vcode1    code1_d 0      pwl(0 0 5n {bit1*vdd})
vcode0    code0_d 0      pwl(0 0 5n {bit0*vdd})
vtrim5    trim5_d 0      pwl(0 0 5n {vdd})
vtrim4    trim4_d 0      0
vtrim3    trim3_d 0      0
vtrim2    trim2_d 0      0
vtrim1    trim1_d 0      0
vtrim0    trim0_d 0      0
vtrack_b  track_best_d 0 0
vtrack_n  track_now_d 0  0
vstrobe   strobe_d 0     0
vdone     done_d 0       0
vclk      clk     0      0
vrst      rst_n   0      0
