bank: 4-bit cap bank driven by class-D drain waveforms at 2.44 GHz
* ---------------------------------------------------------------------------
* bank.sp   bank and bit capacitance, Q and switch stress at f0
* ---------------------------------------------------------------------------

.include cells/pa_core.spice
.param freq  = 2.44e9
.param ramp  = 1n
.param code  = 0
.param bit3={floor(code/8)} bit2={floor(code/4)-2*floor(code/8)}
+ bit1={floor(code/2)-2*floor(code/4)} bit0={code-2*floor(code/2)}
.option method=gear reltol=1e-4

* ---------------------------------------------------------------------------
* Drains
* ---------------------------------------------------------------------------
* Each drain is a half-sine of peak pi vdd for half the period and 0 V for
* the other half. The drive starts at vdd, the waveform's own average, and
* the swing ramps in, so the caps start at their running bias.
Bdrive_p  src_p 0  v = vdd + min(time/ramp,1)*(pi*vdd*max(sin(2*pi*freq*time),0) - vdd)
Bdrive_n  src_n 0  v = vdd + min(time/ramp,1)*(pi*vdd*max(-sin(2*pi*freq*time),0) - vdd)
Rsrc_p    src_p drain_p 2
Rsrc_n    src_n drain_n 2

* Supply and code lines
Vsupply   vdd 0    {vdd}
Vcode3    code3_s 0 {bit3*vdd}
Vcode2    code2_s 0 {bit2*vdd}
Vcode1    code1_s 0 {bit1*vdd}
Vcode0    code0_s 0 {bit0*vdd}
Rcode3    code3_s code3 1k
Rcode2    code2_s code2 1k
Rcode1    code1_s code1 1k
Rcode0    code0_s code0 1k

* ---------------------------------------------------------------------------
* Devices under test
* ---------------------------------------------------------------------------
* The bank takes the code, and one loose bit of each weight follows the
* same code line, so each bit's own Con and Coff are read without the rest.
Vsense_p  drain_p bank_p 0
Vsense_n  drain_n bank_n 0
Xbank     bank_p bank_n code3 code2 code1 code0 vdd 0 pa_bank

Vsense_p0 drain_p b0_p 0
Vsense_n0 drain_n b0_n 0
Xbit0     b0_p b0_n code0 vdd 0 pa_bit n=1
Vsense_p1 drain_p b1_p 0
Vsense_n1 drain_n b1_n 0
Xbit1     b1_p b1_n code1 vdd 0 pa_bit n=2
Vsense_p2 drain_p b2_p 0
Vsense_n2 drain_n b2_n 0
Xbit2     b2_p b2_n code2 vdd 0 pa_bit n=4
Vsense_p3 drain_p b3_p 0
Vsense_n3 drain_n b3_n 0
Xbit3     b3_p b3_n code3 vdd 0 pa_bit n=8

* ---------------------------------------------------------------------------
* Runs
* ---------------------------------------------------------------------------
* Codes 0 and 15 give the bank's and the loose bits' off and on states,
* codes 1, 2, 4 and 8 the bank's step for each bit. Fundamentals come from
* the last 5 periods of 20 ns. The admittance is the differential current
* over the differential voltage, so C = Im(Y)/w0 and Q = Im(Y)/Re(Y).
* Terminal voltages are taken after the ramp, over every run.
.control
set num_threads=1
let w0 = 2*pi*2.44e9
let t_stop  = 20e-9
let t_start = t_stop - 5/2.44e9
let t_ramp  = 1.5e-9
let cbank    = 0*vector(6)
let gbank    = 0*vector(6)
let cbit     = 0*vector(8)
let gbit     = 0*vector(8)
let worst    = 0*vector(4)
let worst_lv = 0*vector(4)

