stack: core at code 8, off drains driven with the tuned half-sine
* ---------------------------------------------------------------------------
* stack.sp   effective drain capacitance and loss of the core at f0
* ---------------------------------------------------------------------------

.param per=409.836p
* the window is the last 40 periods of 200 ns
.option method=gear reltol=1e-4

* ---------------------------------------------------------------------------
* Supply and gate drive
* ---------------------------------------------------------------------------
* The gates switch with 40 ps edges through 5 ohm, as from the final stage.
* gate_p is high in the first half of each period.
vsupply   sup     0      {vdd}
rpackage  sup     vdd    0.2
vgate_p   gp_s    0      pulse(0 {vdd} 0 40p 40p {per/2-40p} {per})
rgate_p   gp_s    gate_p 5
vgate_n   gn_s    0      pulse({vdd} 0 0 40p 40p {per/2-40p} {per})
rgate_n   gn_s    gate_n 5

* ---------------------------------------------------------------------------
* Drains
* ---------------------------------------------------------------------------
* Each drain follows the ideal current-mode waveform, a half-sine of peak
* pi vdd while its switch is off and zero while it is on, so the stack is
* measured at zero-voltage switching. The peak is capped at 3.4 V, because
* pi vdd at fast (4.15 V) stops the run with a time step too small.
bdrive_p  dps     0      v = min(3.14159*vdd, 3.4)*max(0, -sin(6.28319*time/per))
vsense_p  dps     dpm    0
rdrive_p  dpm     drain_p 1
bdrive_n  dns     0      v = min(3.14159*vdd, 3.4)*max(0, sin(6.28319*time/per))
vsense_n  dns     dnm    0
rdrive_n  dnm     drain_n 1

* ---------------------------------------------------------------------------
* Core at mid-scale code
* ---------------------------------------------------------------------------
vcode3    c3_s    0      {vdd}
rcode3    c3_s    code3  1k
rcode2    code2   0      1k
rcode1    code1   0      1k
rcode0    code0   0      1k
xcore     gate_p gate_n drain_p drain_n bias_p bias_n mid_p mid_n dnw_p dnw_n
+ code3 code2 code1 code0 vdd 0 pa_core
xbias     gate_p gate_n drain_p drain_n bias_p bias_n mid_p mid_n dnw_p dnw_n vdd 0 pa_bias

* ---------------------------------------------------------------------------
* Fundamental of drain_p's voltage and current, power into it
* ---------------------------------------------------------------------------
bv_cos    v_cos   0      v = v(drain_p)*cos(6.28319*time/per)
bv_sin    v_sin   0      v = v(drain_p)*sin(6.28319*time/per)
bi_cos    i_cos   0      v = i(vsense_p)*cos(6.28319*time/per)
bi_sin    i_sin   0      v = i(vsense_p)*sin(6.28319*time/per)
bpower    power   0      v = v(drain_p)*i(vsense_p)

.control
set num_threads=1
save v(drain_p) v(v_cos) v(v_sin) v(i_cos) v(i_sin) v(power)
+ v(bias_p) v(mid_p)
tran 4p 200n
meas tran vc avg v(v_cos) from=183.607n to=200n
meas tran vs avg v(v_sin) from=183.607n to=200n
meas tran ic avg v(i_cos) from=183.607n to=200n
meas tran is avg v(i_sin) from=183.607n to=200n
meas tran loss avg v(power) from=183.607n to=200n
meas tran bias avg v(bias_p) from=183.607n to=200n
meas tran mid_pk max v(mid_p) from=183.607n to=200n

* I/V of the fundamental phasors, each x(t) = a cos + b sin read as a - jb
let mag = vc*vc + vs*vs
let g_s = (ic*vc + is*vs)/mag
let b_s = (ic*vs - is*vc)/mag
let stack_c_pf = 1e12*b_s*409.836e-12/6.28319
let stack_g_ms = 1e3*g_s
let stack_loss_mw = 1e3*loss
let bias_v = bias
let mid_peak_v = mid_pk
print stack_c_pf stack_g_ms stack_loss_mw bias_v mid_peak_v
.endc
.end
