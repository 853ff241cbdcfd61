driver: switch driver into two switch gates, bursts, stops and disable
* ---------------------------------------------------------------------------
* driver.sp   switch driver alone, duty, overlap, edges, turn-off, sense, power
* ---------------------------------------------------------------------------

.param per=409.836p
.param t1=10n n1=50 t2=50n n2=30 t3=82n n3=60 tdis=90.3n
.option method=gear reltol=1e-4

* ---------------------------------------------------------------------------
* Supply through the package
* ---------------------------------------------------------------------------
vsup      sup     0      pwl(0 0 5n {vdd})
lpk       sup     pk     1n
rpk       pk      vdd_drv 0.2
xdc       vdd_drv 0      cap_cmim w=75u l=75u

* ---------------------------------------------------------------------------
* Input bursts
* ---------------------------------------------------------------------------
* Burst 1 stops high, burst 2 stops low, burst 3 runs on while en falls.
* The hold source steps up exactly as the last pulse of burst 1 falls, so
* the sum stays at vdd, and its fall is the first edge of burst 2.
vburst1   b1      0      pulse(0 {vdd} {t1} 30p 30p {per/2-30p} {per} {n1})
vhold     b2      b1     pwl(0 0 {t1+(n1-0.5)*per} 0 {t1+(n1-0.5)*per+30p} {vdd} {t2} {vdd} {t2+30p} 0)
vburst2   b3      b2     pulse(0 {vdd} {t2+per/2} 30p 30p {per/2-30p} {per} {n2})
vburst3   rf_src  b3     pulse(0 {vdd} {t3} 30p 30p {per/2-30p} {per} {n3})
rsrc_rf   rf_src  rf_in  50

ven       en_src  0      pwl(0 0 5n 0 5.03n {vdd} {tdis} {vdd} {tdis+30p} 0)
ren       en_src  en     50

* ---------------------------------------------------------------------------
* Driver and its loads
* ---------------------------------------------------------------------------
xdut      rf_in en gate_p gate_n rf_on vdd_drv 0 pa_driver

* switch pair of the core, drains near their average on the low half
xswp      drain_p gate_p 0 0 sg13_lv_nmos w=384u l=0.13u ng=64
xswn      drain_n gate_n 0 0 sg13_lv_nmos w=384u l=0.13u ng=64
vdrp      drain_p 0      0.5
vdrn      drain_n 0      0.5
cwgp      gate_p  0      20f                                 ; wiring, estimate
cwgn      gate_n  0      20f                                 ; wiring, estimate

* logic interface input on rf_on
xsense1   rf_on   sense_m vdd_drv 0 pa_inv wn=0.3u wp=0.6u
xsense2   sense_m sense_d vdd_drv 0 pa_inv wn=0.5u wp=1u
cwon      rf_on   0      5f                                  ; wiring, estimate

* ---------------------------------------------------------------------------
* Run
* ---------------------------------------------------------------------------
* Overlap is the time per transition with both gates above vdd/2, taken in
* period 30 of burst 1, and is negative for a gap. Duty is each gate's time
* above vdd/2 as a share of the period, and overlap_avg_ps the overlap per
* transition, both from crossing times over periods 25 to 35 of burst 1.
* Edges are 10 % to 90 % of vdd around period 30. Turn-off ends when both
* gates are below 0.2 V. Power is averaged over 20 periods of burst 1.
.control
set num_threads=1
save v(sup) i(vsup) v(rf_in) v(gate_p) v(gate_n) v(rf_on)
tran 2p 112n

* times, as in the .param lines above
let per=409.836e-12
let t1=10e-9
let t2=50e-9
let t3=82e-9
let tdis=90.3e-9
let edge_last_hi=t1+49*per+15e-12
let edge_last_lo=t2+30*per+15e-12

meas tran vsupply find v(sup) at=9n
let half=vsupply/2
let gp=v(gate_p)
let gn=v(gate_n)
let gmax=0.5*(gp+gn+abs(gp-gn))
let gsplit=abs(gp-gn)

* overlap on both transitions
let w_from=t1+30*per
let w_to=t1+31*per
meas tran t_p_up when v(gate_p)=$&half rise=1 from=$&w_from
let n_from=t_p_up-per/4
meas tran t_n_down when v(gate_n)=$&half fall=1 from=$&n_from
meas tran t_p_down when v(gate_p)=$&half fall=1 from=$&t_p_up
let n_from=t_p_down-per/4
meas tran t_n_up when v(gate_n)=$&half rise=1 from=$&n_from
let in_from=t_p_up-per
meas tran t_in_up when v(rf_in)=$&half rise=1 from=$&in_from
let overlap_rise_ps=1e12*(t_n_down-t_p_up)
let overlap_fall_ps=1e12*(t_p_down-t_n_up)
let delay_ps=1e12*(t_p_up-t_in_up)

