* ---------------------------------------------------------------------------
* gate_bias.inc   replicas of the cascode gate's bias resistors
* ---------------------------------------------------------------------------
* The kit's resistor current can't be read in a control block, so each
* path's current is its voltage over a replica's value at the corner. The
* replicas must keep the sizes of XRTOP and XRPMP in pa_half.
vrep_lift rep_lift 0     1
xrep_lift rep_lift 0 0   rppd w=0.5u l=39u
vrep_pump rep_pump 0     1
xrep_pump rep_pump 0 0   rppd w=0.5u l=10u
