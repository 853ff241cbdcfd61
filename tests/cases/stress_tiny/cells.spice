* ---------------------------------------------------------------------------
* cells.spice   leaf cells of the stress enumeration test
* ---------------------------------------------------------------------------

.subckt tiny_leaf drain gate src
XM1 drain gate mid src sg13_lv_nmos w=1u l=0.13u
XM2 mid vbias src src sg13_hv_nmos w = 1u l = {0.45u * 2}
+ ng=2
XC1 drain gnd cap_cmim w=5u l=5u
XR1 gate vbias sub rppd w=0.5u l=2u
.ends tiny_leaf