* gate swing and edges
let hi90=0.9*vsupply
let lo10=0.1*vsupply
meas tran gp_high max v(gate_p) from=$&w_from to=$&w_to
meas tran gn_high max v(gate_n) from=$&w_from to=$&w_to
meas tran gp_low min v(gate_p) from=$&w_from to=$&w_to
meas tran gn_low min v(gate_n) from=$&w_from to=$&w_to
let r_from=t_p_up-per/4
meas tran t_rise10 when v(gate_p)=$&lo10 rise=1 from=$&r_from
meas tran t_rise90 when v(gate_p)=$&hi90 rise=1 from=$&r_from
meas tran t_fall90 when v(gate_p)=$&hi90 fall=1 from=$&t_rise90
meas tran t_fall10 when v(gate_p)=$&lo10 fall=1 from=$&t_fall90
let nr_from=t_n_up-per/4
meas tran tn_rise10 when v(gate_n)=$&lo10 rise=1 from=$&nr_from
meas tran tn_rise90 when v(gate_n)=$&hi90 rise=1 from=$&tn_rise10
meas tran tn_fall90 when v(gate_n)=$&hi90 fall=1 from=$&tn_rise90
meas tran tn_fall10 when v(gate_n)=$&lo10 fall=1 from=$&tn_fall90
let rise_p_ps=1e12*(t_rise90-t_rise10)
let fall_p_ps=1e12*(t_fall10-t_fall90)
let rise_n_ps=1e12*(tn_rise90-tn_rise10)
let fall_n_ps=1e12*(tn_fall10-tn_fall90)

* duty at vdd/2 and overlap, averaged over ten periods from crossing times
let d_from=t1+25*per
let k=1
let high_p=0
let high_n=0
let both=0
repeat 10
  meas tran dpu when v(gate_p)=$&half rise=$&k from=$&d_from
  meas tran dpd when v(gate_p)=$&half fall=1 from=$&dpu
  let dn_from=dpu-per/4
  meas tran dnd when v(gate_n)=$&half fall=1 from=$&dn_from
  let dn_from=dpd-per/4
  meas tran dnu when v(gate_n)=$&half rise=1 from=$&dn_from
  meas tran dnd2 when v(gate_n)=$&half fall=1 from=$&dnu
  let high_p=high_p+dpd-dpu
  let high_n=high_n+dnd2-dnu
  let both=both+(dnd-dpu)+(dpd-dnu)
  let k=k+1
end
let duty_p_pct=100*high_p/(10*per)
let duty_n_pct=100*high_n/(10*per)
let overlap_avg_ps=1e12*both/20
let gate_high_v=(gp_high+gn_high-abs(gp_high-gn_high))/2
let gate_low_v=(gp_low+gn_low+abs(gp_low-gn_low))/2
let gate_on_pct=100*(t_fall90-t_rise90)/(per/2)

* supply power
let p_from=t1+20*per
let p_to=t1+40*per
let psup=-v(sup)*i(vsup)
meas tran pdrv avg psup from=$&p_from to=$&p_to
let pdrv_mw=1e3*pdrv

* RF sense
let sense_from=t1
meas tran t_on when v(rf_on)=$&half rise=1 from=$&sense_from
meas tran t_off_hi when v(rf_on)=$&half fall=1 from=$&edge_last_hi
meas tran t_off_lo when v(rf_on)=$&half fall=1 from=$&edge_last_lo
let rf_on_delay_ns=1e9*(t_on-t1-15e-12)
let rf_off_hi_ns=1e9*(t_off_hi-edge_last_hi)
let rf_off_lo_ns=1e9*(t_off_lo-edge_last_lo)

* common turn-off after the input stops and after en falls
let tdis_mid=tdis+15e-12
meas tran t_end_hi when gmax=0.2 fall=last from=$&edge_last_hi to=$&t2
meas tran t_end_lo when gmax=0.2 fall=last from=$&edge_last_lo to=$&t3
meas tran t_end_en when gmax=0.2 fall=last from=$&tdis_mid to=112n
let turnoff_stop_hi_ns=1e9*(t_end_hi-edge_last_hi)
let turnoff_stop_lo_ns=1e9*(t_end_lo-edge_last_lo)
let turnoff_stop_ns=(turnoff_stop_hi_ns+turnoff_stop_lo_ns+abs(turnoff_stop_hi_ns-turnoff_stop_lo_ns))/2
let turnoff_en_ns=1e9*(t_end_en-tdis_mid)

* decay from 0.8 vdd to 0.2 V, and the gates' split over it
let top=0.8*vsupply
meas tran t_top_hi when gmax=$&top fall=last from=$&edge_last_hi to=$&t_end_hi
meas tran t_top_lo when gmax=$&top fall=last from=$&edge_last_lo to=$&t_end_lo
meas tran t_top_en when gmax=$&top fall=last from=$&tdis_mid to=$&t_end_en
meas tran split_hi max gsplit from=$&t_top_hi to=$&t_end_hi
meas tran split_lo max gsplit from=$&t_top_lo to=$&t_end_lo
meas tran split_en max gsplit from=$&t_top_en to=$&t_end_en
let gate_split_v=(split_hi+split_lo+abs(split_hi-split_lo))/2
let gate_split_v=(gate_split_v+split_en+abs(gate_split_v-split_en))/2
let ramp_hi=t_end_hi-t_top_hi
let ramp_lo=t_end_lo-t_top_lo
let ramp_en=t_end_en-t_top_en
let turnoff_ramp_ns=1e9*(ramp_hi+ramp_lo-abs(ramp_hi-ramp_lo))/2
let turnoff_ramp_ns=(turnoff_ramp_ns+1e9*ramp_en-abs(turnoff_ramp_ns-1e9*ramp_en))/2

print duty_p_pct duty_n_pct
print overlap_rise_ps overlap_fall_ps overlap_avg_ps delay_ps
print rise_p_ps fall_p_ps rise_n_ps fall_n_ps
print gate_high_v gate_low_v gate_on_pct
print pdrv_mw
print rf_on_delay_ns rf_off_hi_ns rf_off_lo_ns
print turnoff_stop_hi_ns turnoff_stop_lo_ns turnoff_stop_ns turnoff_en_ns
print turnoff_ramp_ns gate_split_v
.endc
.end
