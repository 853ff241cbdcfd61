calpath: calibration path alone, search in d_cosim on a stand-in output
* ---------------------------------------------------------------------------
* calpath.sp   calibration path against a code-dependent 2.44 GHz tone
* ---------------------------------------------------------------------------

.param freq  = 2.44e9
.param level = {0.77*vdd*vdd}
.param peak  = 10
.param curve = 0.1
.option method=gear reltol=1e-3

* ---------------------------------------------------------------------------
* Supply, enable and RF sense through 50 ohm
* ---------------------------------------------------------------------------
vsup_aux  sup_aux 0      pwl(0 0 5n {vdd})
lpk_aux   sup_aux pk_aux 1n
rpk_aux   pk_aux  vdd_aux 0.2
ven       en_src  0      pwl(0 0 30n 0 30.03n {vdd})
ren       en_src  en     50
vrf_on    rf_on_src 0    pwl(0 0 30n 0 30.03n {vdd})
rrf_on    rf_on_src rf_on 50

* ---------------------------------------------------------------------------
* Stand-in for the amplifier output
* ---------------------------------------------------------------------------
* This behavioural source replaces the amplifier in this block bench only.
* Its 2.44 GHz amplitude peaks at code {peak} and falls by {curve} dB per
* code squared. The code is read from the buffered bank nets and follows
* them with 2 ns. After en the tone rises to 80 % within 10 ns and settles
* with 50 ns, like the output during the cascode bias start-up.
bcode     code_raw 0     v = (8*v(code3) + 4*v(code2) + 2*v(code1) + v(code0))/{vdd}
rcode     code_raw code_value 2k
ccode     code_value 0   1p
bstart    start   0      v = 0.8*(1 - exp(-max(time - 30n, 0)/3n)) + 0.2*(1 - exp(-max(time - 30n, 0)/50n))
vcarrier  carrier 0      sin(0 1 {freq})
bport     source  0      v = 2*{level}*v(start)*pow(10, -{curve}*pow(v(code_value)-{peak}, 2)/20)*v(carrier)
rsource   source  rf_out 50
rload     rf_out  0      50
cwrf      rf_out  0      30f                   $ estimate, port wiring

* ---------------------------------------------------------------------------
* Calibration path and logic interface
* ---------------------------------------------------------------------------
xdet      rf_out en det vdd_aux 0 pa_detector
xth       det track_best track_now best now vdd_aux 0 pa_track_hold
xcmp      now best strobe trim5 trim4 trim3 trim2 trim1 trim0 better vdd_aux 0 pa_comparator
xio       clk rst_n en rf_on better
+ clk_d rst_n_d en_d rf_on_d better_d
+ code3_d code2_d code1_d code0_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d
+ track_best_d track_now_d strobe_d done_d
+ code3 code2 code1 code0 trim5 trim4 trim3 trim2 trim1 trim0
+ track_best track_best_b track_now track_now_b strobe done
+ vdd_aux 0 pa_logic_io
cwdet     det     0      5f                    $ estimate, wiring
cbank3    code3   0      400f                  $ estimate, bank switch gates and route
cbank2    code2   0      400f                  $ estimate
cbank1    code1   0      400f                  $ estimate
cbank0    code0   0      400f                  $ estimate
cdone     done    0      20f

.include benches/search.inc
* signoff fills in $ROOT in the deck only, so the model stays here
.model hill_climb_model d_cosim simulation="ivlng" delay=100p
+ sim_args=["$ROOT/build/rtl/hill_climb_cosim.vvp"]

* ---------------------------------------------------------------------------
* Run
* ---------------------------------------------------------------------------
* The run stops 20 ns after done rises. A search that never finishes runs
* to 1.2 us and prints no done time. Times are printed from en and rf_on.
* reltol is eased to 1e-3 in this deck alone, which halves the run time.
* The trim's own accuracy is judged in the offset bench at 1e-4.
.control
set num_threads=1
save v(done) v(code3) v(code2) v(code1) v(code0)
+ v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(vdd_aux)
+ v(det) v(track_best)
stop when v(done) > 0.6
tran 5p 1200n 0 10p
let done_at = time[length(time)-1]
let run_end = done_at + 20n
delete all
stop when time > $&run_end
resume
meas tran rail   find v(vdd_aux) at=$&run_end
meas tran done_v find v(done)    at=$&run_end
let half = 0.5*rail
meas tran first_step when v(code3)=$&half fall=1 td=50n
if done_v > half
  let done_ns = (done_at - 30n)*1e9
  let first_step_ns = (first_step - 30n)*1e9
  meas tran c3 find v(code3) at=$&run_end
  meas tran c2 find v(code2) at=$&run_end
  meas tran c1 find v(code1) at=$&run_end
  meas tran c0 find v(code0) at=$&run_end
  let final_code = 8*(c3 gt half) + 4*(c2 gt half) + 2*(c1 gt half) + (c0 gt half)
  meas tran t5 find v(trim5) at=$&run_end
  meas tran t4 find v(trim4) at=$&run_end
  meas tran t3 find v(trim3) at=$&run_end
  meas tran t2 find v(trim2) at=$&run_end
  meas tran t1 find v(trim1) at=$&run_end
  meas tran t0 find v(trim0) at=$&run_end
  let trim_code = 32*(t5 gt half) + 16*(t4 gt half) + 8*(t3 gt half)
  let trim_code = trim_code + 4*(t2 gt half) + 2*(t1 gt half) + (t0 gt half)
  print final_code trim_code first_step_ns done_ns

* det as the trim holds it, against det as the climb starts
  meas tran trim_hold when v(track_best)=$&half fall=1
  meas tran climb_at  when v(track_best)=$&half rise=2
  meas tran det_trim  find v(det) at=$&trim_hold
  meas tran det_climb find v(det) at=$&climb_at
  let trim_hold_ns = (trim_hold - 30n)*1e9
  let climb_ns     = (climb_at - 30n)*1e9
  let det_rise_mv  = (det_climb - det_trim)*1e3
  print trim_hold_ns climb_ns det_rise_mv det_climb
else
  echo calpath bench: the search did not finish
end
.endc
.end
