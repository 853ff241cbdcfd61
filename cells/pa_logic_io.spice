* ---------------------------------------------------------------------------
* pa_logic_io.spice   buffers between the search logic and the analog
* ---------------------------------------------------------------------------

.subckt pa_logic_io
+ clk rst_n en rf_on better
+ clk_d rst_n_d en_d rf_on_d better_d
+ code3_d code2_d code1_d code0_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d
+ track_best_d track_now_d strobe_d done_d
+ code3 code2 code1 code0 trim5 trim4 trim3 trim2 trim1 trim0
+ track_best track_best_b track_now track_now_b strobe done
+ vdd vss

* ---------------------------------------------------------------------------
* Inputs to the logic
* ---------------------------------------------------------------------------

Xclk_1          clk            clk_m          vdd vss pa_logic_io_inverter  wn=0.3u   wp=0.6u        ; light load on the pin
Xclk_2          clk_m          clk_d          vdd vss pa_logic_io_inverter  wn=0.5u   wp=1u          ; drives only the bridge
Xrst_n_1        rst_n          rst_n_m        vdd vss pa_logic_io_inverter  wn=0.3u   wp=0.6u        ; light load on the pin
Xrst_n_2        rst_n_m        rst_n_d        vdd vss pa_logic_io_inverter  wn=0.5u   wp=1u          ; drives only the bridge
Xen_1           en             en_m           vdd vss pa_logic_io_inverter  wn=0.3u   wp=0.6u        ; light load on the pin
Xen_2           en_m           en_d           vdd vss pa_logic_io_inverter  wn=0.5u   wp=1u          ; drives only the bridge
Xrf_on_1        rf_on          rf_on_m        vdd vss pa_logic_io_inverter  wn=0.3u   wp=0.6u        ; light load on the pin
Xrf_on_2        rf_on_m        rf_on_d        vdd vss pa_logic_io_inverter  wn=0.5u   wp=1u          ; drives only the bridge
Xbetter_1       better         better_m       vdd vss pa_logic_io_inverter  wn=0.3u   wp=0.6u        ; light load on the comparator latch
Xbetter_2       better_m       better_d       vdd vss pa_logic_io_inverter  wn=0.5u   wp=1u          ; drives only the bridge

* ---------------------------------------------------------------------------
* Bank code
* ---------------------------------------------------------------------------

Xcode3_1        code3_d        code3_m        vdd vss pa_logic_io_inverter  wn=0.75u  wp=1.5u        ; fanout 4
Xcode3_2        code3_m        code3          vdd vss pa_logic_io_inverter  wn=3u     wp=6u     ng=4 ; 470 ps edge into 400 fF
Xcode2_1        code2_d        code2_m        vdd vss pa_logic_io_inverter  wn=0.75u  wp=1.5u        ; fanout 4
Xcode2_2        code2_m        code2          vdd vss pa_logic_io_inverter  wn=3u     wp=6u     ng=4 ; 470 ps edge into 400 fF
Xcode1_1        code1_d        code1_m        vdd vss pa_logic_io_inverter  wn=0.75u  wp=1.5u        ; fanout 4
Xcode1_2        code1_m        code1          vdd vss pa_logic_io_inverter  wn=3u     wp=6u     ng=4 ; 470 ps edge into 400 fF
Xcode0_1        code0_d        code0_m        vdd vss pa_logic_io_inverter  wn=0.75u  wp=1.5u        ; fanout 4
Xcode0_2        code0_m        code0          vdd vss pa_logic_io_inverter  wn=3u     wp=6u     ng=4 ; 470 ps edge into 400 fF

* ---------------------------------------------------------------------------
* Comparator trim
* ---------------------------------------------------------------------------

Xtrim5_1        trim5_d        trim5_m        vdd vss pa_logic_io_inverter  wn=0.3u   wp=0.6u        ; minimum drive
Xtrim5_2        trim5_m        trim5          vdd vss pa_logic_io_inverter  wn=0.5u   wp=1u          ; static trim gates
Xtrim4_1        trim4_d        trim4_m        vdd vss pa_logic_io_inverter  wn=0.3u   wp=0.6u        ; minimum drive
Xtrim4_2        trim4_m        trim4          vdd vss pa_logic_io_inverter  wn=0.5u   wp=1u          ; static trim gates
Xtrim3_1        trim3_d        trim3_m        vdd vss pa_logic_io_inverter  wn=0.3u   wp=0.6u        ; minimum drive
Xtrim3_2        trim3_m        trim3          vdd vss pa_logic_io_inverter  wn=0.5u   wp=1u          ; static trim gates
Xtrim2_1        trim2_d        trim2_m        vdd vss pa_logic_io_inverter  wn=0.3u   wp=0.6u        ; minimum drive
Xtrim2_2        trim2_m        trim2          vdd vss pa_logic_io_inverter  wn=0.5u   wp=1u          ; static trim gates
Xtrim1_1        trim1_d        trim1_m        vdd vss pa_logic_io_inverter  wn=0.3u   wp=0.6u        ; minimum drive
Xtrim1_2        trim1_m        trim1          vdd vss pa_logic_io_inverter  wn=0.5u   wp=1u          ; static trim gates
Xtrim0_1        trim0_d        trim0_m        vdd vss pa_logic_io_inverter  wn=0.3u   wp=0.6u        ; minimum drive
Xtrim0_2        trim0_m        trim0          vdd vss pa_logic_io_inverter  wn=0.5u   wp=1u          ; static trim gates

