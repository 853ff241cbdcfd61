* ---------------------------------------------------------------------------
* pa_output.spice   chokes, tank inductor and lumped balun
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Inductor of Q 15 at 2.44 GHz, series-resistance model
* ---------------------------------------------------------------------------
* The series resistance holds the RF value down to DC, which overstates
* the chokes' DC loss. Every inductance follows the corner's lspread.
.subckt pa_inductor a b l=1n
.param q=15 f0=2.44e9
L1    a m                {l*lspread}
R1    m b                {6.2832*f0*l*lspread/q}
.ends pa_inductor

* ---------------------------------------------------------------------------
* Drain choke
* ---------------------------------------------------------------------------
.subckt pa_choke vdd drain
XL    vdd drain          pa_inductor l=6n                    ; 6 ohm series, 2 mW of DC loss a pair at typical
.ends pa_choke

* ---------------------------------------------------------------------------
* Tank inductor across the drains
* ---------------------------------------------------------------------------
.subckt pa_tank drain_p drain_n
XL    drain_p drain_n    pa_inductor l=6.5n                  ; with the chokes, 3.1 nH seen by the off drain
.ends pa_tank

* ---------------------------------------------------------------------------
* Lattice balun, 200 ohm differential to 50 ohm
* ---------------------------------------------------------------------------
* Each arm is 100 ohm, the geometric mean of the two ports. The blocks sit
* with their bottom plates at vss or at the 50 ohm port, where the plate
* capacitance does not detune an arm.
.subckt pa_balun drain_p drain_n rf_out vss
XCA   drain_p vss        cap_cmim w=20.8u l=20.8u            ; 0.65 pF arm
XLA   drain_p rf_int     pa_inductor l=6.52n                 ; 100 ohm arm
XCB   rf_int drain_n     cap_cmim w=20.8u l=20.8u            ; 0.65 pF arm, bottom plate at the drain
CCBS  drain_n vss        65f                                 ; plate to substrate, estimate
XLB   drain_n mb         pa_inductor l=6.95n                 ; 100 ohm arm plus the block's 6 ohm
XBLB  mb vss             cap_cmim w=80u l=80u                ; 9.6 pF DC block, bottom plate at vss
XBLO  rf_int rf_out      cap_cmim w=57u l=57u                ; 4.9 pF DC block to the load
CBLOS rf_out vss         490f                                ; plate to substrate, estimate
.ends pa_balun
