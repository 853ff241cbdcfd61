* ---------------------------------------------------------------------------
* tiny_top.spice   upper level of the stress enumeration test
* ---------------------------------------------------------------------------

.subckt tiny_top out out_n in vss
xleaf_p out in vss tiny_leaf
xleaf_n out_n in 0 tiny_leaf
XMS out out_n vss vss sg13_lv_pmos
+ w=2u l=0.13u
.ends tiny_top