* ---------------------------------------------------------------------------
* Track-and-hold controls
* ---------------------------------------------------------------------------

* Each complement runs one inverter behind its true output. The 30 ps to
* 70 ps of skew over the corners is small beside the 10 ns track window.
Xtrack_best_1   track_best_d   track_best_m   vdd vss pa_logic_io_inverter  wn=1u     wp=2u          ; drives both branches
Xtrack_best_2   track_best_m   track_best     vdd vss pa_logic_io_inverter  wn=1.5u   wp=3u     ng=2 ; 80 fF of switch gates
Xtrack_best_3   track_best_m   track_best_n   vdd vss pa_logic_io_inverter  wn=0.75u  wp=1.5u        ; fanout 2 keeps the skew low
Xtrack_best_4   track_best_n   track_best_b   vdd vss pa_logic_io_inverter  wn=1.5u   wp=3u     ng=2 ; 80 fF of switch gates
Xtrack_now_1    track_now_d    track_now_m    vdd vss pa_logic_io_inverter  wn=1u     wp=2u          ; drives both branches
Xtrack_now_2    track_now_m    track_now      vdd vss pa_logic_io_inverter  wn=1.5u   wp=3u     ng=2 ; 80 fF of switch gates
Xtrack_now_3    track_now_m    track_now_n    vdd vss pa_logic_io_inverter  wn=0.75u  wp=1.5u        ; fanout 2 keeps the skew low
Xtrack_now_4    track_now_n    track_now_b    vdd vss pa_logic_io_inverter  wn=1.5u   wp=3u     ng=2 ; 80 fF of switch gates

* ---------------------------------------------------------------------------
* Comparator clock and status
* ---------------------------------------------------------------------------

Xstrobe_1       strobe_d       strobe_m       vdd vss pa_logic_io_inverter  wn=1.5u   wp=3u     ng=2 ; fanout 4
Xstrobe_2       strobe_m       strobe         vdd vss pa_logic_io_inverter  wn=6u     wp=12u    ng=4 ; 80 ps StrongARM clock edge into 100 fF
Xdone_1         done_d         done_m         vdd vss pa_logic_io_inverter  wn=0.3u   wp=0.6u        ; minimum drive
Xdone_2         done_m         done           vdd vss pa_logic_io_inverter  wn=0.5u   wp=1u          ; 20 fF status load

* ---------------------------------------------------------------------------
* Wire load estimates
* ---------------------------------------------------------------------------

Cw_clk          clk           vss  5f
Cw_rst_n        rst_n         vss  5f
Cw_en           en            vss  5f
Cw_rf_on        rf_on         vss  5f
Cw_better       better        vss  5f
Cw_code3        code3         vss  10f  ; longer route to the bank
Cw_code2        code2         vss  10f
Cw_code1        code1         vss  10f
Cw_code0        code0         vss  10f
Cw_trim5        trim5         vss  5f
Cw_trim4        trim4         vss  5f
Cw_trim3        trim3         vss  5f
Cw_trim2        trim2         vss  5f
Cw_trim1        trim1         vss  5f
Cw_trim0        trim0         vss  5f
Cw_track_best   track_best    vss  5f
Cw_track_best_b track_best_b  vss  5f
Cw_track_now    track_now     vss  5f
Cw_track_now_b  track_now_b   vss  5f
Cw_strobe       strobe        vss  5f
Cw_done         done          vss  5f

.ends pa_logic_io

* ---------------------------------------------------------------------------
* Inverter
* ---------------------------------------------------------------------------

.subckt pa_logic_io_inverter in out vdd vss wn=0.5u wp=1u ng=1
XMn  out in vss vss sg13_lv_nmos w={wn} l=0.13u ng={ng}
XMp  out in vdd vdd sg13_lv_pmos w={wp} l=0.13u ng={ng}
.ends pa_logic_io_inverter
