detector bench
* ---------------------------------------------------------------------------
* detector.sp   peak detector against a stepped 2.44 GHz tone
* ---------------------------------------------------------------------------

.param freq   = 2.44e9
.param level  = {0.77*vdd*vdd}
.param stepup = 1.0116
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
* The peak at rf_out is 0.9 V at slow, 1.11 V at tt and 1.34 V at fast, and the step is 0.1 dB.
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
meas tran rf_low_rms  rms v(rf_out) from=190n to=198.19672n
meas tran rf_high_rms rms v(rf_out) from=290n to=298.19672n
let rf_low    = sqrt(2)*rf_low_rms
let rf_high   = sqrt(2)*rf_high_rms
let det_slope = (det_high - det_low)/(rf_high - rf_low)
print rf_low det_slope

* Settling, det 30 ns after each step against its final value
* Each average spans five carrier periods, so the ripple drops out.
meas tran det_up   avg v(det) from=230n to=232.049n
meas tran det_down avg v(det) from=330n to=332.049n
let settle_up_mv   = abs(det_up - det_high)*1e3
let settle_down_mv = abs(det_down - det_end)*1e3
let v0 = det_slope*rf_low
print settle_up_mv settle_down_mv v0

* Ripple and supply current
meas tran det_pp pp v(det) from=390n to=400n
let ripple_mv = det_pp*1e3
meas tran idd avg i(Vsupply) from=380n to=400n
let idd_ua = -idd*1e6
let det_level = det_low
print ripple_mv idd_ua det_level
.endc
.end
