startup: supply ramp with the drive on, bias and output settling
* ---------------------------------------------------------------------------
* startup.sp   power-up to bootstrapped gate and output settled
* ---------------------------------------------------------------------------

.include cells/lastune.spice
.param per=409.836p code=8
* reltol 1e-3, abstol 10 nA, vntol 0.1 mV and an 8 ps step behind the
* edge-free drive of rf.inc move Pout by under 0.01 dB and det by under
* 1 mV against a 1 ps step (doc/sizing.rst, section 4)
.option method=gear reltol=1e-3 abstol=1e-8 vntol=1e-4

.include benches/supply.inc
.include benches/fixed_code.inc

.param rf_start=0 rf_stop=1
.include benches/rf.inc
ven       en_src  0      pwl(0 0 5n {vdd})
ren       en_src  en     50

xdut rf_in en rf_out clk rst_n vdd_pa vdd_drv vdd_aux 0
+ clk_d rst_n_d en_d rf_on_d better_d
+ code3_d code2_d code1_d code0_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d
+ track_best_d track_now_d strobe_d done_d done code3 code2 code1 code0 lastune
vsense_load rf_out load 0
rload     load    0      50

.include benches/gate_bias.inc

* ---------------------------------------------------------------------------
* Run
* ---------------------------------------------------------------------------
* Settled means the gate within 2 % and the output swing within 0.2 dB of
* their values at 250 ns, about 100 ns after the slowest corner settles.
* The swing is taken in 5 ns windows.
.control
set num_threads=1
save v(xdut.bias_p) v(rf_out) v(xdut.xbias.lift) v(xdut.xbias.xbp.pmid) i(vrep_lift) i(vrep_pump)
+ v(xdut.mid_p) v(xdut.dnw_p)
tran 8p 255n
meas tran bias_end avg v(xdut.bias_p) from=245n to=250n
meas tran out_end pp v(rf_out) from=245n to=250n
let bias_lo=bias_end*0.98
let bias_hi=bias_end*1.02
let out_lo=out_end*0.9772
let out_hi=out_end*1.0233
let settle=0
let t=0
while t lt 245e-9
  let t1=t+5e-9
  meas tran swing pp v(rf_out) from=$&t to=$&t1
  meas tran level avg v(xdut.bias_p) from=$&t to=$&t1
  if (swing lt out_lo) or (swing gt out_hi) or (level lt bias_lo) or (level gt bias_hi)
    let settle=t1
  end
  let t=t+5e-9
end
let settle_ns=1e9*settle
let bias_v=bias_end

* DC current of each path into the gate
let lift_drop=v(xdut.xbias.lift)-v(xdut.bias_p)
let pump_drop=v(xdut.xbias.xbp.pmid)-v(xdut.bias_p)
meas tran drop_lift avg lift_drop from=245n to=250n
meas tran drop_pump avg pump_drop from=245n to=250n
meas tran i_rep_lift avg i(vrep_lift) from=245n to=250n
meas tran i_rep_pump avg i(vrep_pump) from=245n to=250n
let gate_lift_ua=-1e6*drop_lift*i_rep_lift
let gate_pump_ua=-1e6*drop_pump*i_rep_pump

* isolated well's junctions, forward voltage over the whole run
let well_top=v(xdut.mid_p)-v(xdut.dnw_p)
let well_bottom=-v(xdut.dnw_p)
meas tran well_top_fwd_v max well_top
meas tran well_bottom_fwd_v max well_bottom
print settle_ns bias_v gate_lift_ua gate_pump_ua well_top_fwd_v well_bottom_fwd_v
.endc
.end
