* ---------------------------------------------------------------------------
* rf.inc   square RF drive through 50 ohm
* ---------------------------------------------------------------------------
* A tanh of a sine gives 24 ps edges (10 % to 90 %) with no breakpoints, so
* the time step is not cut back at every edge as behind a pulse source. The
* wave starts and stops at its low level, at rf_start and rf_stop, which the
* deck sets with per.
bsrc_rf   rf_wave 0       v = {(time > rf_start && time < rf_stop) ? vdd/2*(1+tanh(6*sin(6.283185307*(time-rf_start)/per-1.570796327))) : 0}
vsrc_rf   rf_src  rf_wave 0
rsrc_rf   rf_src  rf_in   50