let run = 0
foreach code_now 0 15 1 2 4 8
  alterparam code = $code_now
  reset
  save v(drain_p) v(drain_n) v(vdd) i(vsense_p) i(vsense_n)
  + i(vsense_p0) i(vsense_n0) i(vsense_p1) i(vsense_n1) i(vsense_p2) i(vsense_n2) i(vsense_p3) i(vsense_n3)
  + v(xbank.xb0.sp) v(xbank.xb0.sn) v(xbank.xb0.gate) v(xbank.xb0.bitb)
  + v(xbank.xb1.sp) v(xbank.xb1.sn) v(xbank.xb1.gate) v(xbank.xb1.bitb)
  + v(xbank.xb2.sp) v(xbank.xb2.sn) v(xbank.xb2.gate) v(xbank.xb2.bitb)
  + v(xbank.xb3.sp) v(xbank.xb3.sn) v(xbank.xb3.gate) v(xbank.xb3.bitb)
  tran 1p $&t_stop 0 2p
  linearize

  * fundamental of the differential voltage
  let window = (time ge t_start) and (time le t_stop)
  let cw = cos(w0*time)*window
  let sw = sin(w0*time)*window
  let vd = v(drain_p) - v(drain_n)
  let vc = mean(vd*cw)
  let vs = mean(vd*sw)
  let vmag = vc*vc + vs*vs

  * bank admittance
  let id = (i(vsense_p) - i(vsense_n))/2
  let ic = mean(id*cw)
  let is = mean(id*sw)
  let cbank[run] = (ic*vs - is*vc)/vmag/w0
  let gbank[run] = (ic*vc + is*vs)/vmag

  * loose bits, all off in run 0 and all on in run 1
  if run < 2
    foreach k 0 1 2 3
      let slot = 4*run + $k
      let id = (i(vsense_p$k) - i(vsense_n$k))/2
      let ic = mean(id*cw)
      let is = mean(id*sw)
      let cbit[slot] = (ic*vs - is*vc)/vmag/w0
      let gbit[slot] = (ic*vc + is*vs)/vmag
    end
  end

  * switch terminal pairs against 3.0 V, gate drivers against 1.6 V
  let late = time ge t_ramp
  let sp0 = v(xbank.xb0.sp)
  let sp1 = v(xbank.xb1.sp)
  let sp2 = v(xbank.xb2.sp)
  let sp3 = v(xbank.xb3.sp)
  let sn0 = v(xbank.xb0.sn)
  let sn1 = v(xbank.xb1.sn)
  let sn2 = v(xbank.xb2.sn)
  let sn3 = v(xbank.xb3.sn)
  let gate0 = v(xbank.xb0.gate)
  let gate1 = v(xbank.xb1.gate)
  let gate2 = v(xbank.xb2.gate)
  let gate3 = v(xbank.xb3.gate)
  let bitb0 = v(xbank.xb0.bitb)
  let bitb1 = v(xbank.xb1.bitb)
  let bitb2 = v(xbank.xb2.bitb)
  let bitb3 = v(xbank.xb3.bitb)
  foreach k 0 1 2 3
    let sp   = sp$k*late
    let sn   = sn$k*late
    let gate = gate$k*late
    let bitb = bitb$k*late
    let hv = vecmax(abs(sp))
    let hv = max(hv, vecmax(abs(sn)))
    let hv = max(hv, vecmax(abs(sp - sn)))
    let hv = max(hv, vecmax(abs(gate - sp)))
    let hv = max(hv, vecmax(abs(gate - sn)))
    let lv = max(vecmax(abs(gate)), vecmax(abs(v(vdd)*late - gate)))
    let lv = max(lv, vecmax(abs(bitb)))
    let lv = max(lv, vecmax(abs(v(vdd)*late - bitb)))
    let worst[$k] = max(worst[$k], hv/3.0)
    let worst_lv[$k] = max(worst_lv[$k], lv/1.6)
  end

  destroy
  let run = run + 1
end

* ---------------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------------
let con_b0_ff  = cbit[4]*1e15
let con_b1_ff  = cbit[5]*1e15
let con_b2_ff  = cbit[6]*1e15
let con_b3_ff  = cbit[7]*1e15
let coff_b0_ff = cbit[0]*1e15
let coff_b1_ff = cbit[1]*1e15
let coff_b2_ff = cbit[2]*1e15
let coff_b3_ff = cbit[3]*1e15
let q_b0 = w0*cbit[4]/gbit[4]
let q_b1 = w0*cbit[5]/gbit[5]
let q_b2 = w0*cbit[6]/gbit[6]
let q_b3 = w0*cbit[7]/gbit[7]
let qoff_b0 = w0*cbit[0]/gbit[0]
let qoff_b3 = w0*cbit[3]/gbit[3]
print con_b0_ff con_b1_ff con_b2_ff con_b3_ff
print coff_b0_ff coff_b1_ff coff_b2_ff coff_b3_ff
print q_b0 q_b1 q_b2 q_b3 qoff_b0 qoff_b3

let step_b0_ff = (cbank[2] - cbank[0])*1e15
let step_b1_ff = (cbank[3] - cbank[0])*1e15
let step_b2_ff = (cbank[4] - cbank[0])*1e15
let step_b3_ff = (cbank[5] - cbank[0])*1e15
print step_b0_ff step_b1_ff step_b2_ff step_b3_ff

let con_bank_ff  = cbank[1]*1e15
let coff_bank_ff = cbank[0]*1e15
let span_bank_ff = con_bank_ff - coff_bank_ff
let bank_ratio   = cbank[1]/cbank[0]
let q_bank_on    = w0*cbank[1]/gbank[1]
let q_bank_off   = w0*cbank[0]/gbank[0]
print con_bank_ff coff_bank_ff span_bank_ff bank_ratio q_bank_on q_bank_off

let stress_b0 = worst[0]
let stress_b1 = worst[1]
let stress_b2 = worst[2]
let stress_b3 = worst[3]
let stress_lv = vecmax(worst_lv)
let stress_hv = vecmax(worst)
print stress_b0 stress_b1 stress_b2 stress_b3 stress_hv stress_lv
.endc
.end
