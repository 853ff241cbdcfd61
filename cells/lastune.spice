* ---------------------------------------------------------------------------
* lastune.spice   amplifier top level, analog blocks and buffers
* ---------------------------------------------------------------------------

.include pa_output.spice

.subckt lastune rf_in en rf_out clk rst_n vdd_pa vdd_drv vdd_aux vss
+ clk_d rst_n_d en_d rf_on_d better_d
+ code3_d code2_d code1_d code0_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d
+ track_best_d track_now_d strobe_d done_d done code3 code2 code1 code0

* ---------------------------------------------------------------------------
* Signal path
* ---------------------------------------------------------------------------
XDRV  rf_in en gate_p gate_n rf_on vdd_drv vss pa_driver
XCORE gate_p gate_n drain_p drain_n bias_p bias_n mid_p mid_n dnw_p dnw_n
+ code3 code2 code1 code0 vdd_pa vss pa_core
XBIAS gate_p gate_n drain_p drain_n bias_p bias_n mid_p mid_n dnw_p dnw_n vdd_pa vss pa_bias
XCHP  vdd_pa drain_p     pa_choke
XCHN  vdd_pa drain_n     pa_choke
XBAL  drain_p drain_n rf_out vss pa_balun

* ---------------------------------------------------------------------------
* Calibration path
* ---------------------------------------------------------------------------
XDET  rf_out en det vdd_aux vss pa_detector
XTH   det track_best track_now best now vdd_aux vss pa_track_hold
XCMP  now best strobe trim5 trim4 trim3 trim2 trim1 trim0 better vdd_aux vss pa_comparator

* ---------------------------------------------------------------------------
* Logic interface
* ---------------------------------------------------------------------------
XIO   clk rst_n en rf_on better
+ clk_d rst_n_d en_d rf_on_d better_d
+ code3_d code2_d code1_d code0_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d
+ track_best_d track_now_d strobe_d done_d
+ code3 code2 code1 code0 trim5 trim4 trim3 trim2 trim1 trim0
+ track_best track_best_b track_now track_now_b strobe done
+ vdd_aux vss pa_logic_io

* ---------------------------------------------------------------------------
* Supply decoupling
* ---------------------------------------------------------------------------
XDCPA vdd_pa vss         cap_cmim w=75u l=75u                ; 8.4 pF, with its neighbours holds the 2 f0 ripple
XDCPB vdd_pa vss         cap_cmim w=75u l=75u
XDCD  vdd_drv vss        cap_cmim w=75u l=75u                ; 8.4 pF against 40 mA edges of the final stage
XDCA  vdd_aux vss        cap_cmim w=40u l=40u                ; 2.4 pF

* Rail damping
* Each rail rings with its 1 nH of package at a Q near 40 to 100, which took
* vdd_aux to 1.52 V at fast when the RF input restarted. A decap behind a
* resistor near the rail's own impedance holds its peak impedance to 9 to
* 17 ohm (doc/sizing.rst, section 6).
XDPA1 vdd_pa dpa         cap_cmim w=75u l=75u                ; 33.6 pF in four
XDPA2 vdd_pa dpa         cap_cmim w=75u l=75u
XDPA3 vdd_pa dpa         cap_cmim w=75u l=75u
XDPA4 vdd_pa dpa         cap_cmim w=75u l=75u
XRDPA dpa vss vss        rsil w=20u l=13u                    ; 5 ohm
XDDR1 vdd_drv ddr        cap_cmim w=75u l=75u                ; 16.8 pF in two
XDDR2 vdd_drv ddr        cap_cmim w=75u l=75u
XRDDR ddr vss vss        rsil w=10u l=11u                    ; 8.6 ohm
XDAX  vdd_aux dax        cap_cmim w=75u l=75u                ; 8.4 pF
XRDAX dax vss vss        rsil w=10u l=17u                    ; 12.8 ohm

* ---------------------------------------------------------------------------
* Wiring, estimate
* ---------------------------------------------------------------------------
CWGP  gate_p vss         20f
CWGN  gate_n vss         20f
CWRF  rf_out vss         30f
CWDT  det vss            5f
CWC3  code3 vss          15f
CWC2  code2 vss          15f
CWC1  code1 vss          15f
CWC0  code0 vss          15f
.ends lastune
