tank: off-drain ring with one switch on, codes 0, 8 and 15
* ---------------------------------------------------------------------------
* tank.sp   off-drain impedance against frequency, one switch on
* ---------------------------------------------------------------------------

.include cells/pa_output.spice
.param code = 8
.param bit3={floor(code/8)} bit2={floor(code/4)-2*floor(code/8)}
+ bit1={floor(code/2)-2*floor(code/4)} bit0={code-2*floor(code/2)}
.option method=gear reltol=1e-4

* ---------------------------------------------------------------------------
* Supply, gates and code
* ---------------------------------------------------------------------------
* gate_p on and gate_n off, as in the half period when drain_n rings. The
* pump is idle, so the cascode gate sits at its static level.
Vsupply  sup    0      {vdd}
Rpackage sup    vdd    0.2
Vgate_p  gp_s   0      {vdd}
Rgate_p  gp_s   gate_p 50
Vgate_n  gn_s   0      0
Rgate_n  gn_s   gate_n 50
Vcode3   c3_s   0      {bit3*vdd}
Vcode2   c2_s   0      {bit2*vdd}
Vcode1   c1_s   0      {bit1*vdd}
Vcode0   c0_s   0      {bit0*vdd}
Rcode3   c3_s   code3  1k
Rcode2   c2_s   code2  1k
Rcode1   c1_s   code1  1k
Rcode0   c0_s   code0  1k

* ---------------------------------------------------------------------------
* Core, chokes, balun and load
* ---------------------------------------------------------------------------
Xcore    gate_p gate_n drain_p drain_n bias_p bias_n mid_p mid_n dnw_p dnw_n
+ code3 code2 code1 code0 vdd 0 pa_core
Xbias    gate_p gate_n drain_p drain_n bias_p bias_n mid_p mid_n dnw_p dnw_n vdd 0 pa_bias
Xchp     vdd drain_p pa_choke
Xchn     vdd drain_n pa_choke
Xbal     drain_p drain_n rf_out 0 pa_balun
Rload    rf_out 0 50

* test current into the off drain
Iprobe   0 drain_n dc 0 ac 1

* spare choke fed 10 mA, for its DC resistance
Vchoke   choke_top 0 0
Xchoke   choke_top choke_bot pa_choke
Ichoke   choke_bot 0 dc 10m

.control
set num_threads=1
foreach code_now 0 8 15
  alterparam code = $code_now
  reset
  ac lin 801 1.2G 5.2G
  let zmag = abs(v(drain_n))
  * Take the peak's frequency from the sweep points, because a crossing
  * measure at the peak's own level finds no crossing and fails.
  let zpk = vecmax(zmag)
  let top = zmag ge zpk
  let fpk = mean(real(frequency)*top)/mean(top)
  let ring_ghz_c{$code_now} = fpk/1e9
  let zpk_ohm_c{$code_now} = zpk
  print ring_ghz_c{$code_now} zpk_ohm_c{$code_now}
end

* chokes' DC resistance
op
let r_choke_dc_ohm = -v(choke_bot)/10m
print r_choke_dc_ohm

* inductors' Q at f0
* The balun's windings share a core, so a terminal impedance carries the
* other winding's current. Their Q comes from their own elements instead.
ac lin 1 2.44G 2.44G
let z_choke_p = (v(vdd)-v(drain_p))/l.xchp.xl.l1#branch
let z_choke_n = (v(vdd)-v(drain_n))/l.xchn.xl.l1#branch
let q_choke = min(imag(z_choke_p)/real(z_choke_p), imag(z_choke_n)/real(z_choke_n))
let q_pri = 2*pi*2.44e9*@l.xbal.lpri[inductance]/@r.xbal.rpri[resistance]
let q_sec = 2*pi*2.44e9*@l.xbal.lsec[inductance]/@r.xbal.rsec[resistance]
print q_choke q_pri q_sec
.endc
.end
