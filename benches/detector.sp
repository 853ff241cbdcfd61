detector bench
* ---------------------------------------------------------------------------
* detector.sp   peak detector against a stepped 2.44 GHz tone
* ---------------------------------------------------------------------------

.param freq   = 2.44e9
.param level  = {vdd*vdd/1.2}
.param stepup = 1.02
.option method=gear reltol=1e-4

* Supply and package
Vsupply  supply 0     {vdd}
Rpackage supply pkg   0.2
Lpackage pkg    vdd   1n
Cdecap   vdd    0     10p                  $ estimate, on-chip decoupling

* Enable through a logic buffer
Venable  enable_in 0  pulse(0 {vdd} 5n 50p 50p 1u 2u)
XMbufp1  enable_x enable_in vdd vdd sg13_lv_pmos w=1u   l=0.13u
XMbufn1  enable_x enable_in 0   0   sg13_lv_nmos w=0.5u l=0.13u
XMbufp2  enable   enable_x  vdd vdd sg13_lv_pmos w=1u   l=0.13u
XMbufn2  enable   enable_x  0   0   sg13_lv_nmos w=0.5u l=0.13u

* Output port
* The tone is the product of a carrier and a stepped envelope, through the port's 50 ohm.
Vcarrier carrier  0   sin(0 1 {freq})
Venvelope envelope 0  pwl(0 {2*level} 200n {2*level} 201n {2*level*stepup} 300n {2*level*stepup} 301n {2*level})
Bport    source   0   v = v(envelope)*v(carrier)
Rsource  source   rf_out 50
Rload    rf_out   0   50
Xdetector rf_out enable det vdd 0 pa_detector

* Track-and-hold input as the next stage
Cnext    det      0   250f                 $ one hold and comparator input while tracking

.control
set num_threads=1
save v(det) v(rf_out) i(Vsupply)
tran 5p 400n 0 10p

* Transfer
meas tran det_low  avg v(det) from=185n to=200n
meas tran det_high avg v(det) from=285n to=300n
meas tran det_end  avg v(det) from=385n to=400n
meas tran rf_low   max v(rf_out) from=190n to=200n
meas tran rf_high  max v(rf_out) from=290n to=300n
let det_slope = (det_high - det_low)/(rf_high - rf_low)
print det_slope

* Settling into a band of 5 % of the step
let band = 0.05*(det_high - det_low)
let up_edge   = det_high - band
let down_edge = det_end + band
meas tran t_up   when v(det)=$&up_edge   cross=last from=200n to=300n
meas tran t_down when v(det)=$&down_edge cross=last from=300n to=400n
let settle_up_ns   = (t_up - 200n)*1e9
let settle_down_ns = (t_down - 300n)*1e9
print settle_up_ns settle_down_ns

* Ripple and supply current
meas tran det_pp pp v(det) from=390n to=400n
let ripple_mv = det_pp*1e3
meas tran idd avg i(Vsupply) from=380n to=400n
let idd_ua = -idd*1e6
let det_level = det_low
print ripple_mv idd_ua det_level
.endc
.end
